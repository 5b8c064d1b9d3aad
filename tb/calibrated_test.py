# ============================================================================
# calibrated_test.py          Entry through the calibrated reset state
# ============================================================================

import json
import os

import cocotb
import numpy as np

from model.timedomain import Plant
from tb.logic_bench import Outcome, column, params
from tb.loop_driver import LoopDriver

TRACK_STATE   = 11
CYCLES        = 3_000
INITIAL_ERROR = 1e-9
SETTLED       = 10e-12


@cocotb.test()
async def calibrated_reset(dut):
    outcome = Outcome("calibrated_reset")
    state = json.loads(os.environ["GS_STATE"])
    # the plant starts as the transistor run does: bias settled, vctrl at the
    # calibrated value, and fb 1 ns after the refd of the reset code
    plant = Plant(params(), seed=1, noise=False, vctrl_start=state["vctrl"])
    plant.band = state["band"]
    plant.en, plant.en_time = 1, -1.0
    frequency = plant.ring_frequency(state["band"], state["vctrl"])[0]
    first_fb = plant.dtc_delay(0, state["trim"]) + INITIAL_ERROR
    plant.to_edge = (first_fb - plant.divider_delay) * frequency
    loop = LoopDriver(dut, plant)

    # reset held for one cycle only, as in the transistor deck
    await loop.start(reset_cycles=1)
    states = []
    for _ in range(CYCLES):
        await loop.run(1)
        states.append(int(dut.seq.state.value))
    outcome.data["cycles"] = CYCLES
    for flag in ("ready", "locked", "en"):
        outcome.check(column(loop, flag)[2:].all(), f"{flag} fell")
    outcome.check(not column(loop, "preset").any(), "preset rose")
    outcome.check(all(code == TRACK_STATE for code in states), "the sequencer left tracking")
    outcome.check(not column(loop, "bypass").any(), "DTC bypassed in fractional mode")
    # the loop settles where the pump's charge per pulse pair is zero
    errors = np.array([sample.phase_error for sample in loop.record.samples[-200:]])
    zero = plant.pump_zero(plant.vctrl)
    outcome.data["final_phase_error_ps"] = float(np.mean(errors)) * 1e12
    outcome.data["pump_zero_ps"] = zero * 1e12
    outcome.check(abs(np.mean(errors) - zero) < SETTLED, "phase error not settled at the pump's zero")
    codes = np.unique(column(loop, "code")[-64:])
    outcome.check(len(codes) > 1, "the DTC code does not follow the residue")
    outcome.finish()
