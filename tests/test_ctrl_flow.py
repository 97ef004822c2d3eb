import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ctrl_flow"
sys.path.insert(0, str(ROOT / "flow"))

from ctrl_flow import FlowError, figures, parse_sta, route_violations  # noqa: E402

LIBERTY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
               "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


# route violations

def test_clean_route():
    assert route_violations(CASES / "route_clean.log", CASES / "route_clean.rpt") == 0


def test_violations_left_after_the_last_pass():
    assert route_violations(CASES / "route_left.log", CASES / "route_left.rpt") == 2


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError):
        route_violations(CASES / "route_left.log", CASES / "route_clean.rpt")


def test_unfinished_route_fails():
    with pytest.raises(FlowError):
        route_violations(CASES / "route_unfinished.log", CASES / "route_clean.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        route_violations(CASES / "route_clean.log", tmp_path / "5_route_drc.rpt")


# sta.tcl's lines

def test_sta_lines():
    values = parse_sta((CASES / "sta_slow.log").read_text())
    assert values["setup_ns"] == pytest.approx(0.58406, abs=1e-5)
    assert values["hold_ns"] == pytest.approx(0.37272, abs=1e-5)
    assert values["skew_rise_ns"] == pytest.approx(0.269775)
    assert values["skew_fall_between"] == "sw[8] sw[38]"


@pytest.mark.parametrize("change", [
    ("sta hold_ns 0.37271517482849\n", ""),
    ("sta hold_ns 0.37271517482849", "sta hold_ns 0.37271517482849\nsta hold_ns 0.1"),
    ("sta setup_ns 0.5840625925995417", "sta setup_ns INF"),
    ("sta skew_fall_ports 40", "sta skew_fall_ports 39"),
    ("sta switch_ports 40", "sta switch_ports 40\nsta slack_ns 1.0"),
    ("OpenROAD 26Q2", "[ERROR STA-0001] sdc: port not found"),
])
def test_garbled_sta_lines_fail(change):
    text = (CASES / "sta_slow.log").read_text()
    assert change[0] in text
    with pytest.raises(FlowError):
        parse_sta(text.replace(change[0], change[1]))


# worst of corners and edges

def timing(slow_setup, slow_hold, fast_setup, fast_hold, skews):
    result = {}
    for rate in ("20mhz", "40mhz"):
        for corner, setup, hold in (("slow", slow_setup, slow_hold), ("fast", fast_setup, fast_hold)):
            result[f"{corner}_{rate}"] = {"setup_ns": setup, "hold_ns": hold}
    for (corner, edge), skew in zip([(c, e) for c in ("slow", "fast") for e in ("rise", "fall")], skews):
        result[f"{corner}_20mhz"][f"skew_{edge}_ns"] = skew
        result[f"{corner}_40mhz"][f"skew_{edge}_ns"] = 9.0
    return result


def test_worst_slack_takes_setup_or_hold():
    both = figures(timing(0.6, 0.4, 0.1, 1.3, [0.1, 0.2, 0.3, 0.05]))
    assert both["slack_slow_ns"] == 0.4
    assert both["slack_fast_ns"] == 0.1
    swapped = figures(timing(0.4, 0.6, 1.3, -0.1, [0.1, 0.2, 0.3, 0.05]))
    assert swapped["slack_slow_ns"] == 0.4
    assert swapped["slack_fast_ns"] == -0.1


def test_largest_skew_at_20mhz():
    assert figures(timing(1, 1, 1, 1, [0.1, 0.2, 0.3, 0.05]))["switch_skew_ns"] == 0.3
    assert figures(timing(1, 1, 1, 1, [0.3, 0.05, 0.1, 0.2]))["switch_skew_ns"] == 0.3


# skew.tcl on a netlist of known paths

@pytest.fixture(scope="module")
def probe():
    result = subprocess.run(["sta", "-no_init", "-exit", str(CASES / "skew_probe.tcl")],
                            capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT), LIBERTY=str(LIBERTY)))
    assert result.returncode == 0, result.stdout + result.stderr
    skews = {}
    for line in result.stdout.splitlines():
        if line.startswith("skew "):
            name, skew, count = line.split()[1:4]
            skews[name] = (float(skew), int(count))
    arrivals = [float(value) for value in
                re.findall(r"^\s+(\d[\d.]*)\s+data arrival time", result.stdout, re.M)]
    return skews, arrivals


def test_skew_against_report_checks(probe):
    skews, arrivals = probe
    late_chain, early_direct = arrivals
    assert skews["pair"][0] == pytest.approx(late_chain - early_direct, abs=1e-3)
    assert skews["pair"][0] > 0.05


def test_skew_takes_ports_in_either_order(probe):
    skews, _ = probe
    assert skews["pair"] == skews["pair_swapped"]


def test_twice_the_chain_twice_the_skew(probe):
    skews, _ = probe
    assert skews["long"][0] / skews["pair"][0] == pytest.approx(2.0, rel=0.25)


def test_edges_kept_apart(probe):
    skews, _ = probe
    assert skews["all_rise"] == skews["long"][:1] + (3,)
    assert skews["all_fall"][1] == 1
    assert skews["all_fall"][0] < 0.02
    assert skews["single"][0] < 0.02
