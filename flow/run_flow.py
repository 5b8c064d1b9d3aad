# ============================================================================
# run_flow.py          Stock OpenROAD flow of gs_ctrl and its figures
# ============================================================================

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
PLATFORM = "sky130hd"
DESIGN   = "gs_ctrl"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")

# the final report, which the flow writes after routing and extraction
TARGET = f"logs/{PLATFORM}/{DESIGN}/base/6_report.log"


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def read_metrics(path, keys):
    """The named figures of one of the flow's metrics files."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: the metrics file is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return {key: number(metrics[key], f"{path}: {key}") for key in keys}


def read_corners(path):
    """Worst setup and hold slack (ns) and total power (W) at each corner,
    from the lines 'CHECK CORNER VALUE' that flow/corner_report.tcl writes."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: the corner report is missing")
    figures = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        where = f"{path}:{line_number}"
        if len(parts) != 3 or parts[0] not in CHECKS + ("power",) or parts[1] not in CORNERS:
            raise FlowError(f"{where}: unread line {line!r}")
        key = (parts[0], parts[1])
        if key in figures:
            raise FlowError(f"{where}: {parts[0]} at {parts[1]} given twice")
        figures[key] = number(parts[2], where)
    missing = [f"{check} at {corner}" for check in CHECKS + ("power",) for corner in CORNERS
               if (check, corner) not in figures]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return figures


def figures(work):
    """The bench's figures from a finished run in the folder work."""
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors",
                                                   "detailedroute__antenna__violating__nets"])
    final = read_metrics(logs / "6_report.json", ["finish__design__instance__area__stdcell",
                                                  "finish__design__instance__count__stdcell",
                                                  "finish__design__die__area"])
    corners = read_corners(reports / "6_corners.rpt")

    found = {
        "route_drc_errors":    route["detailedroute__route__drc_errors"],
        "antenna_nets":        route["detailedroute__antenna__violating__nets"],
        "route_violations":    route["detailedroute__route__drc_errors"]
                               + route["detailedroute__antenna__violating__nets"],
        "setup_slack_ns":      min(corners[("setup", corner)] for corner in CORNERS),
        "hold_slack_ns":       min(corners[("hold", corner)] for corner in CORNERS),
        "area_um2":            final["finish__design__instance__area__stdcell"],
        "cells":               final["finish__design__instance__count__stdcell"],
        "die_area_um2":        final["finish__design__die__area"],
    }
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = corners[(check, corner)]
        found[f"power_{corner}_mw"] = corners[("power", corner)] * 1e3
    return found


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_flow(work):
    """Runs the stock flow from synthesis to the final report, one thread,
    in an emptied folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"GS_ROOT={ROOT}",
               "WORK_HOME=.", "NUM_CORES=1", TARGET]
    log = work / "flow.log"
    with log.open("w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"the flow stopped with exit {done.returncode}; "
                        f"last lines of {log}:\n" + "\n".join(tail))


def main():
    start = time.monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"
    try:
        run_flow(work)
        found = figures(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    print(f"flow run in {work}")
    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.1f}")


if __name__ == "__main__":
    main()
