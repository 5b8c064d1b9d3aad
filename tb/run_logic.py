# ============================================================================
# run_logic.py          Logic bench: cases around the plant, reset test
# ============================================================================

import argparse
import json
import os
import sys
import time
from pathlib import Path

from tb.sim import ROOT, SimulationError, build, read_result, run

CASES = ["cold_n8_integer", "cold_n12_quarter", "cold_n16_integer", "cold_n15_top",
         "cold_n12_integer_mode", "cold_near_integer", "offset_30ps", "loss_of_lock",
         "gain_drift_quarter", "gain_drift_near_integer", "band_preset_plus_2pct",
         "beyond_band_15", "gain_outside_trim", "register_writes", "rewrite_restart",
         "falling_edge_count", "top_gain_saturation", "bwcal_fractions"]
REVIEW_CASES = ["restart_writes", "spaced_losses", "close_losses", "jump_updates_top", "jump_updates_bottom",
                "scale_rewrite", "scale_loss_of_lock", "scale_enable_toggle", "scale_timeout"]
SLOPE_CASES  = ([f"bowed_cold_{seed}" for seed in (1, 2, 3)] +
                [f"bowed_step_{way}_{seed}" for way in ("up", "down") for seed in (1, 2, 3)] +
                ["numpy_agrees_down", "numpy_agrees_up"])
CALIBRATED = "calibrated_reset"
STATE_CASE = "cold_n12_quarter"

# The whole list runs on the typical fits, and the cold starts at both ends
# of the range, at F = 1/4 and near an integer run on the others. The cold
# starts at N = 15, F = 65535/65536 and in integer mode repeat a band and a
# calibration of these, and are left out there to keep the bench inside its
# time-out.
FULL_CORNER   = "tt"
START_CORNERS = ["ss_hot", "ff_cold"]
START_CASES   = ["cold_n8_integer", "cold_n12_quarter", "cold_n16_integer", "cold_near_integer"]


def listed_misses(path):
    """Case name, then its reason, one a line; '#' starts a comment."""
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SimulationError(f"{path}:{number}: a miss needs a case and a reason")
        misses[parts[0]] = parts[1]
    return misses


def count(cases, results, misses):
    """Failures among the cases: a case with no result or a failed one counts
    unless it is a listed miss."""
    failures = 0
    lines = []
    for case in cases:
        record = read_result(results, case)
        if record is None:
            verdict, detail = "MISSING", "the case left no result"
        elif record.get("passed") is True:
            verdict, detail = "pass", ""
        else:
            verdict, detail = "FAIL", "; ".join(record.get("misses") or ["no reason given"])
        if verdict != "pass" and case in misses:
            lines.append(f"listed miss {case}: {detail} (listed: {misses[case]})")
        elif verdict != "pass":
            failures += 1
            lines.append(f"{verdict} {case}: {detail}")
        else:
            note = " (listed as a miss, now passes)" if case in misses else ""
            lines.append(f"pass {case}{note}")
        if record is not None and record.get("data"):
            lines.append(f"    {json.dumps(record['data'])}")
    return failures, lines


def calibrated_parameters(state):
    return {"RESET_TRACKING": 1, "RESET_N": 12, "RESET_F": 16384, "RESET_FRAC_MODE": 1,
            "RESET_BAND": state["band"], "RESET_TRIM": state["trim"], "RESET_GAIN": state["gain"],
            "RESET_CPCODE": state["cpcode"], "RESET_BBTRIM": state["bbtrim"]}


def run_cases(names):
    """Only the named cases of the list at tt, for a planted fault's own test.

    Returns the number of failures, listed misses aside; a case that is
    not on the bench's list fails before anything runs.
    """
    unknown = [name for name in names if name not in CASES + REVIEW_CASES + SLOPE_CASES]
    if unknown:
        raise SimulationError(f"the bench has no case {unknown[0]}")
    folder = ROOT / "build" / "logic_cases"
    results = folder / "results"
    for old in results.glob("*.json"):
        old.unlink()
    environment = {"GS_PARAMS": os.environ.get("GS_PARAMS", str(ROOT / f"tests/cases/params_{FULL_CORNER}.json"))}
    runner = build(folder / "image")
    run(runner, folder / "image", "tb.logic_bench", results, testcase=names, environment=environment)
    failures, lines = count(names, results, listed_misses(ROOT / "tb" / "misses.txt"))
    print("\n".join(lines))
    print(f"failures = {failures}")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Logic bench around the model, or some of its cases.")
    parser.add_argument("--cases", nargs="+", metavar="CASE",
                        help="run only these cases at tt, and exit 1 on a failure")
    options = parser.parse_args()
    if options.cases:
        sys.exit(1 if run_cases(options.cases) else 0)
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    results = folder / "results"
    for old in results.glob("*.json"):
        old.unlink()
    misses = listed_misses(ROOT / "tb" / "misses.txt")
    corner_cases = [f"{case}_{corner}" for corner in START_CORNERS for case in START_CASES]
    cases = CASES + REVIEW_CASES + SLOPE_CASES + [CALIBRATED] + corner_cases
    unknown = set(misses) - set(cases)
    if unknown:
        raise SimulationError(f"tb/misses.txt lists cases the bench does not have: {sorted(unknown)}")
    full = os.environ.get("GS_PARAMS", str(ROOT / f"tests/cases/params_{FULL_CORNER}.json"))
    environment = {"GS_PARAMS": full}

    # reset test, then the whole list on the ordinary reset
    runner = build(folder / "image")
    run(runner, folder / "image", "tb.reset_test", results, environment=environment)
    reset = read_result(results, "reset_unknowns")
    if reset is None:
        raise SimulationError("the reset test left no result")
    run(runner, folder / "image", "tb.logic_bench", results, environment=environment)

    # the calibrated reset state comes from the cold start at N = 12, F = 0.25
    state_case = read_result(results, STATE_CASE)
    if state_case is not None and "state" in state_case["data"]:
        state = state_case["data"]["state"]
        calibrated = build(folder / "calibrated", calibrated_parameters(state))
        run(calibrated, folder / "calibrated", "tb.calibrated_test", results,
            environment=dict(environment, GS_STATE=json.dumps(state)))

    # cold starts on the other corners' fits
    for corner in START_CORNERS:
        corner_environment = {"GS_PARAMS": str(ROOT / f"tests/cases/params_{corner}.json"),
                              "GS_SUFFIX": f"_{corner}"}
        run(runner, folder / "image", "tb.logic_bench", results, testcase=START_CASES,
            environment=corner_environment, label=f"logic_bench_{corner}")

    failures, lines = count(cases, results, misses)
    print("\n".join(lines))
    print(f"bench wall time {time.time() - start:.0f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset['unknowns']}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, KeyError, ValueError) as error:
        sys.exit(f"logic: {error}")
