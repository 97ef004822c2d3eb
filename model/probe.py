"""The model's DAC nodes at each comparison of one conversion, beside their ideal values.

    python3 -m model.probe RUN_FOLDER VOLTS

RUN_FOLDER holds model_parameters.txt, as the model subfolder of an adc_dc run or an adc_sndr
run folder does. The trim words stay at code 32, as adc_dc sets them.
"""
import argparse
import sys
from pathlib import Path

from trim.search import ZERO_TRIM

from .device import ModelError, ModelProcess, built
from .sndr import VREF1, VREF2

NODES = ("vin_hold", "th1", "th2", "top1", "bot1", "top2", "bot2", "end_in")
CMP_CLK = 39


def probe(folder, volts, seed=0):
    """Node values after each half in which the comparators fire."""
    folder = Path(folder)
    process = ModelProcess(built(), folder / "model_parameters.txt", seed, folder / "probe.log")
    try:
        process.send(f"words {ZERO_TRIM} {ZERO_TRIM} {ZERO_TRIM}")
        fields = process.send(f"probe {volts:.9f}", reply="nodes")
    finally:
        process.close()
    rows = []
    for field in fields:
        state, *values = field.split(":")
        if len(values) != len(NODES):
            raise ModelError(f"probe: {field!r} does not hold {len(NODES)} nodes")
        if int(state, 16) >> CMP_CLK & 1:
            rows.append(dict(zip(NODES, map(float, values))))
    return rows


def ideal(rows):
    """Ideal lower threshold, mid and upper threshold of each step, from the held input.

    The input is the one seen at step 1, since the wiring moves it at later steps. th1 and th2
    trade places when the swap flag is set, so the lower of the two is the lower threshold.
    """
    low, high = VREF2, VREF1
    found = []
    for row in rows:
        span = high - low
        points = (low + span / 4, low + span / 2, low + 3 * span / 4)
        found.append(points)
        above = sum(rows[0]["vin_hold"] > point for point in points)
        low, high = low + above * span / 4, low + (above + 1) * span / 4
    return found


def errors(row, points):
    """Lower threshold, mid and upper threshold against their ideal values, in volts."""
    lower, upper = sorted((row["th1"], row["th2"]))
    return lower - points[0], row["top1"] - points[1], upper - points[2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("volts", type=float)
    args = parser.parse_args()
    try:
        rows = probe(args.folder, args.volts)
    except (ModelError, OSError) as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1
    print("step  vin_hold  lower mV    mid mV  upper mV")
    for step, (row, points) in enumerate(zip(rows, ideal(rows)), start=1):
        found = " ".join(f"{error * 1e3:9.3f}" for error in errors(row, points))
        print(f"{step:4d}  {row['vin_hold']:.6f} {found}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
