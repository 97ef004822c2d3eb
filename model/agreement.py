"""The model's codes for given DC inputs, for comparison with a transistor run."""
from pathlib import Path

from .device import ModelProcess
from .sndr import prepare

# adc_dc ties every trim word to code 32
ADC_DC_WORDS = (32, 32, 32)


def model_codes(folder, header, netlist, vdd, vddd, celsius, seed, inputs, words=ADC_DC_WORDS):
    """Codes of the model, with its parameters from this folder's own block simulations.

    inputs are the DC levels in volts, converted one a conversion in order, with
    the trim words fixed as the transistor deck fixes them.
    """
    folder = Path(folder)
    binary, parameter_file, *_ = prepare(folder, header, netlist, vdd, vddd, celsius, seed)
    process = ModelProcess(binary, parameter_file, seed, folder / "agreement.log")
    try:
        process.send("words " + " ".join(str(word) for word in words))
        process.send(f"temperature {celsius}")
        return process.convert(list(inputs))
    finally:
        process.close()


def agreement_lsb(model, transistors):
    """Largest difference between two lists of codes, in LSB."""
    if not model or len(model) != len(transistors):
        raise ValueError("the two code lists differ in length or are empty")
    return max(abs(a - b) for a, b in zip(model, transistors))
