#!/usr/bin/env python3
"""rtl/ctrl.sv through the kit's OpenROAD flow, routed, then timed one corner at a time."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "ctrl"
PLATFORM = "ihp-sg13g2"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PERIODS = {"20mhz": 50.0, "40mhz": 25.0}
STA_KEYS = ("setup_ns", "hold_ns", "switch_ports", "skew_rise_ports", "skew_rise_ns",
            "skew_rise_between", "skew_fall_ports", "skew_fall_ns", "skew_fall_between")
SWITCH_COUNT = 40


class FlowError(Exception):
    pass


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log}:\n" + "\n".join(tail))


def route_violations(log, report):
    """Violations after the last pass of detailed routing, from its report and its log."""
    if not log.is_file() or not report.is_file():
        raise FlowError(f"detailed routing left no log or report ({log}, {report})")
    text = log.read_text(errors="replace")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError(f"{log} does not show detailed routing complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError(f"{log} gives no violation count")
    in_report = sum(1 for line in report.read_text(errors="replace").splitlines()
                    if line.startswith("violation type:"))
    if in_report != int(counts[-1]):
        raise FlowError(f"{report} lists {in_report} violations, the log's last pass {counts[-1]}")
    return in_report


def parse_sta(text):
    """The 'sta KEY VALUE' lines of sta.tcl; each key exactly once."""
    values = {}
    for line in text.splitlines():
        if "[ERROR" in line or line.startswith("Error"):
            raise FlowError(f"openroad: {line}")
        if not line.startswith("sta "):
            continue
        fields = line.split()
        if len(fields) < 3 or fields[1] not in STA_KEYS or fields[1] in values:
            raise FlowError(f"unexpected line from sta.tcl: {line!r}")
        key = fields[1]
        if key.endswith("_between"):
            values[key] = " ".join(fields[2:])
            continue
        if len(fields) != 3:
            raise FlowError(f"unexpected line from sta.tcl: {line!r}")
        try:
            values[key] = float(fields[2])
        except ValueError:
            raise FlowError(f"no number in line from sta.tcl: {line!r}") from None
        if not math.isfinite(values[key]):
            raise FlowError(f"no finite number in line from sta.tcl: {line!r}")
    missing = [key for key in STA_KEYS if key not in values]
    if missing:
        raise FlowError(f"sta.tcl printed no {', '.join(missing)}")
    for key in ("switch_ports", "skew_rise_ports", "skew_fall_ports"):
        if values[key] != SWITCH_COUNT:
            raise FlowError(f"{key} is {values[key]:g}, not {SWITCH_COUNT}")
    return values


def figures(timing):
    """Worst slack of each corner and rate, and the largest switch skew at 20 MHz."""
    def slack(name):
        return min(timing[name]["setup_ns"], timing[name]["hold_ns"])

    skew = max(timing[f"{corner}_20mhz"][f"skew_{edge}_ns"]
               for corner in CORNER_LIBS for edge in ("rise", "fall"))
    return {
        "slack_slow_ns": slack("slow_20mhz"),
        "slack_fast_ns": slack("fast_20mhz"),
        "switch_skew_ns": skew,
        "slack_slow_40mhz_ns": slack("slow_40mhz"),
        "slack_fast_40mhz_ns": slack("fast_40mhz"),
    }


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    work = work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ)
    env["FLOW_HOME"] = flow_home
    # abc hangs on a long TMPDIR when TERM is unset
    env["TMPDIR"] = "/tmp"
    env.setdefault("NUM_CORES", "2")
    env.pop("CTRL_PERIOD", None)

    run(["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
         f"WORK_HOME={work}", "route"], work / "flow.log", env, work)

    results = work / "results" / PLATFORM / "ctrl" / "base"
    logs = work / "logs" / PLATFORM / "ctrl" / "base"
    reports = work / "reports" / PLATFORM / "ctrl" / "base"
    violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")

    odb = results / "5_route.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb}")
    platform_dir = Path(flow_home, "platforms", PLATFORM)

    timing = {}
    for rate, period in PERIODS.items():
        for corner, lib in CORNER_LIBS.items():
            name = f"{corner}_{rate}"
            sta_env = dict(env)
            sta_env.update(CTRL_LIB=str(platform_dir / "lib" / lib), CTRL_ODB=str(odb),
                           CTRL_SDC=str(DESIGN / "constraint.sdc"),
                           CTRL_RCX=str(platform_dir / "rcx_patterns.rules"),
                           CTRL_REPORT=str(work / f"sta_{name}_paths.rpt"),
                           CTRL_PERIOD=f"{period:g}")
            log = work / f"sta_{name}.log"
            run(["openroad", "-exit", "-no_init", str(DESIGN / "sta.tcl")], log, sta_env, work)
            timing[name] = parse_sta(log.read_text(errors="replace"))

    for name, values in timing.items():
        print(f"# {name}: setup {values['setup_ns']:.3f} ns, hold {values['hold_ns']:.3f} ns, "
              f"skew {values['skew_rise_ns']:.3f} ns ({values['skew_rise_between']}) at the rising "
              f"edge, {values['skew_fall_ns']:.3f} ns ({values['skew_fall_between']}) at the falling")
    print(f"route_violations = {violations}")
    for name, value in figures(timing).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)
