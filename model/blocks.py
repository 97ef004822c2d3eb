"""Block simulations in ngspice that give the model its parameters."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from trim.bench import offsets
from trim.ngspice import (NgspiceDevice, Session, SimulationError, environment,
                          header_without_temperature)
from trim.search import ZERO_TRIM

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

TRIM_CELSIUS = 27.0
LEVELS = (0.2, 0.6, 1.0)
COMPARATORS = ("cmp_th1", "cmp_mid", "cmp_th2")
BUFFERS = ("buf_th1", "buf_th2", "buf_mid", "buf_end")

# the balance sweep covers the trim range and the widest offset with room to spare; on a 1 mV
# grid in place of 0.25 mV, linear interpolation moved no offset by more than 1.02 uV over the
# 1260 sweeps of adc_sndr in the sign-off run of dc53fdb (tools/balance_step.py), a fiftieth
# of the 50 uV that the transient bisections end at, and the sweeps take about half the time
SWEEP_HALF_WIDTH = 0.03
SWEEP_STEP = 0.001

# noise-free bisection about the balance, 0.05 mV wide at its end, with trim/'s fallbacks beyond
ANCHOR_LEVEL = 0.6
ANCHOR_WINDOW = (1.6e-3, 6)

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


BALANCE_REFERENCE = re.compile(r"^vref(\d+) ref\1 0 dc \S+$", re.MULTILINE)


def balance_deck(folder, deck, comparators=3):
    """A copy of the device deck in which every reference follows the one source vbalance."""
    text, count = BALANCE_REFERENCE.subn(r"evref\1 ref\1 0 balance 0 1", Path(deck).read_text())
    if count < comparators:
        raise BlockError(f"{deck} holds {count} references for {comparators} comparators")
    text, count = re.subn(r"^\.end$", "vbalance balance 0 dc 0.6\n.end", text, flags=re.MULTILINE)
    if count != 1:
        raise BlockError(f"{deck} has no single .end line")
    path = Path(folder) / "balance.sp"
    path.write_text(text)
    return path


def balance_tables(folder, deck, vdd, vddd, celsius, comparators=3):
    """Offset of every trim code at each level from a DC balance, clock low.

    In reset the clamp devices carry nothing, so the cascode currents into o1
    and o2 are the currents that the latch integrates. Each reference is swept
    at trim code 32, and every other code follows by adding the trim slices'
    currents, which each flow into d1 or into vdda from a long current source.
    The comparators share only ideal sources and the held input in DC, so one
    sweep of all the references together gives every comparator its own.
    """
    numbers = range(1, comparators + 1)
    session = Session(balance_deck(folder, deck, comparators), folder,
                      Path(folder) / f"balance_{celsius:g}.log")
    try:
        lines = [f"option temp={celsius}", "alter vtrimgate dc=0", f"alter vrefgate dc={vdd}"]
        for k in numbers:
            lines.append(f"alter enoise{k} gain=0")
            lines += [f"alter vt{k}b{b} dc={vddd if b == 5 else 0}" for b in range(6)]
        lines.append("save " + " ".join(f"@n.xcmp{k}.xmn{m}.nsg13_hv_nmos[ids]"
                                        for k in numbers for m in (5, 6)))
        session.command(*lines)
        tables = {}
        for l, level in enumerate(LEVELS):
            names = {k: f"balance_{celsius:g}_{l}_{k}.txt" for k in numbers}
            commands = [f"alter vlevel dc={level}", f"alter vbalance dc={level}",
                        f"dc vbalance {level - SWEEP_HALF_WIDTH} {level + SWEEP_HALF_WIDTH} {SWEEP_STEP}"]
            for k in numbers:
                commands += [f"let di{k} = @n.xcmp{k}.xmn5.nsg13_hv_nmos[ids]"
                             f" - @n.xcmp{k}.xmn6.nsg13_hv_nmos[ids]",
                             f"wrdata {names[k]} di{k}"]
            session.command(*commands, "destroy all")

            currents = [f"@n.xcmp{k}.xmd{b}.nsg13_hv_nmos[ids]" for k in numbers for b in range(7)]
            found = session.values("op", *[f"print {name}" for name in currents])
            for k in numbers:
                path = Path(folder) / names[k]
                if not path.exists():
                    raise BlockError(f"the balance sweep wrote no {names[k]}")
                data = np.loadtxt(path, ndmin=2)
                if data.shape[1] != 2 or len(data) < 10:
                    raise BlockError(f"{names[k]} is not one swept column")

                # inp - inn rises as the reference falls
                difference = data[::-1, 1]
                sweep = level - data[::-1, 0]
                slices = [found.get(f"@n.xcmp{k}.xmd{b}.nsg13_hv_nmos[ids]") for b in range(7)]
                if None in slices:
                    raise BlockError(f"comparator {k}: the operating point printed no slice current")
                tables[(k, l)] = thresholds_from_balance(sweep, difference, slices)
        return tables
    finally:
        session.close()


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


def comparator_tables(folder, header, netlist, vdd, vddd, corner_celsius, seed):
    """Threshold tables of the three comparators at the trim temperature and the corner.

    The DC balance leaves out the latch, whose own mismatch moved the offset by
    up to 0.9 mV against the transient bisection while the trim steps agreed,
    so every table is moved onto a noise-free transient bisection at code 32
    and 0.6 V made on the same deck. Returns the tables and those moves.
    """
    temperatures = [TRIM_CELSIUS]
    if corner_celsius != TRIM_CELSIUS:
        temperatures.append(corner_celsius)
    device = NgspiceDevice(folder, header, netlist, vdd, vddd, 0.0, noise_clocks=1, seed=seed,
                           temperature=TRIM_CELSIUS)
    tables, moves = {}, {}
    middle = LEVELS.index(ANCHOR_LEVEL)
    try:
        for t, celsius in enumerate(temperatures):
            balance = balance_tables(folder, device.deck, vdd, vddd, celsius)
            if celsius != device.temperature:
                device.set_temperature(celsius)
            device.set_level(ANCHOR_LEVEL)
            device.set_trim([ZERO_TRIM] * device.comparators)
            centres = [balance[(k, middle)][ZERO_TRIM] for k in range(1, 4)]
            anchors = offsets(device, ANCHOR_WINDOW, centres)
            for k, name in enumerate(COMPARATORS, start=1):
                move = anchors[k - 1] - centres[k - 1]
                moves[(name, t)] = move
                for l in range(len(LEVELS)):
                    tables[(name, t, l)] = [value + move for value in balance[(k, l)]]
    finally:
        device.close()
    if len(temperatures) == 1:
        for name in COMPARATORS:
            moves[(name, 1)] = moves[(name, 0)]
            for l in range(len(LEVELS)):
                tables[(name, 1, l)] = tables[(name, 0, l)]
    return tables, moves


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


def subckt_pins(netlist, name):
    """Pins of a subcircuit in a netlist or in the files that it includes."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            try:
                return subckt_pins(words[1].strip('"'), name)
            except BlockError:
                continue
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            pins = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            return [pin for pin in pins if "=" not in pin]
    raise BlockError(f"{netlist} holds no subcircuit {name}")


COUPLED_NODES = ("th1", "th2", "top1", "bot1", "top2", "bot2")


def hold_coupling(folder, header, netlist, vdd, celsius):
    """Move of the opened hold node per volt on each DAC node, the core's wiring included.

    Each node is stepped by 0.2 V through 100 ohm in turn with every dac_core switch open,
    so cth3's plates, which no pin reaches, are left out.
    """
    pins = subckt_pins(netlist, "dac_core")
    fixed = {"vref1": "vref1", "vref2": "vref2", "vin_hold": "vin_hold", "vssa": "0"}
    idle = ("bo_t1", "bo_t2", "bo_m", "bo_e", "end_in")
    nets = []
    for pin in pins:
        if pin in fixed:
            nets.append(fixed[pin])
        elif pin in COUPLED_NODES or pin in idle:
            nets.append(pin)
        elif pin.startswith("gb_"):
            nets.append("on")
        elif pin.startswith("g_"):
            nets.append("off")
        else:
            raise BlockError(f"dac_core pin {pin} has no place in the coupling deck")
    lines = [f"vdda vdda 0 {vdd}", "vref1 vref1 0 1.0", "vref2 vref2 0 0.2",
             "voff off 0 0", f"von on 0 {vdd}",
             "vin vin_source 0 0.6", "rin vin_source vin 1k",
             f"vsmp smp 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)",
             f"vsmp_b smp_b 0 pwl(0 0 20n 0 20.5n {vdd})",
             "xsample vin vin_hold smp smp_b vdda 0 sample_switch",
             "ccmp_hold vin_hold 0 30f", "vidle idle 0 0.6"]
    lines += [f"ridle_{net} idle {net} 1k" for net in idle]
    control = [".control", "set num_threads=1", "save vin_hold", "tran 0.1n 170n 0 0.5n"]
    for index, node in enumerate(COUPLED_NODES):
        start = 40 + 20 * index
        lines += [f"v{node} {node}_source 0 pwl(0 0.6 {start}n 0.6 {start + 1}n 0.8)",
                  f"r{node} {node}_source {node} 100"]
        control += [f"meas tran before_{node} find v(vin_hold) at={start - 1}n",
                    f"meas tran after_{node} find v(vin_hold) at={start + 19}n",
                    f"let couple_{node} = (after_{node} - before_{node}) / 0.2",
                    f"print couple_{node}"]
    lines.append("xdac " + " ".join(nets) + " dac_core")
    text = (deck_head("hold coupling", header, netlist, celsius) + "\n".join(lines) + "\n"
            + "\n".join(control) + "\n.endc\n.end\n")
    values = run_deck(folder, "hold_coupling", text)
    return {node: require(values, f"couple_{node}", "hold_coupling") for node in COUPLED_NODES}


def ktc_sigma(celsius):
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / HOLD_FARAD)


# dac_core's switch pins in port order, each with its bit of the controller's switch vector
SWITCH_BITS = (("rst", 1), ("r_top1", 2), ("r_bot1", 3), ("x_th1", 4), ("x_th2", 5),
               ("mid_short", 6), ("c3_share", 7), ("c3_short", 8), ("pa_ref", 9),
               ("pa_top1", 10), ("pa_top2", 11), ("pb_ref", 12), ("pb_bot2", 13), ("pb_bot1", 14),
               ("t1_top1", 19), ("t1_bot1", 20), ("t1_top2", 21), ("t1_bot2", 22),
               ("t2_top1", 23), ("t2_bot1", 24), ("t2_top2", 25), ("t2_bot2", 26),
               ("m_top2", 27), ("m_bot2", 28), ("m_th1", 29), ("m_th2", 30),
               ("e_top1", 31), ("e_bot1", 32), ("e_th1", 33), ("e_th2", 34),
               ("es_top2", 35), ("es_bot2", 36), ("es_rest", 37), ("trim_sw", 38))
ENABLE_BITS = {"buf_th1": 15, "buf_th2": 16, "buf_mid": 17, "buf_end": 18}
BUFFER_PORTS = {"buf_th1": ("th1", "bo_t1"), "buf_th2": ("th2", "bo_t2"),
                "buf_mid": ("top1", "bo_m"), "buf_end": ("end_in", "bo_e")}
COPY_PREFIX = {"t1": "buf_th1", "t2": "buf_th2", "m": "buf_mid", "e": "buf_end"}
COPY_NODES = {"top1": "top1", "bot1": "bot1", "top2": "top2", "bot2": "bot2",
              "th1": "th1", "th2": "th2"}
HALF_NS = 25.0
PRE_NS = 200.0
BREAK_NS = 0.5
MAKE_DELAY_NS = 2.0
MAKE_NS = 1.0
SLEEP_DELAY_NS = 3.0
COPY_END_NS = 1.5


def drive_points(levels, vdd, start_ns):
    """PWL pairs of one gate: breaks at the edge, makes a guard later.

    levels[0] holds before start_ns, and levels[k] from the edge of half k - 1.
    """
    points = [(0.0, vdd * levels[0])]
    for half in range(1, len(levels)):
        edge = start_ns + (half - 1) * HALF_NS
        if levels[half] == levels[half - 1]:
            continue
        if levels[half]:
            points += [(edge + MAKE_DELAY_NS, 0.0), (edge + MAKE_DELAY_NS + MAKE_NS, vdd)]
        else:
            points += [(edge, vdd), (edge + BREAK_NS, 0.0)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.3f}n {value:.4g}" for time, value in points) + ")"


def copy_events(states, start_ns):
    """Every buffer copy in the states: buffer, node, closing and opening edge.

    states[k] starts at the edge of half k, start_ns + k halves.
    """
    events = []
    for pin, bit in SWITCH_BITS:
        prefix, _, node = pin.partition("_")
        if prefix not in COPY_PREFIX or node not in COPY_NODES:
            continue
        for half in range(1, len(states)):
            if states[half] >> bit & 1 and not states[half - 1] >> bit & 1:
                opening = next((h for h in range(half + 1, len(states)) if not states[h] >> bit & 1),
                               None)
                if opening is None:
                    continue
                events.append((COPY_PREFIX[prefix], node, start_ns + half * HALF_NS,
                               start_ns + opening * HALF_NS))
    return events


def join_events(states, start_ns):
    events = []
    for pin, node in (("es_top2", "top2"), ("es_bot2", "bot2")):
        bit = dict(SWITCH_BITS)[pin]
        for half in range(1, len(states)):
            if states[half] >> bit & 1 and not states[half - 1] >> bit & 1:
                events.append((node, start_ns + half * HALF_NS))
    return events


def copy_deck(header, netlist, vdd, vddd, celsius, states):
    """dac_core with its four buffers and the bias block through the given switch states.

    The buffers are first on with open output switches, which gives each its
    own offset in this deck, then the states follow a half each from PRE_NS.
    """
    pre = [states[0]]
    levels = pre + list(states)
    lines = [deck_head("dac_core copies", header, netlist, celsius),
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vddd}", "iref vdda ibias 10u",
             "xbias ibias ib_th1 ib_th2 ib_mid ib_end ib_cmp1 ib_cmp2 ib_cmp3 vdda 0 bias",
             "rcmp1 vdda ib_cmp1 300k", "rcmp2 vdda ib_cmp2 300k", "rcmp3 vdda ib_cmp3 300k",
             "vref1 ref1_source 0 1.0", "rref1 ref1_source vref1 0.1", "cref1 vref1 0 100n",
             "vref2 ref2_source 0 0.2", "rref2 ref2_source vref2 0.1", "cref2 vref2 0 100n",
             "vhold hold_source 0 0.6", "rhold hold_source vin_hold 1k",
             "* comparator gates", "ccmp_th1 th1 0 10f", "ccmp_mid top1 0 10f", "ccmp_th2 th2 0 10f"]
    gates = []
    for pin, bit in SWITCH_BITS:
        bits = [state >> bit & 1 for state in levels]
        points = drive_points(bits, vdd, PRE_NS)
        lines.append(f"vg_{pin} g_{pin} 0 {pwl(points)}")
        lines.append(f"vgb_{pin} gb_{pin} 0 {pwl([(t, vdd - v) for t, v in points])}")
        gates += [f"g_{pin}", f"gb_{pin}"]
    for name, bit in ENABLE_BITS.items():
        bits = [0] + [state >> bit & 1 for state in states]
        points = [(0.0, vdd), (PRE_NS - 100.0, vdd), (PRE_NS - 100.0 + BREAK_NS, 0.0)]
        for half in range(1, len(bits)):
            edge = PRE_NS + (half - 1) * HALF_NS
            if bits[half] and not bits[half - 1]:
                points += [(edge, 0.0), (edge + BREAK_NS, vdd)]
            elif bits[half - 1] and not bits[half]:
                points += [(edge + SLEEP_DELAY_NS, vdd), (edge + SLEEP_DELAY_NS + MAKE_NS, 0.0)]
        source, output = BUFFER_PORTS[name]
        lines.append(f"ven_{name} en_{name} 0 {pwl(points)}")
        lines.append(f"x{name} {source} {output} {output} en_{name} ib_{name[4:]} vdda 0 buffer")
    lines.append("xdac vref1 vref2 vin_hold top1 bot1 top2 bot2 th1 th2 bo_t1 bo_t2 bo_m bo_e end_in")
    for i in range(0, len(gates), 8):
        lines.append("+ " + " ".join(gates[i:i + 8]))
    lines.append("+ 0 dac_core")
    return lines


def copy_parameters(folder, header, netlist, vdd, vddd, celsius, trace):
    """Settling residual and copy-end shift of each buffer, and buf_end's join, from one conversion.

    The residual is the part of a copy's step still on the node as its switch
    opens, after the buffer's own offset, and the copy-end shift is the node's
    move while the switch breaks, before the next phase makes. The join is the holder's move as buf_end's
    input leaves buf_mid's output for it, as a share of the voltage between them.
    The trace runs from one sampling edge to the next, so its last two halves,
    the track, are moved to the front.
    """
    if len(trace) != 16:
        raise BlockError(f"a conversion has 16 halves, the trace {len(trace)}")
    states = trace[-2:] + trace[:-2]
    events = copy_events(states, PRE_NS)
    joins = join_events(states, PRE_NS)
    lines = copy_deck(header, netlist, vdd, vddd, celsius, states)
    stop = PRE_NS + (len(states) - 1) * HALF_NS
    saved = sorted(set(COPY_NODES) | {"end_in", "bo_t1", "bo_t2", "bo_m", "bo_e"})
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saved),
              f"tran 0.1n {stop}n 0 0.5n"]
    for name, (source, output) in BUFFER_PORTS.items():
        lines += [f"meas tran {name}_out avg v({output}) from={PRE_NS - 120}n to={PRE_NS - 105}n",
                  f"meas tran {name}_in avg v({source}) from={PRE_NS - 120}n to={PRE_NS - 105}n",
                  f"let {name}_offset = {name}_out - {name}_in", f"print {name}_offset"]
    for i, (name, node, close, opening) in enumerate(events):
        source = BUFFER_PORTS[name][0]
        lines += [f"meas tran copy{i}_start find v({node}) at={close - 0.2}n",
                  f"meas tran copy{i}_source_start find v({source}) at={close - 0.2}n",
                  f"meas tran copy{i}_end find v({node}) at={opening - 0.05}n",
                  f"meas tran copy{i}_source_end find v({source}) at={opening - 0.05}n",
                  f"meas tran copy{i}_after find v({node}) at={opening + COPY_END_NS}n",
                  f"print copy{i}_start copy{i}_source_start copy{i}_end copy{i}_source_end copy{i}_after"]
    for i, (node, edge) in enumerate(joins):
        lines += [f"meas tran join{i}_before find v({node}) at={edge - 0.2}n",
                  f"meas tran join{i}_rest find v(end_in) at={edge - 0.2}n",
                  f"meas tran join{i}_after find v({node}) at={edge + 20}n",
                  f"print join{i}_before join{i}_rest join{i}_after"]
    lines += [".endc", ".end", ""]
    values = run_deck(folder, "copies", "\n".join(lines))

    offsets = {name: require(values, f"{name}_offset", "copies") for name in BUFFER_PORTS}
    found = {name: {"start": [], "end": [], "shift": []} for name in BUFFER_PORTS}
    for i, (name, node, close, opening) in enumerate(events):
        get = [require(values, f"copy{i}_{part}", "copies")
               for part in ("start", "source_start", "end", "source_end", "after")]
        start, source_start, end, source_end, after = get
        found[name]["start"].append(start - source_end - offsets[name])
        found[name]["end"].append(end - source_end - offsets[name])
        found[name]["shift"].append(after - end)
    parameters = {}
    for name, parts in found.items():
        if not parts["start"]:
            raise BlockError(f"the conversion made no copy with {name}")
        start = np.array(parts["start"])
        end = np.array(parts["end"])
        parameters[name] = {"residual": float(start @ end / (start @ start)),
                            "copy_end": float(np.mean(parts["shift"])),
                            "offset": offsets[name], "copies": len(start)}
    shares = []
    for i in range(len(joins)):
        before, rest, after = [require(values, f"join{i}_{part}", "copies")
                               for part in ("before", "rest", "after")]
        if abs(rest - before) < 1e-3:
            continue
        shares.append((after - before) / (rest - before))
    if not shares:
        raise BlockError("the conversion made no join with buf_end away from its rest")
    return parameters, float(np.mean(shares))
