# ============================================================================
# harness_test.py          Cold starts for the model bench
# ============================================================================

import json
import os
import pickle
from pathlib import Path

import cocotb
import numpy as np

from tb.logic_bench import calibrated_state, cold_start, column, times
from tb.logic_measure import MeasureError, lock_time, settle_time
from tb.loop_driver import read

CYCLES = 17_500


@cocotb.test()
async def cold_starts(dut):
    folder = Path(os.environ["GS_RESULTS"])
    for index, case in enumerate(json.loads(os.environ["GS_CASES"])):
        loop = await cold_start(dut, case["n"], case["frac"], cycles=CYCLES, seed=case["seed"], noise=case["noise"])
        time_us = times(loop)
        record = {"n": case["n"], "frac": case["frac"], "cycles": CYCLES}
        run_us = float(time_us[-1] - loop.released_us)

        # a case that does not lock or settle reports the run length
        try:
            record["lock_time_us"] = lock_time(time_us, column(loop, "locked"), loop.released_us)
            record["lock_reached"] = 1
        except MeasureError as error:
            record["lock_time_us"] = run_us
            record["lock_reached"] = 0
            record["lock_note"] = str(error)
        locked_at = loop.released_us + record["lock_time_us"]
        record["locked_at_us"] = locked_at
        gain = np.array([sample.gain for sample in loop.record.samples], dtype=float)
        try:
            if not record["lock_reached"]:
                raise MeasureError("settle_time: no lock to start from")
            record["lms_settle_us"] = settle_time(time_us, gain, locked_at)
            record["lms_settled"] = 1
        except MeasureError as error:
            record["lms_settle_us"] = float(time_us[-1] - locked_at)
            record["lms_settled"] = 0
            record["lms_note"] = str(error)
        record["ready"] = int(column(loop, "ready")[-1])
        record["band_fail"] = int(column(loop, "band_fail")[-1])
        record["cal_fail"] = int(column(loop, "cal_fail")[-1])
        record.update(calibrated_state(loop))
        record["gain_fine"] = read(dut.lms.gain_fine)
        record["lms_mean"] = read(dut.lms.mean)
        (folder / f"plant_{index}.pickle").write_bytes(pickle.dumps(loop.plant))
        (folder / f"harness_{index}.json").write_text(json.dumps(record, indent=1))

        # per-cycle trace for diagnosis, under the run's results folder
        samples = loop.record.samples
        np.savez_compressed(folder / f"trace_{index}.npz", time_us=time_us, gain=gain,
                            residue=np.array([sample.residue for sample in samples]),
                            state=np.array([sample.state for sample in samples]),
                            locked=column(loop, "locked"), trim=column(loop, "trim"),
                            phase_error=np.array([sample.phase_error for sample in samples]))
