"""SNDR of one adc_sndr run folder's model with error sources taken out one group at a time.

    python3 -m model.budget RUN_FOLDER

The folder's own parameter file and the model of make all are used, so nothing is simulated again.
"""
import re
import sys
from pathlib import Path

from trim.search import trim_search

from .device import ModelDevice, ModelError, ModelProcess, built
from .sndr import TRIM_LEVEL, sine_inputs, sndr_db, write_parameters

GROUPS = (
    ("every source", ()),
    ("without the buf_end join", ("buf_end.join",)),
    ("without the copy-end shifts", (".copy_end",)),
    ("without the settling residuals", (".residual",)),
    ("without the share shifts", ("dac.upper_shift", "dac.lower_shift", "dac.mid_shift",
                                  "dac.mid_split")),
    ("without the pedestal", ("sampler.pedestal",)),
    ("without the hold coupling", ("sampler.couple",)),
    ("without the buffer offsets", ("buf_th1.offset", "buf_th2.offset", "buf_mid.offset",
                                    "buf_end.offset")),
)


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            values[name] = float(value)
    return values


def sample_seed(folder):
    """The mismatch seed of the run, which the bench also gave the model's noise."""
    found = re.search(r"seed=(\d+)", (folder / "header.spice").read_text())
    return int(found.group(1)) if found and "sample" in (folder / "header.spice").read_text() else 0


def sndr_without(folder, values, names, seed):
    changed = {name: 0.0 if any(part in name for part in names) else value
               for name, value in values.items()}
    path = folder / "budget_parameters.txt"
    write_parameters(path, changed)
    process = ModelProcess(built(), path, seed, folder / "budget.log")
    try:
        process.send(f"temperature {changed['trim_celsius']}")
        trim_search(ModelDevice(process), level=TRIM_LEVEL)
        process.send("trim 0")
        process.send(f"temperature {changed['corner_celsius']}")
        return sndr_db(process.convert(list(sine_inputs())))
    finally:
        process.close()


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m model.budget RUN_FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    try:
        values = read_parameters(folder / "model_parameters.txt")
        seed = sample_seed(folder)
        for label, names in GROUPS:
            print(f"{label}: {sndr_without(folder, values, names, seed):.2f} dB")
    except (OSError, ValueError, KeyError, ModelError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
