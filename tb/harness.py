# ============================================================================
# harness.py          Cold start of gs_ctrl around the fitted plant
# ============================================================================

import json
import re
from pathlib import Path

from tb.sim import ROOT, SimulationError, build, run


def reset_target():
    """gs_regs' reset TARGET, the loop-gain target of every cold start."""
    text = (ROOT / "rtl" / "gs_regs.sv").read_text()
    match = re.search(r"parameter\s+logic\s*\[7:0\]\s*RESET_TARGET\s*=\s*8'd(\d+)", text)
    if not match:
        raise SimulationError("rtl/gs_regs.sv has no RESET_TARGET parameter")
    return int(match[1])


def cold_start(params_path, n=None, frac=None, work="build/harness", cases=None, noise=False, seed=1):
    """Runs gs_ctrl from reset around the plant built from params_path.

    Each case runs 17,500 reference cycles (350 us) and gives lock_time_us,
    from reset release to the lock flag, and lms_settle_us, from the lock flag
    until the DTC gain stays within 2 % of its final value, the mean over the
    last 50 us of the run. It also gives the calibrated state (band, vctrl,
    trim, gain with 8 fraction bits, cpcode, bbtrim) and the flags at the end.
    With cases, a list of {"n", "frac"}, one simulation runs them all and a
    list of results comes back in the same order; otherwise one result.

    The cold start runs gs_regs' reset TARGET, so a case that names another
    target fails rather than run the reset one in its place. With noise the
    plant draws the fitted jitter from seed, the same seed for every case.
    Each case also leaves its plant at the end of the run, for the tracking
    that follows it."""
    single = cases is None
    if single:
        cases = [{"n": n, "frac": frac}]
    for case in cases:
        if "target" in case and case["target"] != reset_target():
            raise SimulationError(f"the cold start runs TARGET {reset_target()} from reset, not {case['target']}")
    cases = [{"n": int(case["n"]), "frac": int(case["frac"]), "noise": bool(noise), "seed": int(seed)}
             for case in cases]
    work = Path(work)
    results = work / "results"
    for old in results.glob("harness_*.json"):
        old.unlink()

    runner = build(work / "image")
    environment = {"GS_PARAMS": str(Path(params_path).resolve()), "GS_CASES": json.dumps(cases)}
    _, failed = run(runner, work / "image", "tb.harness_test", results, environment=environment)
    if failed:
        raise SimulationError(f"the cold-start run failed, see {results}")

    found = []
    for index in range(len(cases)):
        path = results / f"harness_{index}.json"
        if not path.is_file():
            raise SimulationError(f"case {cases[index]} left no result")
        record = json.loads(path.read_text())
        if "error" in record:
            raise SimulationError(f"case {cases[index]}: {record['error']}")
        found.append(record)
    return found[0] if single else found
