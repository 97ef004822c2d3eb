"""How far a coarser balance sweep moves the comparator offsets that the model reads.

Reads the balance sweeps (balance_*_*_*.txt, written by model/blocks.py) under a folder, takes
every k-th point of each, and prints the largest change of an interpolated offset over the
middle of the sweep, where every trim code's balance lies. The 1 mV step of model/blocks.py was
chosen from the 0.25 mV sweeps of the sign-off run of dc53fdb.

    python3 tools/balance_step.py build/signoff/rutsar/spec/adc_sndr
"""
import sys
from pathlib import Path

import numpy as np

EDGE_POINTS = 20
TARGETS = 2000


def worst_change(sweeps, factor):
    worst = 0.0
    for path in sweeps:
        data = np.loadtxt(path, ndmin=2)
        difference = data[::-1, 1]
        offset = -data[::-1, 0]
        if len(difference) < 2 * EDGE_POINTS + 2 or np.any(np.diff(difference) <= 0):
            raise ValueError(f"{path} is no rising sweep of {2 * EDGE_POINTS + 2} points or more")
        targets = np.linspace(difference[EDGE_POINTS], difference[-EDGE_POINTS], TARGETS)
        fine = np.interp(targets, difference, offset)
        kept = np.arange(0, len(difference), factor)
        if kept[-1] != len(difference) - 1:
            kept = np.append(kept, len(difference) - 1)
        coarse = np.interp(targets, difference[kept], offset[kept])
        worst = max(worst, float(np.abs(coarse - fine).max()))
    return worst


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    sweeps = sorted(Path(argv[1]).rglob("balance_*_*_*.txt"))
    if not sweeps:
        print(f"no balance sweeps under {argv[1]}", file=sys.stderr)
        return 1
    print(f"{len(sweeps)} sweeps")
    for factor in (2, 4, 8):
        print(f"every {factor} points: largest offset change {worst_change(sweeps, factor) * 1e6:.2f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
