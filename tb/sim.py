# ============================================================================
# sim.py          Icarus builds and cocotb runs of gs_ctrl
# ============================================================================

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("gs_accum", "gs_regs", "gs_seq", "gs_band_search", "gs_lock_det", "gs_lms", "gs_bwcal", "gs_ctrl")]

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


class SimulationError(Exception):
    pass


def build(folder, parameters=None):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=RTL, hdl_toplevel="gs_ctrl", build_args=["-g2012"],
                     parameters=parameters or {}, build_dir=folder, always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise SimulationError(f"Icarus build in {folder} failed: {error}") from error
    return runner


def run(runner, folder, module, results, testcase=None, environment=None, label=None):
    """Runs one cocotb module; returns the number of tests and of failures
    that cocotb recorded. label names its log and results file."""
    from cocotb_tools.runner import get_results

    folder = Path(folder)
    results = Path(results)
    results.mkdir(parents=True, exist_ok=True)
    extra = {"GS_RESULTS": str(results), "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)}
    extra.update(environment or {})
    label = label or module.split(".")[-1]
    xml = results / f"{label}.xml"
    try:
        runner.test(test_module=module, hdl_toplevel="gs_ctrl", build_dir=folder, test_dir=folder,
                    testcase=testcase, extra_env=extra, results_xml=str(xml),
                    log_file=results / f"{label}.log")
    except SystemExit as error:
        if not xml.is_file():
            raise SimulationError(f"{module} ended with {error.code} and no results") from error
    try:
        return get_results(xml)
    except RuntimeError as error:
        raise SimulationError(str(error)) from error


def read_result(results, case):
    path = Path(results) / f"{case}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())
