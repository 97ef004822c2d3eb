import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"

HEADER = f"""\
.lib {MODELS}/models/cornerMOShv.lib mos_tt
.lib {MODELS}/models/cornerCAP.lib cap_typ
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=3.3
"""

# a transconductance amplifier, on and idle alike, whose loop gain is known: the output current drives a large
# capacitor, and the inverting input loads it with 1 ohm, so the loop gain is
# a0/((1+jf/f1)(1+jf/f2)) with f2 set by that pair. Neither the voltage nor the current
# return ratio alone comes near it, and the dac loads are small against the capacitor
MODEL_CELL = """\
.param a0={a0} f1=50e3 f2base=80e6 vin_slope={vin_slope} load_slope={load_slope} cin=40f
.subckt buffer inp inn out en ibias vdda vssa
.param f2={{f2base*(1 + vin_slope*vin)*(1 + load_slope*gate_two)}}
cin inp 0 {{cin}}
rinn inn 0 1
gfirst 0 first inp inn 1m
rfirst first 0 {{a0*1e3}}
cfirst first 0 {{1/(6.2831853*f1*a0*1e3)}}
gsecond 0 out first 0 1
cout out 0 {{1/(6.2831853*f2)}}
rbias ibias vssa 100k
.ends
"""

@pytest.fixture
def needs_ngspice():
    """A missing simulator or kit fails the test, since the check could not run."""
    if shutil.which("ngspice") is None or not MODELS.is_dir():
        pytest.fail("ngspice or the kit's models are not on this machine")


def loop_figures(a0, f2):
    """Phase margin, crossover and -135 degree frequency of a0/((1+jf/f1)(1+jf/f2))."""
    def gain(f):
        return a0 / ((1 + 1j * f / 50e3) * (1 + 1j * f / f2))

    def solve(error):
        low, high = 1e3, 1e10
        for _ in range(200):
            middle = math.sqrt(low * high)
            if error(middle) > 0:
                low = middle
            else:
                high = middle
        return low

    crossover = solve(lambda f: abs(gain(f)) - 1)
    phase_135 = solve(lambda f: math.degrees(cmath.phase(gain(f))) + 135)
    margin = 180 + math.degrees(cmath.phase(gain(crossover)))
    return margin, crossover / 1e6, phase_135 / 1e6


def run_bench(tmp_path, a0=1000, vin_slope=0.0, load_slope=0.0):
    bench = (ROOT / "benches/buffer_ac.sp").read_text().split("\n", 1)
    cell = MODEL_CELL.format(a0=a0, vin_slope=vin_slope, load_slope=load_slope)
    deck = bench[0] + "\n" + HEADER + cell + bench[1]
    (tmp_path / "run.sp").write_text(deck)
    shutil.copy(MODELS / ".spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.usefixtures("needs_ngspice")
@pytest.mark.parametrize("vin_slope, load_slope, worst_vin, worst_two", [
    (-0.5, 0.0, 1.0, 0), (0.5, 0.0, 0.2, 0), (0.0, -0.5, 0.6, 1), (0.0, 0.5, 0.6, 0)])
def test_worst_case_of_a_known_loop(tmp_path, vin_slope, load_slope, worst_vin, worst_two):
    figures = run_bench(tmp_path, vin_slope=vin_slope, load_slope=load_slope)
    f2 = 80e6 * (1 + vin_slope * worst_vin) * (1 + load_slope * worst_two)
    margin, crossover, phase_135 = loop_figures(1000, f2)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossover_mhz"] == pytest.approx(crossover, rel=0.02)
    assert figures["phase_135_mhz"] == pytest.approx(phase_135, rel=0.02)
    assert figures["idle_phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["idle_crossover_mhz"] == pytest.approx(crossover, rel=0.02)


@pytest.mark.usefixtures("needs_ngspice")
def test_input_capacitance(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["input_cap_on_ff"] == pytest.approx(40, rel=0.02)
    assert figures["input_cap_idle_ff"] == pytest.approx(40, rel=0.02)


@pytest.mark.usefixtures("needs_ngspice")
def test_loop_without_crossover_fails_the_row(tmp_path):
    figures = run_bench(tmp_path, a0=0.5)
    assert figures["phase_margin_deg"] < 55
    assert figures["idle_phase_margin_deg"] < 55
