import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from power_table import measure_deck, meter_top, read_report, table  # noqa: E402

CELLS = """\
.subckt load a b
r1 a b 1k
.ends load
.subckt rutsar IN VDDA VDDD VSSA
xone VDDA VSSA
+ load
xtwo VDDD VSSA load
rin IN VSSA 1k
.ends rutsar
"""

DECK = """\
meters on two loads
.include cells.spice
vdda VDDA 0 1
vddd VDDD 0 2
vin IN 0 1
xadc IN VDDA VDDD 0 rutsar
.control
save vdda#branch vddd#branch
tran 1n 20n
let t_first = 5n
let t_end = 15n
let supply_power = -(v(VDDA) * vdda#branch + v(VDDD) * vddd#branch)
meas tran power avg supply_power from=$&t_first to=$&t_end
let power_mw = 1000 * power
echo "power_mw = $&power_mw"
.endc
.end
"""


def test_meters_go_on_supply_pins_only():
    cells, meters = meter_top(CELLS)
    assert meters == [("xone", "VDDA", "vmeter_xone_vdda"), ("xtwo", "VDDD", "vmeter_xtwo_vddd")]
    assert "vmeter_xone_vdda VDDA VDDA_xone 0" in cells
    assert "xone VDDA_xone VSSA load" in cells
    assert "xtwo VDDD_xtwo VSSA load" in cells
    assert "rin IN VSSA 1k" in cells
    assert ".subckt load a b\nr1 a b 1k" in cells


def test_known_loads(tmp_path):
    cells, meters = meter_top(CELLS)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(measure_deck(DECK, meters))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found, total_mw = read_report(result.stdout, meters)

    # 1 V on 1 kohm and 2 V on 1 kohm; the input resistor is not a supply load
    assert found[("xone", "VDDA")] == pytest.approx(1e-3, rel=1e-3)
    assert found[("xtwo", "VDDD")] == pytest.approx(4e-3, rel=1e-3)
    assert total_mw == pytest.approx(5.0, rel=1e-3)
    text, metered = table(found, total_mw)
    assert metered == pytest.approx(5.0, rel=1e-3)
    assert "| xtwo |  | 4000.0 | 4000.0 |" in text


def test_missing_meter_fails():
    _, meters = meter_top(CELLS)
    with pytest.raises(ValueError, match="missing"):
        read_report("meter xone VDDA = 1e-3\npower_mw = 5\n", meters)


def test_garbled_meter_fails():
    _, meters = meter_top(CELLS)
    with pytest.raises(ValueError, match="unreadable"):
        read_report("meter xone VDDA = 1e-3\nmeter xtwo VDDD = nan?\npower_mw = 5\n", meters)


def test_missing_total_fails():
    _, meters = meter_top(CELLS)
    with pytest.raises(ValueError, match="power_mw"):
        read_report("meter xone VDDA = 1e-3\nmeter xtwo VDDD = 4e-3\n", meters)


def test_deck_without_tran_fails():
    _, meters = meter_top(CELLS)
    with pytest.raises(ValueError, match="tran"):
        measure_deck(DECK.replace("tran 1n 20n", ""), meters)


def test_netlist_without_top_fails():
    with pytest.raises(ValueError, match="no .subckt rutsar"):
        meter_top(CELLS.replace("rutsar", "other"))
