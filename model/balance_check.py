"""Comparator offsets by DC balance against the transient bisection of trim/, on one deck.

Both methods run on trim/'s own device deck, so that they see the same
mismatch draw.
"""
import os
import sys
import time
from pathlib import Path

from trim.bench import UNTRIMMED, offsets
from trim.device import DeviceError
from trim.ngspice import NgspiceDevice, SimulationError, spiceinit
from trim.offset import OffsetRangeError

from .blocks import LEVELS, TRIM_CELSIUS, BlockError, balance_tables

CODES = (32, 16, 48)
LEVEL_INDEX = LEVELS.index(0.6)


def main():
    env = os.environ
    try:
        folder = Path(env["SIGNOFF_DIR"])
        header = env["SIGNOFF_HEADER"]
        netlist = env["SIGNOFF_NETLIST"]
        vdd = float(env["SIGNOFF_VDD"])
        vddd = float(env["SIGNOFF_VDDD"])
        seed = int(env.get("SIGNOFF_SEED") or 0)
    except (KeyError, ValueError) as error:
        print(f"comparator_balance: bad environment: {error}", file=sys.stderr)
        return 2

    try:
        spiceinit(folder)
        device = NgspiceDevice(folder, header, netlist, vdd, vddd, 0.0, noise_clocks=1,
                               seed=seed, temperature=27.0)
        rows = []
        try:
            start = time.perf_counter()
            tables = balance_tables(folder, device.deck, vdd, vddd, TRIM_CELSIUS)
            balance_seconds = time.perf_counter() - start
            device.set_level(0.6)
            for code in CODES:
                start = time.perf_counter()
                device.set_trim([code] * device.comparators)
                transient = offsets(device, UNTRIMMED)
                dc = [tables[(k, LEVEL_INDEX)][code] for k in range(1, device.comparators + 1)]
                rows.append((code, dc, transient, time.perf_counter() - start))
        finally:
            device.close()
    except (SimulationError, DeviceError, OffsetRangeError, BlockError, OSError, ValueError) as error:
        print(f"comparator_balance: {error}", file=sys.stderr)
        return 1

    worst = 0.0
    print(f"# balance of every code at three levels: {balance_seconds:.1f} s")
    for code, dc, transient, seconds in rows:
        for k, (by_balance, by_bisection) in enumerate(zip(dc, transient), start=1):
            print(f"# code {code} comparator {k}: balance {by_balance * 1e3:+.3f} mV, "
                  f"bisection {by_bisection * 1e3:+.3f} mV")
            worst = max(worst, abs(by_balance - by_bisection))
        print(f"# code {code}: bisection {seconds:.1f} s")
    for k in range(3):
        print(f"offset_balance_{k + 1}_mv = {rows[0][1][k] * 1e3:.4f}")
        print(f"offset_bisection_{k + 1}_mv = {rows[0][2][k] * 1e3:.4f}")
    print(f"largest_difference_mv = {worst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
