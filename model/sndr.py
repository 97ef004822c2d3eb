"""The adc_sndr bench: block simulations, the production trim on the model, then a sine."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from trim.device import DeviceError
from trim.ngspice import Bench, SimulationError, spiceinit
from trim.search import ZERO_TRIM, trim_search

from . import blocks
from .device import ModelDevice, ModelError, ModelProcess, built

TRIM_LEVEL = 0.6
SAMPLES = 1024
CYCLES = 509
VREF1 = 1.0
VREF2 = 0.2
AMPLITUDE_DBFS = -0.5

# 113.5 LSB takes step codes 1, 3 and 0, so all four buffers copy and buf_end joins both holders
TRACE_INPUT = VREF2 + 113.5 * (VREF1 - VREF2) / 256


class BenchError(RuntimeError):
    pass


def sine_inputs():
    """1024 samples of a 509-cycle sine at -0.5 dBFS about mid-scale."""
    amplitude = (VREF1 - VREF2) / 2 * 10 ** (AMPLITUDE_DBFS / 20)
    middle = (VREF1 + VREF2) / 2
    k = np.arange(SAMPLES)
    return middle + amplitude * np.sin(2 * np.pi * CYCLES * k / SAMPLES)


def sndr_db(codes, cycles=CYCLES):
    """SNDR of a coherent record without a window: the signal's two bins against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8 or not 0 < cycles < len(codes) / 2:
        raise BenchError("the record is too short for its cycle count")
    power = np.abs(np.fft.fft(codes - codes.mean())) ** 2
    signal = power[cycles] + power[len(codes) - cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise BenchError("the record holds no signal")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def comparator_parameters(folder, header, netlist, vdd, vddd, celsius, seed):
    """The comparators' offset tables and noise as model parameters, with the tables and latch moves."""
    values = {}
    tables, moves = blocks.comparator_tables(folder, header, netlist, vdd, vddd, celsius, seed)
    noise_trim = blocks.comparator_noise(folder, header, netlist, blocks.TRIM_CELSIUS, "trim")
    noise_corner = (noise_trim if celsius == blocks.TRIM_CELSIUS
                    else blocks.comparator_noise(folder, header, netlist, celsius, "corner"))
    for name in blocks.COMPARATORS:
        values[f"{name}.noise_trim"] = noise_trim
        values[f"{name}.noise_corner"] = noise_corner
        for level in range(len(blocks.LEVELS)):
            for code in range(64):
                values[f"{name}.offset_trim.{level}.{code}"] = tables[(name, 0, level)][code]
                values[f"{name}.offset_corner.{level}.{code}"] = tables[(name, 1, level)][code]
    return values, tables, moves


def parameters(folder, header, netlist, vdd, vddd, celsius, seed, workers=1):
    """Run the block simulations and return the model's parameters by name.

    The decks are independent and write files of their own names, so up to workers of them
    run side by side; with one they run in the order below.
    """
    with ThreadPoolExecutor(workers) as pool:
        comparators_job = pool.submit(comparator_parameters, folder, header, netlist, vdd, vddd,
                                      celsius, seed)
        offsets_job = pool.submit(blocks.buffer_offsets, folder, header, netlist, vdd, celsius)
        share_job = pool.submit(blocks.share_parameters, folder, header, netlist, celsius)
        pedestal_job = pool.submit(blocks.sampler_pedestal, folder, header, netlist, celsius)
        coupling_job = pool.submit(blocks.hold_coupling, folder, header, netlist, vdd, celsius)

    values = {"trim_celsius": blocks.TRIM_CELSIUS, "corner_celsius": celsius}
    comparators, tables, moves = comparators_job.result()
    values.update(comparators)

    for name, (low, middle, high) in offsets_job.result().items():
        values[f"{name}.offset_low"] = low
        values[f"{name}.offset_middle"] = middle
        values[f"{name}.offset_high"] = high
        values[f"{name}.residual"] = 0.0
        values[f"{name}.copy_end"] = 0.0
    values["buf_end.join"] = 0.0

    share = share_job.result()
    values.update({
        "dac.vref1": VREF1,
        "dac.vref2": VREF2,
        "dac.c_threshold": 1.0,
        "dac.c_plate": 0.0,
        "dac.c_bridge": (1 / share["share_ratio"] - 1) / 2,
        "dac.mid_weight": share["mid_weight"],
        "dac.upper_shift": share["upper_shift"],
        "dac.lower_shift": share["lower_shift"],
        "dac.mid_shift": share["mid_shift"],
        "dac.mid_split": share["mid_split"],
    })

    low, middle, high = pedestal_job.result()
    values.update({"sampler.pedestal_low": low, "sampler.pedestal_middle": middle,
                   "sampler.pedestal_high": high,
                   "sampler.ktc_sigma": blocks.ktc_sigma(celsius)})
    for node, couple in coupling_job.result().items():
        values[f"sampler.couple_{node}"] = couple
    return values, tables, moves, share


def write_parameters(path, values):
    lines = ["# model parameters written by model/sndr.py from this run's block simulations"]
    lines += [f"{name} {value:.9e}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def prepare(folder, header, netlist, vdd, vddd, celsius, seed, workers=1):
    """Block simulations, parameter file and model build for one corner and sample."""
    spiceinit(folder)
    values, tables, moves, share = parameters(folder, header, netlist, vdd, vddd, celsius, seed,
                                              workers)
    parameter_file = folder / "model_parameters.txt"
    write_parameters(parameter_file, values)
    binary = built()

    # the copies come from one transistor conversion along the model's own switch states
    tracer = ModelProcess(binary, parameter_file, seed, folder / "trace.log")
    try:
        tracer.send(f"words {ZERO_TRIM} {ZERO_TRIM} {ZERO_TRIM}")
        states = [int(state, 16) for state in tracer.send(f"trace {TRACE_INPUT:.9f}", reply="states")]
    finally:
        tracer.close()
    copies, join = blocks.copy_parameters(folder, header, netlist, vdd, vddd, celsius, states)
    for name, found in copies.items():
        values[f"{name}.residual"] = found["residual"]
        values[f"{name}.copy_end"] = found["copy_end"]
    values["buf_end.join"] = join
    write_parameters(parameter_file, values)
    return binary, parameter_file, values, tables, moves, share, copies, join


def run(folder, header, netlist, vdd, vddd, celsius, seed):
    binary, parameter_file, values, tables, moves, share, copies, join = prepare(
        folder, header, netlist, vdd, vddd, celsius, seed)

    process = ModelProcess(binary, parameter_file, seed, folder / "model.log")
    try:
        process.send(f"temperature {blocks.TRIM_CELSIUS}")
        device = ModelDevice(process)
        result = trim_search(device, level=TRIM_LEVEL)
        process.send("trim 0")
        process.send(f"temperature {celsius}")
        codes = process.convert(list(sine_inputs()))
    finally:
        process.close()
    np.savetxt(folder / "codes.txt", codes, fmt="%d")
    return values, tables, moves, share, copies, join, result, codes


def report(values, tables, moves, share, copies, join, result, codes):
    sndr = sndr_db(codes)
    lines = [f"sndr_db = {sndr:.3f}", f"enob = {(sndr - 1.76) / 6.02:.3f}",
             f"trim_clocks = {result.clocks}"]
    middle = blocks.LEVELS.index(TRIM_LEVEL)
    for index, (name, word) in enumerate(zip(blocks.COMPARATORS, result.words), start=1):
        lines.append(f"trim_word_{index} = {word}")
        lines.append(f"offset_untrimmed_{index}_mv = {tables[(name, 0, middle)][32] * 1e3:.4f}")
        lines.append(f"offset_trimmed_{index}_mv = {tables[(name, 1, middle)][word] * 1e3:.4f}")
        lines.append(f"latch_move_{index}_mv = {moves[(name, 0)] * 1e3:.4f}")
    lines.append(f"noise_trim_mv = {values['cmp_th1.noise_trim'] * 1e3:.4f}")
    lines.append(f"noise_corner_mv = {values['cmp_th1.noise_corner'] * 1e3:.4f}")
    for name in blocks.BUFFERS:
        lines.append(f"{name}_offset_mv = {values[f'{name}.offset_middle'] * 1e3:.4f}")
    lines.append(f"share_ratio = {share['share_ratio']:.6f}")
    for name in ("upper_shift", "lower_shift", "mid_shift"):
        lines.append(f"{name}_mv = {share[name] * 1e3:.4f}")
    lines.append(f"mid_weight = {share['mid_weight']:.6f}")
    for part in ("low", "middle", "high"):
        lines.append(f"pedestal_{part}_mv = {values[f'sampler.pedestal_{part}'] * 1e3:.4f}")
    lines.append("# comparator noise is an estimate from .noise (ngspice has no periodic noise analysis)")
    for name, found in copies.items():
        lines.append(f"{name}_residual = {found['residual']:.5f}")
        lines.append(f"{name}_copy_end_mv = {found['copy_end'] * 1e3:.4f}")
    lines.append(f"join_share = {join:.5f}")
    return lines


def main():
    env = os.environ
    try:
        bench = Bench(env)
        folder, header, netlist, vdd, vddd, seed = (
            bench.folder, bench.header, bench.netlist, bench.vdd, bench.vddd, bench.seed)
        celsius = bench.celsius
    except (KeyError, ValueError) as error:
        print(f"adc_sndr: bad environment: {error}", file=sys.stderr)
        return 2

    try:
        lines = report(*run(folder, header, netlist, vdd, vddd, celsius, seed))
    except (SimulationError, blocks.BlockError, ModelError, DeviceError, BenchError, OSError,
            ValueError) as error:
        print(f"adc_sndr: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
