"""Block simulations in ngspice that give the model its parameters."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from trim.ngspice import SimulationError, environment, header_without_temperature, spiceinit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

TRIM_CELSIUS = 27.0
LEVELS = (0.2, 0.6, 1.0)
COMPARATORS = ("cmp_th1", "cmp_mid", "cmp_th2")
BUFFERS = ("buf_th1", "buf_th2", "buf_mid", "buf_end")

# the balance sweep covers the trim range and the widest offset with room to spare
SWEEP_HALF_WIDTH = 0.03
SWEEP_STEP = 0.00025

BOLTZMANN = 1.380649e-23
HOLD_FARAD = 1.0e-12

FIGURE = re.compile(r"^\s*([\w\[\]@.]+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|abort|too small|singular|no such|not found|interrupted", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


def run_deck(folder, name, text):
    """Run a deck in batch mode and return its printed 'name = number' values."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {run.returncode}")
    for line in log.splitlines():
        if FIGURE.match(line):
            continue
        if FAILURE.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}")
    values = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def require(values, name, deck):
    if name not in values or not math.isfinite(values[name]):
        raise BlockError(f"{deck} printed no {name}")
    return values[name]


def deck_head(title, header, netlist, celsius):
    return (f"* {title}\n" + header_without_temperature(header)
            + f"\n.temp {celsius}\n.include {netlist}\n")


def comparator_deck(header, netlist, vdd, vddd, temperatures):
    """Three comparators held in reset, balanced by a sweep of inp - inn at each level.

    In reset the clamp devices carry nothing, so the currents of the cascodes
    into o1 and o2 are the currents that the latch integrates. The sweep is run
    at trim code 32, and every other code follows by adding the trim slices'
    currents, which each flow into d1 or into vdda from a long current source.
    """
    lines = [deck_head("comparator balance", header, netlist, temperatures[0]),
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vddd}", "vclk clk 0 0",
             "vd d 0 0", "vcm cm 0 0.6", "einp inp cm d 0 1",
             f"von on 0 {vddd}", "voff off 0 0"]
    for k in range(1, 4):
        lines += [f"ibias{k} ib{k} 0 5u",
                  f"xcmp{k} inp cm clk on off off off off off dec{k} ib{k} vdda vddd 0 comparator"]
    lines += ["", ".options reltol=1e-6 abstol=1e-15", ".control", "set num_threads=1"]
    currents = [f"@n.xcmp{k}.xmn{n}.nsg13_hv_nmos[ids]" for k in range(1, 4) for n in (5, 6)]
    slices = [f"@n.xcmp{k}.xmd{b}.nsg13_hv_nmos[ids]" for k in range(1, 4) for b in range(7)]
    lines.append("save " + " ".join(currents + slices))
    for t, celsius in enumerate(temperatures):
        lines.append(f"option temp={celsius}")
        for l, level in enumerate(LEVELS):
            lines += [f"alter vcm dc={level}",
                      f"dc vd {-SWEEP_HALF_WIDTH} {SWEEP_HALF_WIDTH} {SWEEP_STEP}"]
            for k in range(1, 4):
                lines.append(f"let di{k} = @n.xcmp{k}.xmn5.nsg13_hv_nmos[ids]"
                             f" - @n.xcmp{k}.xmn6.nsg13_hv_nmos[ids]")
            lines.append(f"wrdata balance_{t}_{l}.txt di1 di2 di3")
            lines.append("op")
            for k in range(1, 4):
                for b in range(7):
                    lines.append(f"let slice_{t}_{l}_{k}_{b} = @n.xcmp{k}.xmd{b}.nsg13_hv_nmos[ids]")
                    lines.append(f"print slice_{t}_{l}_{k}_{b}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def thresholds_from_balance(sweep, difference, slices):
    """Offset of every trim code from the sweep at code 32 and the slice currents.

    The pair balances at code c where the current at code 32 equals
    I5 minus the slices that code c switches onto d1.
    """
    if np.any(np.diff(difference) <= 0):
        raise BlockError("the comparator's current difference does not rise with its input")
    table = []
    for code in range(64):
        drawn = sum(slices[b] for b in range(6) if code >> b & 1)
        target = slices[5] - drawn
        if not difference[0] < target < difference[-1]:
            raise BlockError(f"trim code {code} balances outside the sweep")
        table.append(float(np.interp(target, difference, sweep)))
    return table


def comparator_tables(folder, header, netlist, vdd, vddd, corner_celsius):
    temperatures = [TRIM_CELSIUS]
    if corner_celsius != TRIM_CELSIUS:
        temperatures.append(corner_celsius)
    values = run_deck(folder, "comparator_balance",
                      comparator_deck(header, netlist, vdd, vddd, temperatures))
    tables = {}
    for t, celsius in enumerate(temperatures):
        for l in range(len(LEVELS)):
            path = Path(folder) / f"balance_{t}_{l}.txt"
            if not path.exists():
                raise BlockError(f"the balance sweep wrote no {path.name}")
            data = np.loadtxt(path, ndmin=2)
            if data.shape[1] != 6 or len(data) < 10:
                raise BlockError(f"{path.name} is not three swept columns")
            for k, name in enumerate(COMPARATORS, start=1):
                slices = [require(values, f"slice_{t}_{l}_{k}_{b}", "comparator_balance")
                          for b in range(7)]
                sweep = data[:, 2 * (k - 1)]
                difference = data[:, 2 * k - 1]
                tables[(name, t, l)] = thresholds_from_balance(sweep, difference, slices)
    if len(temperatures) == 1:
        for name in COMPARATORS:
            for l in range(len(LEVELS)):
                tables[(name, 1, l)] = tables[(name, 0, l)]
    return tables


def comparator_noise(folder, header, netlist, celsius, tag):
    """Input-referred noise in volts from the comparator_noise deck, an estimate from .noise."""
    body = (BENCHES / "comparator_noise.sp").read_text().split("\n", 1)[1]
    values = run_deck(folder, f"noise_{tag}",
                      deck_head("comparator noise", header, netlist, celsius) + body)
    noise = require(values, "noise_mv", f"noise_{tag}")
    if not 0 < noise < 100:
        raise BlockError(f"noise_mv = {noise} is not a plausible noise")
    return noise * 1e-3


def buffer_deck(header, netlist, vdd, celsius):
    """The four buffers as buffer_offset loads one, with the input stepped over the three levels."""
    steps = " ".join(f"{i * 300}n {level} {i * 300 + 300}n {level}"
                     for i, level in enumerate(LEVELS))
    lines = [deck_head("buffer offsets", header, netlist, celsius),
             f"vdda vdda 0 {vdd}", "vssa vssa 0 0", f"ven en vssa {vdd}",
             f"vsource source vssa pwl({steps})"]
    for name in BUFFERS:
        lines += [f"ibias_{name} ib_{name} vssa 5u",
                  f"rsource_{name} source inp_{name} 1k",
                  f"x{name} inp_{name} out_{name} out_{name} en ib_{name} vdda vssa buffer",
                  f"xsw_{name} out_{name} en load_{name} vssa sg13_hv_nmos w=8u l=0.45u ng=2 m=1",
                  f"xc1_{name} load_{name} vssa cap_cmim w=25.8u l=25.8u m=1",
                  f"xc2_{name} load_{name} vssa cap_cmim w=25.8u l=25.8u m=1"]
    lines += ["", ".option method=gear reltol=1e-5", ".control", "set num_threads=1",
              "save " + " ".join(f"v(out_{n}) v(inp_{n})" for n in BUFFERS),
              f"tran 1n {300 * len(LEVELS)}n"]
    for name in BUFFERS:
        for l in range(len(LEVELS)):
            start, stop = l * 300 + 200, l * 300 + 300
            lines += [f"meas tran out_{name}_{l} avg v(out_{name}) from={start}n to={stop}n",
                      f"meas tran inp_{name}_{l} avg v(inp_{name}) from={start}n to={stop}n",
                      f"let offset_{name}_{l} = out_{name}_{l} - inp_{name}_{l}",
                      f"print offset_{name}_{l}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def buffer_offsets(folder, header, netlist, vdd, celsius):
    values = run_deck(folder, "buffer_offsets", buffer_deck(header, netlist, vdd, celsius))
    offsets = {}
    for name in BUFFERS:
        found = [require(values, f"offset_{name}_{l}", "buffer_offsets") for l in range(len(LEVELS))]
        if max(abs(value) for value in found) > 0.05:
            raise BlockError(f"{name}: offset {found} is no working buffer")
        offsets[name] = found
    return offsets


SHARE_SOURCES = (re.compile(r"^vref1 ref1_source 0 \S+$", re.MULTILINE),
                 re.compile(r"^vref2 ref2_source 0 \S+$", re.MULTILINE),
                 re.compile(r"^vhold hold_source 0 \S+$", re.MULTILINE),
                 re.compile(r"^vidle idle_source 0 \S+$", re.MULTILINE))


def dac_share(folder, header, netlist, celsius, vref1, vref2, tag):
    """The dac_share deck on dac_core with its references set to vref1 and vref2."""
    body = (BENCHES / "dac_share.sp").read_text().split("\n", 1)[1]
    middle = (vref1 + vref2) / 2
    for pattern, line in zip(SHARE_SOURCES, (f"vref1 ref1_source 0 {vref1}",
                                             f"vref2 ref2_source 0 {vref2}",
                                             f"vhold hold_source 0 {middle}",
                                             f"vidle idle_source 0 {middle}")):
        body, count = pattern.subn(line, body)
        if count != 1:
            raise BlockError(f"dac_share.sp no longer holds one line matching {pattern.pattern}")
    # the ideal points follow the references that the deck now sets
    values = run_deck(folder, f"share_{tag}",
                      deck_head("dac_core share", header, netlist, celsius) + body)
    return {name: require(values, name, f"share_{tag}") * 1e-3
            for name in ("upper_error_mv", "lower_error_mv", "mid_error_mv", "mid_split_mv")}


def share_parameters(folder, header, netlist, celsius):
    """Ratio and fixed shift of the threshold and mid shares from two spans.

    An error that scales with the span is a capacitor ratio, and one that
    does not is charge left by the switches, so two spans separate them.
    """
    spans = ((1.0, 0.2), (0.7, 0.5))
    found = [dac_share(folder, header, netlist, celsius, high, low, f"span{i}")
             for i, (high, low) in enumerate(spans)]
    widths = [high - low for high, low in spans]

    # upper - lower = (2 k - 1) D / 2 ... written as slope and intercept over D
    def fit(values):
        slope = (values[0] - values[1]) / (widths[0] - widths[1])
        return slope, values[0] - slope * widths[0]

    spread_slope, spread_fixed = fit([f["upper_error_mv"] - f["lower_error_mv"] for f in found])
    common_slope, common_fixed = fit([(f["upper_error_mv"] + f["lower_error_mv"]) / 2 for f in found])
    # cmp_mid and buf_mid read vtop1, which sits half the split above the pair's mean
    mid_slope, mid_fixed = fit([f["mid_error_mv"] + f["mid_split_mv"] / 2 for f in found])
    split = sum(f["mid_split_mv"] for f in found) / len(found)
    return {
        "share_ratio": 0.5 + spread_slope,
        "upper_shift": common_fixed + spread_fixed / 2,
        "lower_shift": common_fixed - spread_fixed / 2,
        "common_slope": common_slope,
        "mid_weight": 0.5 + mid_slope,
        "mid_shift": mid_fixed,
        "mid_split": split,
        "raw": found,
    }


def sampler_pedestal(folder, header, netlist, celsius):
    """Pedestal at 0.6, 0.2 and 1.0 V from the sample_switch circuit, its first three openings only."""
    text = (BENCHES / "sample_switch.sp").read_text()
    circuit = text.split("\n", 1)[1].split("\n.control", 1)[0]
    if "Xswitch" not in circuit:
        raise BlockError("sample_switch.sp no longer holds the switch before its .control")
    control = [".control", "set num_threads=1", "save hold",
               "tran 20p 280n 0 0.2n"]
    for index, (opening, part) in enumerate(((60, "mid"), (160, "low"), (260, "high")), start=1):
        control += [f"meas tran before{index} find v(hold) at={opening}n",
                    f"meas tran after{index} find v(hold) at={opening + 15}n",
                    f"let pedestal_{part} = after{index} - before{index}",
                    f"print pedestal_{part}"]
    control += [".endc", ".end", ""]
    values = run_deck(folder, "sample_pedestal",
                      deck_head("sampling pedestal", header, netlist, celsius) + circuit + "\n"
                      + "\n".join(control))
    return [require(values, f"pedestal_{part}", "sample_pedestal") for part in ("low", "mid", "high")]


def ktc_sigma(celsius):
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / HOLD_FARAD)
