#!/usr/bin/env python3
# Control logic flow run

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "pga_ctrl"
CELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")
CHECK_LINE = re.compile(r"^final_check: (.*)$")


class FlowError(Exception):
    pass


def router_violations(text):
    """Violations left by the detailed router, from the last count in its log."""
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise FlowError("detailed route log has no violation count (DRT-0199)")
    return int(counts[-1])


def drc_report_count(text):
    """Count the entries of a check_drc report, refusing lines it does not know."""
    count = 0
    expect = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            if expect is not None:
                raise FlowError(f"drc report line {number}: entry before the last one ended")
            count += 1
            expect = "srcs"
        elif line.startswith("\tsrcs:") and expect == "srcs":
            expect = "bbox"
        elif re.match(r"^\tbbox = \(.*\) - \(.*\) on Layer \S+$", line) and expect == "bbox":
            expect = None
        else:
            raise FlowError(f"drc report line {number}: not a check_drc entry: {line.strip()!r}")
    if expect is not None:
        raise FlowError("drc report ends inside an entry")
    return count


def route_check(log_text, drc_text):
    """DRC markers and antenna nets of the final layout, from the route check's log and report."""
    markers = None
    antenna_nets = None
    antenna_logged = []
    done = False
    for line in log_text.splitlines():
        if "[ERROR" in line:
            raise FlowError(f"route check: {line.strip()}")
        found = ANTENNA_NETS.match(line)
        if found:
            antenna_logged.append(int(found.group(1)))
        check = CHECK_LINE.match(line)
        if not check:
            continue
        words = check.group(1).split()
        if words[:2] == ["drc", "markers"] and len(words) == 3 and words[2].isdigit():
            markers = int(words[2])
        elif words[:2] == ["antenna", "nets"] and len(words) == 3 and words[2].isdigit():
            antenna_nets = int(words[2])
        elif words == ["done"]:
            done = True
        else:
            raise FlowError(f"route check: unparsed line {line.strip()!r}")
    if not done:
        raise FlowError("route check did not finish")
    if markers is None or antenna_nets is None:
        raise FlowError("route check printed no drc or antenna count")
    if antenna_logged != [antenna_nets]:
        raise FlowError(f"route check: antenna counts disagree ({antenna_logged} logged, {antenna_nets} returned)")
    listed = drc_report_count(drc_text)
    if listed != markers:
        raise FlowError(f"route check: {markers} drc markers but {listed} entries in the report")
    return markers, antenna_nets


def route_figure(router, markers, antenna_nets):
    """Violations of the routed design, the router's or the final check's count, whichever is larger."""
    return max(router, markers) + antenna_nets


def corner_slack(text, corner):
    """Worst setup and hold slack in ns from one corner's OpenSTA log."""
    slack = {}
    annotation = {}
    started = False
    done = False
    for line in text.splitlines():
        if "[ERROR" in line or "[WARNING" in line:
            raise FlowError(f"{corner} timing: {line.strip()}")
        check = CHECK_LINE.match(line)
        if check:
            if check.group(1) == f"corner {corner}":
                started = True
            elif check.group(1) == "done":
                done = True
            else:
                raise FlowError(f"{corner} timing: unparsed line {line.strip()!r}")
            continue
        found = WORST_SLACK.match(line)
        if found:
            kind, value = found.groups()
            if kind in slack:
                raise FlowError(f"{corner} timing: worst {kind} slack printed twice")
            try:
                number = float(value)
            except ValueError:
                raise FlowError(f"{corner} timing: worst {kind} slack {value!r} is not a number")
            if not math.isfinite(number):
                raise FlowError(f"{corner} timing: worst {kind} slack is {value}, so no path is constrained")
            slack[kind] = number
        found = ANNOTATION.match(line)
        if found:
            annotation[found.group(2)] = int(found.group(1))
    if not started:
        raise FlowError(f"{corner} timing: log is not of corner {corner}")
    if not done:
        raise FlowError(f"{corner} timing did not finish")
    if set(slack) != {"max", "min"}:
        raise FlowError(f"{corner} timing: worst setup or hold slack missing")
    if set(annotation) != {"unannotated", "partially unannotated"}:
        raise FlowError(f"{corner} timing: no parasitic annotation report")
    if any(annotation.values()):
        raise FlowError(f"{corner} timing: {annotation['unannotated']} drivers without parasitics, "
                        f"{annotation['partially unannotated']} partly")
    return slack["max"], slack["min"]


def run_logged(command, log, cwd, env):
    print(f"flow: running {command[0]}, log in {log}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def need(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} was not written")
    return path


def run_flow(root, work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("no ORFS Makefile under $FLOW_HOME")
    if not pdk_root or not Path(pdk_root, CELL_LIB).is_dir():
        raise FlowError(f"no {CELL_LIB} under $PDK_ROOT")
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Start from an empty work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    checks = work / "checks"
    checks.mkdir()

    # Run the stock flow
    # ABC hangs when TMPDIR is a long path, so the flow runs with /tmp.
    env = dict(os.environ, TMPDIR="/tmp")
    started = time.monotonic()
    run_logged(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
                f"WORK_HOME={work}", f"NUM_CORES={cores}"], work / "flow.log", work, env)
    print(f"flow: stock flow finished in {time.monotonic() - started:.0f} s", flush=True)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    final_odb = need(results / "6_final.odb")
    final_spef = need(results / "6_final.spef")
    router = router_violations(Path(need(logs / "5_2_route.log")).read_text())
    print(f"flow: detailed router left {router} violations", flush=True)

    # Check routing and antennas on the final layout
    script = root / "flow" / "final_check.tcl"
    drc_report = checks / "drc.rpt"
    route_env = dict(env, FINAL_ODB=str(final_odb), FINAL_STEP="route", FINAL_DRC_REPORT=str(drc_report),
                     FINAL_ANTENNA_REPORT=str(checks / "antenna.rpt"))
    route_log = run_logged(["openroad", "-no_init", "-exit", str(script)], checks / "route.log", work, route_env)
    markers, antenna_nets = route_check(route_log, Path(need(drc_report)).read_text())
    print(f"flow: final layout has {markers} drc markers and {antenna_nets} antenna nets", flush=True)
    figures = {"route_violations": route_figure(router, markers, antenna_nets)}

    # Time each corner alone
    for corner, lib in CORNER_LIBS.items():
        corner_env = dict(env, FINAL_ODB=str(final_odb), FINAL_STEP=corner, FINAL_LIB=str(Path(pdk_root, CELL_LIB, lib)),
                          FINAL_SDC=str(root / "flow" / "pga_ctrl.sdc"), FINAL_SPEF=str(final_spef))
        text = run_logged(["openroad", "-no_init", "-exit", str(script)], checks / f"{corner}.log", work, corner_env)
        setup, hold = corner_slack(text, corner)
        print(f"flow: {corner} corner with {lib}, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    print(f"flow: whole run took {time.monotonic() - started:.0f} s", flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the stock ORFS flow on pga_ctrl and read its results")
    parser.add_argument("--work", default="build/flow", help="flow work folder, relative to the project root")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()

    root = Path(__file__).resolve().parent.parent
    try:
        figures = run_flow(root, (root / arguments.work).resolve(), min(arguments.cores, 2))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in ("route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns"):
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
