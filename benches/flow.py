#!/usr/bin/env python3
"""nwf_logic through the stock OpenROAD flow for sky130hd, then timed at its slow and fast corners"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}


def single(pattern, text, what):
    """Return the one match of pattern in text, or fail when there is none or more than one."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"flow: expected one line of {what}, found {len(found)}")
    return found[0]


def route_drc_count(route_log, drc_report):
    """Return the detailed router's last violation count, which its report must agree with."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise ValueError("flow: the detailed route log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise ValueError(f"flow: the router counts {count} violations and its report lists {listed}")
    return count


def timing_figures(log):
    """Return worst setup and hold slack, antenna nets and unrouted nets from one report.tcl run."""
    number = r"(-?\d+(?:\.\d+)?)"
    figures = {
        "setup": float(single(rf"^worst slack max {number}\s*$", log, "worst setup slack")),
        "hold": float(single(rf"^worst slack min {number}\s*$", log, "worst hold slack")),
        "antenna": int(single(r"Found (\d+) net violations\.", log, "antenna net violations")),
        "routed": int(single(r"^routed nets: (\d+)\s*$", log, "routed nets")),
        "unrouted": int(single(r"^unrouted nets: (\d+)\s*$", log, "unrouted nets")),
    }
    if figures["routed"] == 0:
        raise ValueError("flow: no routed net was found, so nothing was checked")
    return figures


def combine(figures, drc):
    """Return the worst slack each way over the corners and the count of routing violations."""
    antenna = max(found["antenna"] for found in figures.values())
    unrouted = max(found["unrouted"] for found in figures.values())
    return {
        "setup_slack_ns": min(found["setup"] for found in figures.values()),
        "hold_slack_ns": min(found["hold"] for found in figures.values()),
        "route_violations": drc + antenna + unrouted,
    }


def run_flow(work):
    """Run the stock flow to its end in a fresh folder and return the results folder."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, NWF_ROOT=str(ROOT))
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"flow: the stock flow failed, see {work / 'flow.log'}")
    return work / "results" / "sky130hd" / "nwf_logic" / "base"


def time_corner(work, results, corner, liberty):
    """Run report.tcl on the final database with one corner's Liberty and return its figures."""
    environment = dict(os.environ, RESULTS=str(results), CORNER_LIB=str(LIBERTY / f"sky130_fd_sc_hd__{liberty}.lib"),
                       SDC=str(ROOT / "flow" / "nwf_logic.sdc"))
    result = subprocess.run(
        ["openroad", "-no_init", "-exit", "-threads", "1", str(ROOT / "flow" / "report.tcl")],
        cwd=work, env=environment, capture_output=True, text=True,
    )
    log = result.stdout + result.stderr
    (work / f"report_{corner}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\[ERROR", log, re.MULTILINE):
        raise SystemExit(f"flow: timing at the {corner} corner failed, see {work / f'report_{corner}.log'}")
    return timing_figures(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = folder / "orfs"
    start = time.monotonic()

    # place and route
    print("flow: running the stock flow for sky130hd on nwf_logic", flush=True)
    results = run_flow(work)
    print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

    # time each corner alone
    try:
        figures = {}
        for corner, liberty in CORNERS.items():
            figures[corner] = time_corner(work, results, corner, liberty)
            found = figures[corner]
            print(f"flow: {corner} corner ({liberty}, 5% derate): setup slack {found['setup']:.4f} ns, "
                  f"hold slack {found['hold']:.4f} ns", flush=True)
        reports = work / "reports" / "sky130hd" / "nwf_logic" / "base"
        logs = work / "logs" / "sky130hd" / "nwf_logic" / "base"
        drc = route_drc_count((logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text())
    except (ValueError, OSError) as error:
        raise SystemExit(str(error))

    slow = figures["slow"]
    print(f"flow: {drc} routing violations, {slow['antenna']} antenna nets, {slow['unrouted']} unrouted nets "
          f"of {slow['routed'] + slow['unrouted']}", flush=True)
    print(f"flow: {time.monotonic() - start:.0f} s in all", flush=True)

    result = combine(figures, drc)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")


if __name__ == "__main__":
    sys.exit(main())
