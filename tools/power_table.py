#!/usr/bin/env python3
"""Power of each block of rutsar from one adc_sine run: power_table.py RUN_DIR OUT_DIR"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

TOP = "rutsar"
SUPPLIES = ("VDDA", "VDDD", "VREF1", "VREF2", "IBIAS")
INSTANCE = "xadc"

# the bias current source hangs from VDDA, so its pin power is taken at VDDA
PIN_VOLTAGE = {"VDDA": "VDDA", "VDDD": "VDDD", "VREF1": "VREF1", "VREF2": "VREF2", "IBIAS": "VDDA"}


def meter_top(cells, top=TOP, supplies=SUPPLIES):
    """Puts a meter in each supply pin of each instance in subckt top.

    Returns the new netlist and the (instance, pin, meter) triples.
    """
    lines = cells.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.lower().startswith(f".subckt {top.lower()} ")), None)
    if start is None:
        raise ValueError(f"no .subckt {top}")
    end = next((i for i in range(start, len(lines))
                if lines[i].lower().split()[:2] == [".ends", top.lower()]
                or lines[i].lower().strip() == ".ends"), None)
    if end is None:
        raise ValueError(f"no .ends for {top}")

    # join continuation lines of the body
    body = []
    for line in lines[start + 1:end]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)

    meters = []
    out = []
    for line in body:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            out.append(line)
            continue
        instance = tokens[0]
        for k in range(1, len(tokens) - 1):
            pin = tokens[k]
            if pin in supplies:
                meter = f"vmeter_{instance}_{pin}".lower()
                tokens[k] = f"{pin}_{instance}"
                out.append(f"{meter} {pin} {pin}_{instance} 0")
                meters.append((instance, pin, meter))
        out.append(" ".join(tokens))
    if not meters:
        raise ValueError(f"no supply pin in {top}")
    return "\n".join(lines[:start + 1] + out + lines[end:]) + "\n", meters


def measure_deck(deck, meters, instance=INSTANCE):
    """Saves the meters and prints each one's average power before .endc."""
    lines = deck.splitlines()
    tran = next((i for i, line in enumerate(lines) if line.split()[:1] == ["tran"]), None)
    endc = next((i for i, line in enumerate(lines) if line.strip().lower() == ".endc"), None)
    if tran is None or endc is None or endc < tran:
        raise ValueError("deck has no tran line before .endc")
    currents = {meter: f"@v.{instance}.{meter}[i]" for _, _, meter in meters}
    voltages = dict.fromkeys(PIN_VOLTAGE[pin] for _, pin, _ in meters)
    save = "save " + " ".join(list(voltages) + list(currents.values()))
    report = []
    for block, pin, meter in meters:
        name = f"p_{meter}"
        report.append(f"let {name} = v({PIN_VOLTAGE[pin]}) * {currents[meter]}")
        report.append(f"meas tran {name}_avg avg {name} from=$&t_first to=$&t_end")
        report.append(f'echo "meter {block} {pin} = $&{name}_avg"')
    return "\n".join(lines[:tran] + [save] + lines[tran:endc] + report + lines[endc:]) + "\n"


def read_report(log, meters):
    """Average power in watts per (instance, pin) from the log; every meter must be there."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"meter (\S+) (\S+) = (\S*)\s*$", line)
        if match:
            try:
                found[(match[1], match[2])] = float(match[3])
            except ValueError:
                raise ValueError(f"unreadable meter line: {line}")
    missing = [(block, pin) for block, pin, _ in meters if (block, pin) not in found]
    if missing:
        raise ValueError(f"meters missing from the log: {missing}")
    total = re.search(r"^power_mw = (\S+)", log, re.M)
    if not total:
        raise ValueError("power_mw missing from the log")
    return found, float(total[1])


def table(found, total_mw):
    pins = [pin for pin in SUPPLIES if any(p == pin for _, p in found)]
    blocks = list(dict.fromkeys(block for block, _ in found))
    rows = ["| block | " + " | ".join(f"{pin} (uW)" for pin in pins) + " | total (uW) |",
            "| --- |" + " --- |" * (len(pins) + 1)]
    for block in blocks:
        values = [found.get((block, pin)) for pin in pins]
        cells = ["" if value is None else f"{1e6 * value:.1f}" for value in values]
        block_total = sum(value for value in values if value is not None)
        rows.append(f"| {block} | " + " | ".join(cells) + f" | {1e6 * block_total:.1f} |")
    metered = 1e3 * sum(found.values())
    rows.append(f"\nsum of meters {metered:.3f} mW, deck's power_mw {total_mw:.3f} mW")
    return "\n".join(rows), metered


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    run, out = Path(argv[1]), Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    cells, meters = meter_top((run / "cells.spice").read_text())
    (out / "cells.spice").write_text(cells)
    (out / "run.sp").write_text(measure_deck((run / "run.sp").read_text(), meters))
    spiceinit = next(run.parents[2].glob("spice/.spiceinit"), None)
    if spiceinit is None:
        sys.exit(f"no spice/.spiceinit above {run}")
    shutil.copy(spiceinit, out / ".spiceinit")

    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed ({result.returncode}), see {out / 'run.log'}")
    found, total_mw = read_report(result.stdout, meters)
    text, metered = table(found, total_mw)
    print(text)
    if abs(metered - total_mw) > 0.01 * total_mw:
        sys.exit("the meters do not add up to the deck's power")


if __name__ == "__main__":
    main(sys.argv)
