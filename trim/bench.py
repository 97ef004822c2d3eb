"""The comparator_trim bench: the production trim against ngspice, then the residual offsets."""
import os
import re
import subprocess
import sys
from pathlib import Path

from .device import DeviceError
from .ngspice import (Bench, NgspiceDevice, SimulationError, environment,
                      header_without_temperature, spiceinit)
from .offset import OffsetRangeError, bisect_around
from .search import BITS, MAJORITY, SETTLE, ZERO_TRIM, trim_search

TRIM_TEMPERATURE = 27.0
TRIM_LEVEL = 0.6
TEMPERATURES = (27.0, -40.0, 105.0)
LEVELS = (0.2, 0.6, 1.0)

# bisection windows as half width and steps, each ending 0.05 mV wide or less
UNTRIMMED = (12.8e-3, 9)
FIRST_RESIDUAL = (0.8e-3, 5)
NEXT_RESIDUAL = (0.4e-3, 4)
FALLBACKS = ((2.56e-3, 7), (12.8e-3, 9))

NOISE_DECK = Path(__file__).resolve().parent.parent / "benches" / "comparator_noise.sp"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def noise_sigma(folder, header, netlist):
    """Input-referred noise in volts from the comparator_noise deck at 27 C."""
    body = NOISE_DECK.read_text().split("\n", 1)[1]
    deck = Path(folder) / "noise.sp"
    deck.write_text("* comparator noise at the trim temperature\n"
                    + header_without_temperature(header)
                    + f"\n.temp {TRIM_TEMPERATURE}\n.include {netlist}\n" + body)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                         capture_output=True, text=True)
    (Path(folder) / "noise.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"noise run failed with exit code {run.returncode}")
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == "noise_mv":
            value = float(match.group(2))
            if not 0 < value < 100:
                raise BenchError(f"noise_mv = {value} is not a plausible noise")
            return value * 1e-3
    raise BenchError("the noise run printed no noise_mv")


def offsets(device, window, centres=None):
    """Offsets of every comparator at the device's level, by noise-free bisection.

    The first window sits about centres (zero when none are given). When an
    offset falls outside it, the search starts again in the wider fallbacks.
    """
    count = device.comparators
    centres = list(centres or [0.0] * count)

    # the settling clock runs at the new level and the window centres, since
    # references left at the last level overdrive the pair and bias the first decision
    device.measure_mode()
    device.set_differences(centres)
    device.clock(1)

    def decide(deltas):
        device.set_differences(deltas)
        return [row[0] for row in device.clock(1)]

    tries = [(centres, *window)]
    tries += [([0.0] * count, *fallback) for fallback in FALLBACKS if fallback[0] > window[0]]
    for middle, half_width, steps in tries:
        try:
            return bisect_around(decide, middle, half_width, steps)
        except OffsetRangeError:
            if half_width == tries[-1][1]:
                raise


def largest_trim(words, residuals):
    """The comparator trimmed furthest from code 32, its distance and its worst residual."""
    steps = [abs(word - ZERO_TRIM) for word in words]
    index = max(range(len(words)), key=lambda k: (steps[k], -k))
    residual = max((found[index] for _, _, found in residuals), key=abs)
    return index, steps[index], residual


def largest_code_residuals(index, residuals, trim_temperature=TRIM_TEMPERATURE):
    """Worst residual of one comparator at each temperature other than the trim temperature."""
    found = {}
    for temperature, _, values in residuals:
        if temperature == trim_temperature:
            continue
        value = values[index]
        if temperature not in found or abs(value) > abs(found[temperature]):
            found[temperature] = value
    if not found:
        raise BenchError(f"no residual away from the trim temperature of {trim_temperature:g} C")
    return found


def run(folder, header, netlist, vdd, vddd, seed):
    spiceinit(folder)
    sigma = noise_sigma(folder, header, netlist)
    trim_clocks = BITS * (MAJORITY + SETTLE)
    device = NgspiceDevice(folder, header, netlist, vdd, vddd, sigma,
                           noise_clocks=UNTRIMMED[1] + 2 + trim_clocks + 8, seed=seed,
                           temperature=TRIM_TEMPERATURE)
    try:
        device.set_level(TRIM_LEVEL)
        device.set_trim([ZERO_TRIM] * device.comparators)
        untrimmed = offsets(device, UNTRIMMED)

        device.trim_mode(noisy=True)
        result = trim_search(device, level=TRIM_LEVEL)

        residuals = []
        for temperature in TEMPERATURES:
            if temperature != device.temperature:
                device.set_temperature(temperature)
            for index, level in enumerate(LEVELS):
                device.set_level(level)
                if residuals:
                    window = NEXT_RESIDUAL if index else FIRST_RESIDUAL
                    found = offsets(device, window, residuals[-1][2])
                else:
                    found = offsets(device, FIRST_RESIDUAL)
                residuals.append((temperature, level, found))
    finally:
        device.close()
    return sigma, untrimmed, result, residuals


def report(sigma, untrimmed, result, residuals):
    """The bench's printed lines, figures as 'name = number'."""
    count = len(result.words)
    if not count or len(untrimmed) != count or not residuals:
        raise BenchError("no trim words, untrimmed offsets or residuals to report")
    if any(len(found) != count for _, _, found in residuals):
        raise BenchError("a residual row lacks a comparator")
    lines = []
    for temperature, level, found in residuals:
        cells = " ".join(f"{value * 1e3:+.3f}" for value in found)
        lines.append(f"# residual at {temperature:g} C and {level:g} V: {cells} mV")
    for index, word in enumerate(result.words, start=1):
        lines.append(f"trim_word_{index} = {word}")
    lines.append(f"noise_sigma_mv = {sigma * 1e3:.4f}")

    # the sigma row takes one value a sample, so it reads comparator 1; all three are printed
    lines.append(f"offset_untrimmed_mv = {untrimmed[0] * 1e3:.4f}")
    lines += [f"offset_untrimmed_{index}_mv = {value * 1e3:.4f}"
              for index, value in enumerate(untrimmed, start=1)]
    worst = max(abs(value) for _, _, found in residuals for value in found)
    lines.append(f"offset_trimmed_mv = {worst * 1e3:.4f}")

    index, steps, residual = largest_trim(result.words, residuals)
    lines.append(f"# largest trim: comparator {index + 1} at code {result.words[index]}")
    lines.append(f"largest_trim_steps = {steps}")
    lines.append(f"largest_trim_residual_mv = {residual * 1e3:.4f}")

    # the trim step follows the pair's gm, so a large code should hold away from 27 C too
    away = largest_code_residuals(index, residuals)
    for temperature in sorted(away):
        lines.append(f"# largest trim at {temperature:g} C: {away[temperature] * 1e3:+.4f} mV")
    worst = max(away.values(), key=abs)
    lines.append(f"offset_largest_code_mv = {worst * 1e3:.4f}")
    return lines


def main():
    env = os.environ
    try:
        bench = Bench(env)
        folder, header, netlist, vdd, vddd, seed = (
            bench.folder, bench.header, bench.netlist, bench.vdd, bench.vddd, bench.seed)
    except (KeyError, ValueError) as error:
        print(f"comparator_trim: bad environment: {error}", file=sys.stderr)
        return 2

    try:
        sigma, untrimmed, result, residuals = run(folder, header, netlist, vdd, vddd, seed)
        lines = report(sigma, untrimmed, result, residuals)
    except (SimulationError, DeviceError, OffsetRangeError, BenchError, OSError) as error:
        print(f"comparator_trim: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"trim_clocks = {result.clocks}")
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
