# ============================================================================
# harness_test.py          Cold starts for the model bench
# ============================================================================

import json
import os
from pathlib import Path

import cocotb
import numpy as np

from tb.logic_bench import calibrated_state, cold_start, column, times
from tb.logic_measure import MeasureError, lock_time, settle_time

CYCLES = 15_000


@cocotb.test()
async def cold_starts(dut):
    folder = Path(os.environ["GS_RESULTS"])
    for index, case in enumerate(json.loads(os.environ["GS_CASES"])):
        loop = await cold_start(dut, case["n"], case["frac"], cycles=CYCLES)
        time_us = times(loop)
        record = {"n": case["n"], "frac": case["frac"], "cycles": CYCLES}
        try:
            record["lock_time_us"] = lock_time(time_us, column(loop, "locked"), loop.released_us)
            locked_at = loop.released_us + record["lock_time_us"]
            gain = np.array([sample.gain for sample in loop.record.samples], dtype=float)
            record["lms_settle_us"] = settle_time(time_us, gain, locked_at)
        except MeasureError as error:
            record["error"] = str(error)
        record["ready"] = int(column(loop, "ready")[-1])
        record["band_fail"] = int(column(loop, "band_fail")[-1])
        record["cal_fail"] = int(column(loop, "cal_fail")[-1])
        record.update(calibrated_state(loop))
        (folder / f"harness_{index}.json").write_text(json.dumps(record, indent=1))
