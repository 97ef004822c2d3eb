"""The model's codes for given DC inputs, for comparison with a transistor run.

As a post script of adc_dc (post = "python3 -m model.agreement") it reads code_a
and code_b from the deck's run.log, converts the same two inputs on the model at
the run's corner and prints agreement_lsb.
"""
import fcntl
import hashlib
import os
import re
import shutil
import sys
from pathlib import Path

from trim.device import DeviceError
from trim.ngspice import Bench, SimulationError

from .blocks import BlockError
from .device import ModelError

from .device import ModelProcess, built
from .sndr import VREF1, VREF2, prepare

# the sixteen mid-code inputs of adc_dc, two a dc_group
DC_CODES = (1, 14, 17, 45, 62, 65, 110, 113, 126, 129, 162, 190, 193, 238, 241, 254)
LSB = (VREF1 - VREF2) / 256
FIGURE = re.compile(r"^\s*(code_a|code_b)\s*=\s*(\S+)\s*$")

# adc_dc ties every trim word to code 32
ADC_DC_WORDS = (32, 32, 32)

# block simulations at once in the first post script of a corner
BLOCK_WORKERS = 3


INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
GROUP_PARAMETER = re.compile(r"^\s*\.param\s+dc_group\s*=\s*\S+\s*$", re.IGNORECASE)


def expanded(path, seen=None):
    """A netlist's text with every file that it includes, for a key of what it simulates."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    parts = []
    for line in path.read_text().splitlines():
        parts.append(line)
        match = INCLUDE.match(line)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            parts.append(expanded(included, seen))
    return "\n".join(parts)


def corner_key(header, netlist, vdd, vddd, celsius, seed):
    """A key of everything that the block simulations read: one per corner in a sign-off run.

    The eight dc_groups of a corner differ in their header by the dc_group line alone,
    which no block simulation reads.
    """
    lines = [line for line in expanded(header).splitlines() if not GROUP_PARAMETER.match(line)]
    text = "\n".join(lines + [expanded(netlist), f"{vdd!r} {vddd!r} {celsius!r} {seed!r}"])
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def corner_parameters(folder, header, netlist, vdd, vddd, celsius, seed, shared):
    """The model's parameter file for this corner, from its block simulations.

    Every dc_group at a corner takes the same parameters, so the first post script at the
    corner runs the block simulations and leaves its parameter file in shared; the others
    wait on its lock and read that file. A run that fails leaves nothing there, and the next
    one runs the simulations itself.
    """
    shared = Path(shared)
    shared.mkdir(parents=True, exist_ok=True)
    key = corner_key(header, netlist, vdd, vddd, celsius, seed)
    kept = shared / f"{key}.txt"
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not kept.exists():
            # the other dc_groups of the corner wait on this lock with their cores idle
            _, parameter_file, *_ = prepare(folder, header, netlist, vdd, vddd, celsius, seed,
                                            workers=BLOCK_WORKERS)
            shutil.copyfile(parameter_file, shared / f"{key}.part")
            os.replace(shared / f"{key}.part", kept)
            (Path(folder) / "parameters_from.txt").write_text(
                f"block simulations run here, kept as {kept}\n")
        else:
            (Path(folder) / "parameters_from.txt").write_text(
                f"parameters read from {kept}, which the block simulations of an earlier"
                " dc_group at this corner wrote\n")
    parameter_file = Path(folder) / "model_parameters.txt"
    shutil.copyfile(kept, parameter_file)
    return built(), parameter_file


def model_codes(folder, header, netlist, vdd, vddd, celsius, seed, inputs, shared,
                words=ADC_DC_WORDS):
    """Codes of the model, with its parameters from block simulations at this corner.

    inputs are the DC levels in volts, converted one a conversion in order, with
    the trim words fixed as the transistor deck fixes them. The block simulations
    run once for all runs that name the same shared folder (corner_parameters).
    """
    folder = Path(folder)
    binary, parameter_file = corner_parameters(folder, header, netlist, vdd, vddd, celsius,
                                               seed, shared)
    process = ModelProcess(binary, parameter_file, seed, folder / "agreement.log")
    try:
        process.send("words " + " ".join(str(word) for word in words))
        process.send(f"temperature {celsius}")
        return process.convert(list(inputs))
    finally:
        process.close()


def agreement_lsb(model, transistors):
    """Largest difference between two lists of codes, in LSB."""
    if not model or len(model) != len(transistors):
        raise ValueError("the two code lists differ in length or are empty")
    return max(abs(a - b) for a, b in zip(model, transistors))


def group_inputs(group):
    """The two inputs of a dc_group in volts, with their ideal codes."""
    if not 1 <= group <= len(DC_CODES) // 2:
        raise ValueError(f"dc_group {group} is not 1 to 8")
    codes = DC_CODES[2 * group - 2:2 * group]
    return [VREF2 + (code + 0.5) * LSB for code in codes], list(codes)


def deck_header(run_deck, out):
    """The header that signoff wrote at the top of a deck, up to its cells.

    A deck bench's post gets a SIGNOFF_HEADER path where no file was written, so the block
    simulations take the models, options and temperature of the deck itself.
    """
    lines = Path(run_deck).read_text().splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        raise ValueError(f"{run_deck} has no '.include cells.spice' line") from None
    Path(out).write_text("\n".join(lines[:end]) + "\n")
    return str(out)


def transistor_codes(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = int(round(float(match.group(2))))
    if set(found) != {"code_a", "code_b"}:
        raise ValueError(f"{log} holds no code_a and code_b")
    return [found["code_a"], found["code_b"]]


def main():
    env = os.environ
    try:
        bench = Bench(env)
        folder, header, netlist, vdd, vddd, seed = (
            bench.folder, bench.header, bench.netlist, bench.vdd, bench.vddd, bench.seed)
        celsius = bench.celsius
        group_value = float(env["SIGNOFF_DC_GROUP"])
        rate = float(env.get("SIGNOFF_FCLK_MHZ") or 20)
        if group_value != int(group_value):
            raise ValueError(f"dc_group {group_value:g} is not a whole number")
        group = int(group_value)
    except (KeyError, ValueError) as error:
        print(f"agreement: bad environment: {error}", file=sys.stderr)
        return 2

    # the model's halves have no length, so it stands for the 20 MHz conversion only
    if rate != 20:
        print(f"# agreement_lsb is not made at {rate:g} MHz")
        return 0

    try:
        inputs, _ = group_inputs(group)
        transistors = transistor_codes(folder / "run.log")
        work = folder / "model"
        work.mkdir(exist_ok=True)
        if not Path(header).exists():
            header = deck_header(folder / "run.sp", work / "header.spice")
        if not Path(netlist).exists():
            netlist = str(folder / "cells.spice")
        # beside the run folders of this bench, so it lasts as long as this sign-off run
        shared = folder.parent / "agreement_parameters"
        model = model_codes(work, header, netlist, vdd, vddd, celsius, seed, inputs, shared)
        difference = agreement_lsb(model, transistors)
    except (SimulationError, BlockError, ModelError, DeviceError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"# model codes {model[0]} and {model[1]}, transistor codes {transistors[0]} and {transistors[1]}")
    print(f"agreement_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
