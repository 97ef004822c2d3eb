"""The model_trim bench: the production trim on the model's comparators at one corner.

Only the comparators come from block simulations here. The sampler, the DAC and the buffers
are ideal, since trim mode holds the DAC apart from the comparator inputs.
"""
import os
import sys

from trim.device import DeviceError
from trim.ngspice import Bench, SimulationError, spiceinit
from trim.search import trim_search

from . import blocks
from .device import ModelDevice, ModelError, ModelProcess, built
from .sndr import TRIM_LEVEL, VREF1, VREF2, comparator_parameters, write_parameters


def ideal_values(celsius):
    values = {"trim_celsius": blocks.TRIM_CELSIUS, "corner_celsius": celsius}
    for name in blocks.BUFFERS:
        for part in ("offset_low", "offset_middle", "offset_high", "residual", "copy_end"):
            values[f"{name}.{part}"] = 0.0
    values["buf_end.join"] = 0.0
    values.update({"dac.vref1": VREF1, "dac.vref2": VREF2, "dac.c_threshold": 1.0,
                   "dac.c_plate": 0.0, "dac.c_bridge": 0.5, "dac.mid_weight": 0.5,
                   "dac.upper_shift": 0.0, "dac.lower_shift": 0.0, "dac.mid_shift": 0.0,
                   "dac.mid_split": 0.0})
    values.update({"sampler.pedestal_low": 0.0, "sampler.pedestal_middle": 0.0,
                   "sampler.pedestal_high": 0.0, "sampler.ktc_sigma": blocks.ktc_sigma(celsius)})
    values.update({f"sampler.couple_{node}": 0.0 for node in blocks.COUPLED_NODES})
    return values


def run(folder, header, netlist, vdd, vddd, celsius, seed):
    spiceinit(folder)
    values = ideal_values(celsius)
    comparators, tables, _ = comparator_parameters(folder, header, netlist, vdd, vddd, celsius, seed)
    values.update(comparators)

    parameter_file = folder / "model_parameters.txt"
    write_parameters(parameter_file, values)
    binary = built()
    process = ModelProcess(binary, parameter_file, seed, folder / "model.log")
    try:
        process.send(f"temperature {blocks.TRIM_CELSIUS}")
        result = trim_search(ModelDevice(process), level=TRIM_LEVEL)
        process.send("trim 0")
    finally:
        process.close()

    lines = [f"trim_clocks = {result.clocks}"]
    worst = 0.0
    for index, (name, word) in enumerate(zip(blocks.COMPARATORS, result.words), start=1):
        residuals = [tables[(name, 1, level)][word] for level in range(len(blocks.LEVELS))]
        largest = max(residuals, key=abs)
        worst = max(worst, abs(largest))
        lines.append(f"trim_word_{index} = {word}")
        lines.append(f"offset_trimmed_{index}_mv = {largest * 1e3:.4f}")
    lines.append(f"trimmed_offset_mv = {worst * 1e3:.4f}")
    return lines


def main():
    env = os.environ
    try:
        bench = Bench(env)
        folder, header, netlist, vdd, vddd, seed = (
            bench.folder, bench.header, bench.netlist, bench.vdd, bench.vddd, bench.seed)
        celsius = bench.celsius
    except (KeyError, ValueError) as error:
        print(f"model_trim: bad environment: {error}", file=sys.stderr)
        return 2

    try:
        lines = run(folder, header, netlist, vdd, vddd, celsius, seed)
    except (SimulationError, blocks.BlockError, ModelError, DeviceError, OSError,
            ValueError) as error:
        print(f"model_trim: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
