#!/usr/bin/env python3
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/ctrl_pkg.sv", "rtl/ctrl.sv", "model/dac_model.sv"]
HALF_PERIODS_PS = {20: 25000, 40: 12500}

BENCH_RESULT = re.compile(r"ctrl_tb result: (\d+) clocks, (\d+) checks, (\d+) failures")
RESET_RESULT = re.compile(
    r"ctrl_reset_tb result: (\d+) clocks, (\d+) samples, (\d+) unknown, (\d+) failures")


class BenchError(Exception):
    pass


def run(command, folder, log_name):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (pathlib.Path(folder) / log_name).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, "
                         f"see {pathlib.Path(folder) / log_name}")
    return result.stdout


def parse_result(text, name, pattern):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} result")]
    if len(lines) != 1:
        raise BenchError(f"{name} printed {len(lines)} result lines, expected one")
    match = pattern.fullmatch(lines[0].rstrip())
    if match is None:
        raise BenchError(f"{name} printed a garbled result line: {lines[0]!r}")
    numbers = [int(group) for group in match.groups()]

    # clocks and checks (or samples) must both have run
    if numbers[0] == 0 or numbers[1] == 0:
        raise BenchError(f"{name} checked nothing: {lines[0]!r}")
    return numbers


def build_folder():
    base = os.environ.get("SIGNOFF_DIR")
    folder = (pathlib.Path(base) if base else ROOT / "build") / "ctrl_bench"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def main():
    folder = build_folder()
    sources = [str(ROOT / source) for source in SOURCES]

    # verilator bench at both clock rates
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
         "--top-module", "ctrl_tb", "-Mdir", "verilated"]
        + sources + [str(ROOT / "benches/ctrl_tb.sv")], folder, "verilator.log")
    failures = 0
    for mhz, half_ps in HALF_PERIODS_PS.items():
        text = run([str(folder / "verilated" / "Vctrl_tb"), f"+half_ps={half_ps}"], folder,
                   f"ctrl_tb_{mhz}mhz.log")
        clocks, checks, count = parse_result(text, "ctrl_tb", BENCH_RESULT)
        print(f"ctrl_tb at {mhz} MHz: {clocks} clocks, {checks} checks, {count} failures",
              file=sys.stderr)
        failures += count

    # reset test in icarus
    run(["iverilog", "-g2012", "-o", "ctrl_reset_tb.vvp"]
        + sources + [str(ROOT / "benches/ctrl_reset_tb.sv")], folder, "iverilog.log")
    text = run(["vvp", "-n", "ctrl_reset_tb.vvp"], folder, "ctrl_reset_tb.log")
    clocks, samples, unknown, count = parse_result(text, "ctrl_reset_tb", RESET_RESULT)
    print(f"ctrl_reset_tb: {clocks} clocks, {samples} samples, {unknown} unknown bits, "
          f"{count} failures", file=sys.stderr)
    failures += count

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"ctrl_bench: {error}")
