import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DRIVER = ROOT / "benches/ctrl_bench.py"

spec = importlib.util.spec_from_file_location("ctrl_bench", DRIVER)
ctrl_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_bench)

GOOD = "ctrl_tb result: 4731 clocks, 21792 checks, 3 failures"


def parse(text):
    return ctrl_bench.parse_result(text, "ctrl_tb", ctrl_bench.BENCH_RESULT)


def test_result_line_gives_its_counts():
    assert parse(f"mismatch at 5 ps: done 0, expected 1\n{GOOD}\n") == [4731, 21792, 3]


@pytest.mark.parametrize("line", [
    "ctrl_tb result: 4731 clocks, 21792 checks, x failures",
    "ctrl_tb result: 4731 clocks, 21792 checks, -3 failures",
    "ctrl_tb result: 4731 clocks, 21792 checks",
    "ctrl_tb result: 4731 clocks, 21792 checks, 3 failures, 2 more",
    "ctrl_tb result: 3 failures",
])
def test_garbled_line_fails(line):
    with pytest.raises(ctrl_bench.BenchError):
        parse(line + "\n")


def test_missing_line_fails():
    with pytest.raises(ctrl_bench.BenchError):
        parse("mismatch at 5 ps: done 0, expected 1\n- Verilator: $finish at 201us\n")


def test_second_line_fails():
    with pytest.raises(ctrl_bench.BenchError):
        parse(f"{GOOD}\n{GOOD}\n")


def test_bench_that_checked_nothing_fails():
    with pytest.raises(ctrl_bench.BenchError):
        parse("ctrl_tb result: 4731 clocks, 0 checks, 0 failures\n")


def test_reset_line_gives_its_counts():
    text = "ctrl_reset_tb result: 199 clocks, 792 samples, 7 unknown, 1 failures\n"
    assert ctrl_bench.parse_result(text, "ctrl_reset_tb", ctrl_bench.RESET_RESULT) == [
        199, 792, 7, 1]


def test_crashed_simulator_fails(tmp_path):
    # a good result line before the crash must not save it
    crash = f"import os; print({GOOD!r}, flush=True); os.abort()"
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.run([sys.executable, "-c", crash], tmp_path, "crash.log")
    assert GOOD in (tmp_path / "crash.log").read_text()


def test_simulator_exit_status_fails(tmp_path):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.run([sys.executable, "-c", f"print({GOOD!r}); exit(1)"], tmp_path, "exit.log")


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.run(["rutsar-no-such-simulator"], tmp_path, "missing.log")


def test_driver_without_simulators_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(DRIVER)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "verilator is not installed" in result.stderr
