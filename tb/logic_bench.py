# ============================================================================
# logic_bench.py          Self-checking cases of gs_ctrl around the plant
# ============================================================================

import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.handle import Force, Release

from model import lms
from model.timedomain import Plant
from tb.logic_measure import MeasureError, gain_error, lock_time, residue_jumps, rises
from tb.loop_driver import PERIOD_PS, REF_HZ, LoopDriver, read

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Register map and limits
# ----------------------------------------------------------------------------

CTRL, N_REG, F_REG, HOLD = 0x00, 0x01, 0x02, 0x03
GAIN_SET, STATUS, F_ACTIVE = 0x06, 0x10, 0x16

LOCK_LIMIT_US   = 20.0
READY_LIMIT_US  = 300.0
GAIN_TOLERANCE  = 0.02
SLACK           = 0.003      # frequency allowance over the near-integer rule
OFFSET_STEP     = 5.5e-12    # one sampling-flop trim step
COLD_CYCLES     = 17_500
SCALE_STATE     = 9
SETTLE_STATE    = 10


def params():
    path = Path(os.environ.get("GS_PARAMS", ROOT / "tests/cases/params_nominal.json"))
    return json.loads(path.read_text())


def fraction_word(value):
    return int(round(value * 65536))


CREEP = 16 / 65536           # the near-integer calibration's offset from M -+ 1/8


def calibration_ratio(n, frac):
    """The pair at which step 6 runs, by the near-integer rule."""
    if frac < 4096:
        return (n - 1 + 0.875 if n > 8 else n + 0.125) + CREEP
    if frac > 61440:
        return n + 0.875 + CREEP
    return n + frac / 65536


class Outcome:
    """Collects the checks of one case and writes them for the runner."""

    def __init__(self, name):
        # a run on another corner's fits files its results under its own names
        self.name = name + os.environ.get("GS_SUFFIX", "")
        self.misses = []
        self.data = {}

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
        return condition

    def finish(self):
        folder = Path(os.environ.get("GS_RESULTS", "."))
        folder.mkdir(parents=True, exist_ok=True)
        record = {"case": self.name, "passed": not self.misses, "misses": self.misses, "data": self.data}
        (folder / f"{self.name}.json").write_text(json.dumps(record, indent=1))
        assert not self.misses, "; ".join(self.misses)


# ----------------------------------------------------------------------------
# Common steps
# ----------------------------------------------------------------------------

async def program(loop, n, frac, integer=False):
    errors = [await loop.write(F_REG, frac), await loop.write(N_REG, n),
              await loop.write(CTRL, 1 | (int(integer) << 1))]
    return errors


async def cold_start(dut, n, frac, cycles=COLD_CYCLES, integer=False, tree_ps=0, seed=1, noise=False,
                     **plant_options):
    plant = Plant(params(), seed=seed, noise=noise, **plant_options)
    loop = LoopDriver(dut, plant, tree_ps=tree_ps)
    await loop.start()
    errors = await program(loop, n, frac, integer)
    if any(errors):
        raise AssertionError(f"valid writes refused: {errors}")
    await loop.run(cycles)
    return loop


def times(loop):
    return np.array([sample.time_us for sample in loop.record.samples])


def column(loop, name):
    return np.array(loop.record.column(name))


def calibrated_state(loop):
    last = loop.record.samples[-1]
    return {"band": last.values["band"], "trim": last.values["trim"], "gain": last.gain,
            "cpcode": last.values["cpcode"], "bbtrim": last.values["bbtrim"],
            "vctrl": float(loop.plant.vctrl)}


def frequency_rule(outcome, loop, n, frac):
    """Between the lock flag and ready the output stays under the programmed
    frequency, except for the near-integer rule's M + 1/8 at N = 8."""
    locked = column(loop, "locked")
    ready = column(loop, "ready")
    f_vco = np.array([sample.f_vco for sample in loop.record.samples])
    programmed = REF_HZ * (n + frac / 65536)
    allowed = programmed * max(1.0, calibration_ratio(n, frac) / (n + frac / 65536)) * (1 + SLACK)
    first_lock = np.argmax(locked > 0) if locked.any() else len(locked)
    first_ready = np.argmax(ready > 0) if ready.any() else len(ready)
    worst = 0.0
    for start in range(first_lock, first_ready - 63, 64):
        worst = max(worst, float(np.mean(f_vco[start:start + 64])))
    outcome.data["worst_before_ready_mhz"] = worst / 1e6
    outcome.check(worst <= allowed,
                  f"output {worst / 1e6:.2f} MHz before ready, above {allowed / 1e6:.2f} MHz")


def state_entries(loop):
    """Cycle at which each sequencer state was entered, after reset release."""
    entries = []
    last = None
    for sample in loop.record.samples:
        if sample.state != last:
            entries.append((sample.state, sample.cycle))
            last = sample.state
    return entries


def cold_checks(outcome, loop, n, frac, integer=False):
    outcome.data["states"] = state_entries(loop)
    time_us = times(loop)
    ready = column(loop, "ready")
    locked = column(loop, "locked")
    try:
        lock_us = lock_time(time_us, locked, loop.released_us)
    except MeasureError as error:
        outcome.check(False, f"no lock: {error}")
        return
    outcome.data["lock_time_us"] = lock_us
    outcome.check(lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.2f} us")
    outcome.check(ready.any(), "ready never rose")
    if not ready.any():
        return
    first_ready = int(np.argmax(ready > 0))
    ready_us = time_us[first_ready] - loop.released_us
    outcome.data["ready_us"] = ready_us
    outcome.check(ready_us <= READY_LIMIT_US, f"ready after {ready_us:.1f} us")
    outcome.check(ready[first_ready:].all(), "ready fell after rising")
    outcome.check(not column(loop, "band_fail").any() and not column(loop, "cal_fail").any(),
                  "a failure flag rose")
    frequency_rule(outcome, loop, n, 0 if integer else frac)

    # locked output frequency over the last 256 cycles
    f_vco = np.array([sample.f_vco for sample in loop.record.samples[-256:]])
    programmed = REF_HZ * (n + (0 if integer else frac) / 65536)
    error = float(np.mean(f_vco)) / programmed - 1
    outcome.data["final_frequency_error"] = error
    outcome.check(abs(error) < 1e-3, f"final frequency {error * 100:.3f} % off")
    outcome.data["state"] = calibrated_state(loop)

    fractional = not integer and frac != 0
    residue = np.array([sample.residue for sample in loop.record.samples[-1000:]]) / 65536
    if fractional and np.ptp(residue) >= 0.25:
        relative = gain_tail(loop, 1000)
        outcome.data["gain_error"] = relative
        outcome.check(abs(relative) < GAIN_TOLERANCE, f"DTC gain {relative * 100:.2f} % off")
    elif fractional:
        # the residue moves too slowly to read the gain, so check the scaling
        scaled = scaling_error(loop, n, frac)
        outcome.data["scaling_error"] = scaled
        outcome.check(abs(scaled) < 2e-3, f"gain scaled {scaled * 100:.3f} % off the period ratio")


def scaling_error(loop, n, frac, start=0):
    """Gain entering the programmed mode against the calibrated gain times
    the ratio of VCO periods, for the first scaling after sample start."""
    samples = loop.record.samples[start:]
    scale = [sample for sample in samples if sample.state == SCALE_STATE]
    settle = [sample for sample in samples if sample.state == SETTLE_STATE]
    if not scale or not settle:
        raise MeasureError("no scaling step in the record")
    expected = scale[0].gain * calibration_ratio(n, frac) / (n + frac / 65536)
    return settle[0].gain / expected - 1


def gain_tail(loop, count):
    samples = loop.record.samples[-count:]
    residue = np.array([sample.residue / 65536 for sample in samples])
    error = np.array([sample.phase_error for sample in samples])
    period = 1 / float(np.mean([sample.f_vco for sample in samples]))
    return gain_error(residue, error, period)


async def cold_case(dut, name, n, frac, integer=False, **plant_options):
    outcome = Outcome(name)
    loop = await cold_start(dut, n, frac, integer=integer, **plant_options)
    cold_checks(outcome, loop, n, frac, integer)
    return outcome, loop


# ----------------------------------------------------------------------------
# Cold starts
# ----------------------------------------------------------------------------

@cocotb.test()
async def cold_n8_integer(dut):
    outcome, _ = await cold_case(dut, "cold_n8_integer", 8, 0)
    outcome.finish()


@cocotb.test()
async def cold_n12_quarter(dut):
    outcome, _ = await cold_case(dut, "cold_n12_quarter", 12, 16384)
    outcome.finish()


@cocotb.test()
async def cold_n16_integer(dut):
    outcome, _ = await cold_case(dut, "cold_n16_integer", 16, 0)
    outcome.finish()


@cocotb.test()
async def cold_n15_top(dut):
    outcome, _ = await cold_case(dut, "cold_n15_top", 15, 65535)
    outcome.finish()


@cocotb.test()
async def cold_n12_integer_mode(dut):
    # integer mode runs N alone, whatever F holds
    outcome, _ = await cold_case(dut, "cold_n12_integer_mode", 12, 16384, integer=True)
    outcome.finish()


@cocotb.test()
async def cold_near_integer(dut):
    outcome, _ = await cold_case(dut, "cold_near_integer", 12, fraction_word(0.01))
    outcome.finish()


# ----------------------------------------------------------------------------
# Offset, loss of lock, drift, band boundary
# ----------------------------------------------------------------------------

@cocotb.test()
async def offset_30ps(dut):
    extra = 30e-12
    outcome, loop = await cold_case(dut, "offset_30ps", 12, 16384, bbpd_extra_offset=extra)
    bbtrim = loop.record.samples[-1].values["bbtrim"]
    left = params()["bbpd"]["offset"][bbtrim] + extra
    outcome.data["offset_left_ps"] = left * 1e12
    outcome.check(abs(left) <= OFFSET_STEP, f"{left * 1e12:.1f} ps of offset left at trim {bbtrim}")
    outcome.finish()


def slow_fb_source(slow):
    """fb edges from a clock slow by the given fraction, starting 3 ns into the first cycle asked for."""
    period = 1 / ((1 - slow) * REF_HZ)
    state = {"next": None}

    def slow_fb(start_ps):
        start = start_ps * 1e-12
        if state["next"] is None:
            state["next"] = start + 3e-9
        edges = []
        while state["next"] < start + PERIOD_PS * 1e-12:
            edges.append(state["next"] - start)
            state["next"] += period
        return edges

    return slow_fb


@cocotb.test()
async def loss_of_lock(dut):
    outcome = Outcome("loss_of_lock")
    loop = await cold_start(dut, 12, 16384, cycles=15_000)
    ready = column(loop, "ready")
    if not outcome.check(ready.any() and ready[-1], "not ready before the frequency error"):
        outcome.finish()

    # fb from a clock 1 % slow, continuing from the last edge of the loop
    switch = len(loop.record.samples)
    loop.fb_source = slow_fb_source(0.01)
    await loop.run(600)
    locked = column(loop, "locked")[switch:]
    ready = column(loop, "ready")[switch:]
    fell = np.flatnonzero(locked == 0)
    if outcome.check(len(fell) > 0, "lock flag never fell at a 1 % error"):
        cycles = int(fell[0])
        outcome.data["cycles_to_loss"] = cycles
        # a slip every 100 cycles; two are needed, the window adds up to 64
        outcome.check(120 <= cycles <= 364, f"lock flag fell {cycles} cycles after the error")
        # the sequencer takes the loss one cycle after the flag
        outcome.check(not ready[cycles + 2:].any(), "ready stayed high after loss of lock")
        outcome.check(column(loop, "preset")[switch + cycles:].any(), "no restart after loss of lock")
    outcome.finish()


# ----------------------------------------------------------------------------
# Restart count behind lock_fail
# ----------------------------------------------------------------------------

HELD_CYCLES = 1 << 14        # held lock that clears the restart count
LOCK_WAIT   = 2_000
LOSS_WAIT   = 400
FAIL_STATE  = 12


class Watch:
    """Runs the loop one cycle at a time, keeping the cycles at which
    lock_fail was high and at which a planned loss of lock came."""

    def __init__(self, loop):
        self.loop = loop
        self.lock_fail = []
        self.losses = []

    async def run(self, cycles, until=None):
        lock_fail = self.loop.dut.seq.lock_fail
        for count in range(1, cycles + 1):
            await self.loop.run(1)
            if read(lock_fail):
                self.lock_fail.append(self.loop.cycle)
            if until is not None and until():
                return count
        return None

    async def lock(self):
        locked = self.loop.dut.locked
        return await self.run(LOCK_WAIT, lambda: read(locked) == 1)

    async def lose_lock(self, slow=0.03):
        """fb from a clock slow by the given fraction until the lock flag falls,
        then the plant's fb again."""
        self.loop.fb_source = slow_fb_source(slow)
        locked = self.loop.dut.locked
        taken = await self.run(LOSS_WAIT, lambda: read(locked) == 0)
        self.loop.fb_source = None
        if taken is not None:
            self.losses.append(self.loop.cycle)
        return taken


async def restart_start(dut, n=12, frac=16384):
    plant = Plant(params(), seed=1, noise=False)
    loop = LoopDriver(dut, plant)
    loop.keep = False
    await loop.start()
    errors = await program(loop, n, frac)
    if any(errors):
        raise AssertionError(f"valid writes refused: {errors}")
    return loop, Watch(loop)


async def losses(outcome, watch, count, held):
    """count losses of lock, each after the lock has been held for held cycles
    (the first right after the first lock)."""
    for index in range(count):
        if not outcome.check(await watch.lock() is not None, f"no lock before loss {index + 1}"):
            return False
        if index > 0:
            await watch.run(held)
        if not outcome.check(await watch.lose_lock() is not None, f"loss {index + 1} did not come"):
            return False
    return True


@cocotb.test()
async def restart_writes(dut):
    outcome = Outcome("restart_writes")
    loop, watch = await restart_start(dut)
    outcome.check(await watch.lock() is not None, "no first lock")

    # four quick writes of N restart the sequence and are no failures
    for _ in range(4):
        await loop.write(N_REG, 12)
        await watch.run(16)
    outcome.check(await watch.lock() is not None, "no lock after four quick writes of N")
    outcome.check(not watch.lock_fail, "lock_fail rose after four writes of N")

    # a write clears three losses of lock, so a fourth sets nothing
    if await losses(outcome, watch, 3, 0):
        outcome.check(await watch.lock() is not None, "no lock after three losses")
        await loop.write(N_REG, 12)
        outcome.check(await watch.lock() is not None, "no lock after the write")
        outcome.check(await watch.lose_lock() is not None, "loss after the write did not come")
        outcome.check(await watch.lock() is not None, "no lock after the loss after the write")
    outcome.data["losses"] = len(watch.losses)
    outcome.check(not watch.lock_fail, f"lock_fail rose at cycle {watch.lock_fail[:1]}")
    outcome.finish()


@cocotb.test()
async def spaced_losses(dut):
    outcome = Outcome("spaced_losses")
    _, watch = await restart_start(dut)
    held = HELD_CYCLES + 512
    if await losses(outcome, watch, 4, held):
        outcome.check(await watch.lock() is not None, "no lock after the fourth loss")
    outcome.data.update(losses=len(watch.losses), held_cycles=held)
    outcome.check(len(watch.losses) == 4, f"{len(watch.losses)} losses of lock, 4 planned")
    outcome.check(not watch.lock_fail, f"lock_fail rose at cycle {watch.lock_fail[:1]}")
    outcome.finish()


@cocotb.test()
async def close_losses(dut):
    outcome = Outcome("close_losses")
    _, watch = await restart_start(dut)
    held = HELD_CYCLES // 2
    complete = await losses(outcome, watch, 4, held)
    fourth = watch.losses[-1] if watch.losses else None
    await watch.run(300)
    outcome.data.update(losses=len(watch.losses), held_cycles=held)
    outcome.check(len(watch.losses) == 4, f"{len(watch.losses)} losses of lock, 4 planned")
    if complete and outcome.check(bool(watch.lock_fail), "lock_fail never rose after four close losses"):
        outcome.check(watch.lock_fail[0] > fourth, "lock_fail rose before the fourth loss")
        outcome.check(int(dut.seq.state.value) == FAIL_STATE, "the sequencer left the failed state")
        outcome.check(int(dut.locked.value) == 0 and watch.lock_fail[-1] == watch.loop.cycle,
                      "the loop locked again or lock_fail fell")
    outcome.finish()


# ----------------------------------------------------------------------------
# LMS updates per residue period near an integer
# ----------------------------------------------------------------------------

RESIDUE_PERIOD = 65536
TRACK_STATE    = 11
JUMP_READS     = 4            # the jump's cycle and the three after it


async def until_tracking(dut, loop, outcome):
    """Runs until the sequencer tracks, and ends the case if ready has not risen by then."""
    for _ in range(COLD_CYCLES):
        await loop.run(1)
        if read(loop.state_handle) == TRACK_STATE:
            break
    if not outcome.check(int(dut.ready.value) == 1, f"not ready {COLD_CYCLES} cycles after the start"):
        outcome.finish()


async def jump_case(dut, name, n, frac):
    """Counts the cycles at which the LMS reads the sign over one whole
    residue period in tracking, against the residue jumps of more than one
    half and the three cycles after each, and checks that the gain holds
    while the jump's reads are learned."""
    outcome = Outcome(name)
    plant = Plant(params(), seed=1, noise=False)
    loop = LoopDriver(dut, plant)
    await loop.start()
    await program(loop, n, frac)
    await until_tracking(dut, loop, outcome)
    outcome.data["ready_us"] = loop.cycle * PERIOD_PS * 1e-6 - loop.released_us

    # one read a cycle, just before the rising edge that takes the read
    loop.keep = False
    residue, reads, carries, ready = [], [], [], []
    gain_start = int(dut.dtc_gain.value)
    handles = (dut.lms.residue, dut.lms.jump_read, dut.ratio, dut.ready)
    for _ in range(RESIDUE_PERIOD + 2):
        await loop.run(1)
        values = [read(handle) for handle in handles]
        residue.append(values[0])
        reads.append(values[1])
        carries.append(values[2] == n + 1)
        ready.append(values[3])
    residue = np.array(residue)
    reads = np.array(reads[1:], dtype=bool)
    jumps = residue_jumps(residue)
    expected = jumps.copy()
    for shift in range(1, JUMP_READS):
        expected[shift:] |= jumps[:-shift]
    window = reads[:RESIDUE_PERIOD]
    gain_end = int(dut.dtc_gain.value)
    outcome.data.update(reads_per_period=int(window.sum()), jumps_per_period=int(jumps[:RESIDUE_PERIOD].sum()),
                        carries_per_period=int(np.sum(carries[1:RESIDUE_PERIOD + 1])),
                        gain_codes=[gain_start / 256, gain_end / 256])
    outcome.check(all(ready), "ready fell while tracking")
    outcome.check(int(window.sum()) == JUMP_READS,
                  f"{int(window.sum())} LMS reads in one residue period, {JUMP_READS} allowed")
    outcome.check(np.array_equal(reads, expected),
                  f"reads away from the residue jumps at cycles {np.flatnonzero(reads != expected)[:4].tolist()}")
    outcome.check(gain_end == gain_start, f"the gain moved from {gain_start} to {gain_end} while learning")
    outcome.finish()


@cocotb.test()
async def jump_updates_top(dut):
    await jump_case(dut, "jump_updates_top", 12, 65535)


@cocotb.test()
async def jump_updates_bottom(dut):
    await jump_case(dut, "jump_updates_bottom", 12, 1)


async def drift_case(dut, name, frac):
    outcome = Outcome(name)
    loop = await cold_start(dut, 12, frac, cycles=15_000)
    ready = column(loop, "ready")
    if not outcome.check(ready.any() and ready[-1], "not ready before the drift"):
        outcome.finish()
    before = gain_tail(loop, 1000)
    loop.plant.set(dtc_gain_scale=1.055)
    switch = len(loop.record.samples)
    await loop.run(12_500)
    after = gain_tail(loop, 1000)
    outcome.data.update(gain_error_before=before, gain_error_after=after)
    outcome.check(abs(after) < GAIN_TOLERANCE, f"DTC gain {after * 100:.2f} % off 250 us after the drift")
    outcome.check(column(loop, "ready")[switch:].all(), "ready fell during the drift")
    outcome.finish()


@cocotb.test()
async def gain_drift_quarter(dut):
    await drift_case(dut, "gain_drift_quarter", 16384)


@cocotb.test()
async def gain_drift_near_integer(dut):
    await drift_case(dut, "gain_drift_near_integer", fraction_word(0.01))


@cocotb.test()
async def band_preset_plus_2pct(dut):
    band = 8
    target = params()["ring"]["f_preset"][band] * 1.02
    ratio = target / REF_HZ
    n, frac = int(ratio), fraction_word(ratio - int(ratio))
    outcome, loop = await cold_case(dut, "band_preset_plus_2pct", n, frac)
    outcome.data["band"] = loop.record.samples[-1].values["band"]
    outcome.check(outcome.data["band"] in (band, band + 1), f"band {outcome.data['band']} chosen")
    outcome.finish()


# ----------------------------------------------------------------------------
# Calibrations that can't succeed
# ----------------------------------------------------------------------------

def failure_checks(outcome, loop, flag):
    values = column(loop, flag)
    if not outcome.check(values.any(), f"{flag} never rose"):
        return
    first = int(np.argmax(values > 0))
    outcome.data["flag_us"] = float(times(loop)[first] - loop.released_us)
    outcome.check(values[first:].all(), f"{flag} fell again")
    outcome.check(not column(loop, "ready").any(), "ready rose")
    # no restart: the band and the preset hold from the flag on
    outcome.check(len(set(column(loop, "band")[first:])) == 1, "band search ran again after the flag")
    outcome.check(column(loop, "preset")[first + 1:].all() or not column(loop, "preset")[first + 1:].any(),
                  "preset toggled after the flag")


@cocotb.test()
async def beyond_band_15(dut):
    outcome = Outcome("beyond_band_15")
    loop = await cold_start(dut, 16, 0, cycles=15_000, ring_scale=0.25)
    failure_checks(outcome, loop, "band_fail")
    outcome.finish()


@cocotb.test()
async def gain_outside_trim(dut):
    outcome = Outcome("gain_outside_trim")
    loop = await cold_start(dut, 12, 16384, cycles=20_000, dtc_gain_scale=3.0)
    failure_checks(outcome, loop, "cal_fail")
    outcome.finish()


# ----------------------------------------------------------------------------
# Register writes
# ----------------------------------------------------------------------------

@cocotb.test()
async def register_writes(dut):
    outcome = Outcome("register_writes")
    plant = Plant(params(), seed=1, noise=False)
    loop = LoopDriver(dut, plant)
    await loop.start()

    async def expect(address, data, refused, label):
        before = [await loop.read(a) for a in (CTRL, N_REG, F_REG, F_ACTIVE)]
        error = await loop.write(address, data)
        after = [await loop.read(a) for a in (CTRL, N_REG, F_REG, F_ACTIVE)]
        outcome.check(error == int(refused), f"{label}: pslverr {error}")
        if refused:
            outcome.check(before == after, f"{label}: registers changed {before} -> {after}")
        return after

    await expect(N_REG, 12, False, "N = 12")
    await expect(N_REG, 7, True, "N = 7")
    await expect(N_REG, 17, True, "N = 17")
    await expect(N_REG, 31, True, "N = 31")
    await expect(CTRL, 0b100, True, "reserved mode 2")
    await expect(CTRL, 0b111, True, "reserved mode 3")
    await expect(STATUS, 1, True, "read-only status")
    await expect(0x1F, 1, True, "unmapped address")

    # F first, N second: N = 16 is refused while the shadow holds F != 0
    await expect(F_REG, 100, False, "F = 100 into the shadow")
    await expect(N_REG, 16, True, "N = 16 after F = 100")
    await expect(F_REG, 0, False, "F = 0")
    after = await expect(N_REG, 16, False, "N = 16 after F = 0")
    outcome.check(after[1] == 16 and after[3] == 0, f"N = 16 not taken with F = 0: {after}")

    # N = 16 first, F second: the shadow changes, the running pair does not
    after = await expect(F_REG, 5, False, "F = 5 while N = 16")
    outcome.check(after[1] == 16 and after[3] == 0, f"F reached the running pair at N = 16: {after}")
    await expect(N_REG, 16, True, "N = 16 again with F = 5 in the shadow")
    after = await expect(N_REG, 15, False, "N = 15 commits F = 5")
    outcome.check(after[1] == 15 and after[3] == 5, f"pair not committed: {after}")
    outcome.finish()


@cocotb.test()
async def rewrite_restart(dut):
    outcome = Outcome("rewrite_restart")
    loop = await cold_start(dut, 12, 16384, cycles=14_000)
    ready = column(loop, "ready")
    if not outcome.check(ready.any() and ready[-1], "not ready before the writes"):
        outcome.finish()

    # F alone goes to the shadow and leaves the running pair and ready alone
    mark = len(loop.record.samples)
    await loop.write(F_REG, 32768)
    await loop.run(200)
    outcome.check(column(loop, "ready")[mark:].all(), "ready fell on an F write alone")

    # the N write commits the pair, drops ready at once and restarts
    mark = len(loop.record.samples)
    await loop.write(N_REG, 12)
    await loop.run(12_000)
    ready = column(loop, "ready")[mark:]
    outcome.data["ready_again_us"] = float(np.argmax(ready[4:] > 0) + 4) * 0.02 if ready[4:].any() else None
    outcome.check(not ready[:4].all(), "ready did not fall on the N write")
    outcome.check(column(loop, "preset")[mark:].any(), "no restart after the N write")
    outcome.check(bool(ready[-1]), "ready did not rise again")
    f_vco = np.array([sample.f_vco for sample in loop.record.samples[-256:]])
    error = float(np.mean(f_vco)) / (REF_HZ * 12.5) - 1
    outcome.data["final_frequency_error"] = error
    outcome.check(abs(error) < 1e-3, f"new frequency {error * 100:.3f} % off")
    outcome.finish()


# ----------------------------------------------------------------------------
# Restarts during the near-integer scaling
# ----------------------------------------------------------------------------
# At N = 12, F = 1/65536 step 7 scales the gain with a 37-cycle divide. A
# write of N, a loss of lock or an enable toggle ten cycles into it restarts
# the sequence, which must reach ready again.

DIVIDE_N       = 12
DIVIDE_F       = 1
INTO_DIVIDE    = 10
RETURN_CYCLES  = COLD_CYCLES
READY_HELD     = 500
BIAS_STATE     = 1


async def divide_start(dut, outcome):
    """Cold start up to INTO_DIVIDE cycles into the first divide."""
    plant = Plant(params(), seed=1, noise=False)
    loop = LoopDriver(dut, plant)
    await loop.start()
    await program(loop, DIVIDE_N, DIVIDE_F)
    dividing = dut.lms.dividing
    for _ in range(COLD_CYCLES):
        await loop.run(1)
        if read(dividing):
            break
    if not outcome.check(read(dividing) == 1, f"no divide within {COLD_CYCLES} cycles"):
        return None
    await loop.run(INTO_DIVIDE - 1)
    outcome.data["divide_bits_left"] = read(dut.lms.divide_bit)
    outcome.check(read(dividing) == 1 and read(loop.state_handle) == SCALE_STATE,
                  "the divide ended before the restart")
    return loop


async def ready_again(outcome, loop, mark):
    """Runs until ready rises after sample mark, holds it, and checks the
    flags, the scaling after the restart and the frequency."""
    dut = loop.dut
    for _ in range(RETURN_CYCLES):
        await loop.run(1)
        if read(dut.ready):
            break
    if not outcome.check(read(dut.ready) == 1, f"ready did not rise within {RETURN_CYCLES} cycles"):
        outcome.data.update(stuck_state=read(loop.state_handle), scaling=read(dut.seq.scaling),
                            scale_done=read(dut.lms.scale_done))
        return
    outcome.data["ready_again_us"] = (loop.cycle - loop.record.samples[mark].cycle) * PERIOD_PS * 1e-6
    held = len(loop.record.samples)
    await loop.run(READY_HELD)
    outcome.check(column(loop, "ready")[held:].all(), "ready fell after rising again")
    outcome.check(not column(loop, "band_fail")[mark:].any() and not column(loop, "cal_fail")[mark:].any()
                  and read(dut.seq.lock_fail) == 0, "a failure flag rose")
    left = next(index for index in range(mark, len(loop.record.samples))
                if loop.record.samples[index].state != SCALE_STATE)
    try:
        scaled = scaling_error(loop, DIVIDE_N, DIVIDE_F, start=left)
        outcome.data["scaling_error"] = scaled
        outcome.check(abs(scaled) < 2e-3, f"gain scaled {scaled * 100:.3f} % off the period ratio")
    except MeasureError as error:
        outcome.check(False, f"after the restart: {error}")
    f_vco = np.array([sample.f_vco for sample in loop.record.samples[-256:]])
    error = float(np.mean(f_vco)) / (REF_HZ * (DIVIDE_N + DIVIDE_F / 65536)) - 1
    outcome.data["final_frequency_error"] = error
    outcome.check(abs(error) < 1e-3, f"final frequency {error * 100:.3f} % off")


@cocotb.test()
async def scale_rewrite(dut):
    outcome = Outcome("scale_rewrite")
    loop = await divide_start(dut, outcome)
    if loop is not None:
        mark = len(loop.record.samples)
        outcome.check(await loop.write(N_REG, DIVIDE_N) == 0, "write of N refused")
        await ready_again(outcome, loop, mark)
    outcome.finish()


@cocotb.test()
async def scale_loss_of_lock(dut):
    outcome = Outcome("scale_loss_of_lock")
    loop = await divide_start(dut, outcome)
    if loop is not None:
        # In this run the lock detector's windows end one cycle before the
        # divide and 26 cycles after it, so no loss that the fb count finds
        # can come ten cycles into it. The bench sets the detector to the
        # state it takes at such a loss instead, lost high for one cycle and
        # the lock flag low.
        mark = len(loop.record.samples)
        outcome.data["window_count"] = read(dut.lock_det.window_count)
        dut.lock_det.lost.value = 1
        dut.lock_det.locked.value = 0
        await loop.run(1)
        outcome.data["state_after_loss"] = read(loop.state_handle)
        outcome.check(read(loop.state_handle) == BIAS_STATE, "no restart after the loss of lock")
        await ready_again(outcome, loop, mark)
    outcome.finish()


@cocotb.test()
async def scale_enable_toggle(dut):
    outcome = Outcome("scale_enable_toggle")
    loop = await divide_start(dut, outcome)
    if loop is not None:
        mark = len(loop.record.samples)
        outcome.check(await loop.write(CTRL, 0) == 0, "write of enable low refused")
        outcome.check(await loop.write(CTRL, 1) == 0, "write of enable high refused")
        outcome.check(not column(loop, "en")[mark:].all(), "en did not fall")
        await ready_again(outcome, loop, mark)
    outcome.finish()


# ----------------------------------------------------------------------------
# Scaling that never ends
# ----------------------------------------------------------------------------
# The bench holds the divider's done flag low, so every scaling times out.
# Each time-out restarts the sequence as a failure, and the fourth before a
# long hold of lock raises lock_fail.

SCALE_TIMEOUT  = 64
TIMEOUTS       = 4
TIMEOUT_CYCLES = (TIMEOUTS + 1) * COLD_CYCLES
STUCK_CYCLES   = 1_000


@cocotb.test()
async def scale_timeout(dut):
    outcome = Outcome("scale_timeout")
    plant = Plant(params(), seed=1, noise=False)
    loop = LoopDriver(dut, plant)
    loop.keep = False
    await loop.start()
    done = dut.lms.scale_done
    done.value = Force(0)
    try:
        await program(loop, DIVIDE_N, DIVIDE_F)
        handles = {name: getattr(dut, name) for name in ("ready", "band_fail", "cal_fail")}
        lock_fail = dut.seq.lock_fail
        raised = {name: False for name in handles}
        lengths, length = [], 0
        for _ in range(TIMEOUT_CYCLES):
            await loop.run(1)
            for name, handle in handles.items():
                raised[name] = raised[name] or read(handle) == 1
            if read(loop.state_handle) == SCALE_STATE:
                length += 1
            elif length:
                lengths.append(length)
                length = 0
            if read(lock_fail) or length > STUCK_CYCLES:
                break
    finally:
        done.value = Release()

    outcome.data.update(scale_cycles=lengths, cycles=loop.cycle)
    if read(lock_fail):
        outcome.data["lock_fail_us"] = loop.cycle * PERIOD_PS * 1e-6 - loop.released_us
    outcome.check(length <= STUCK_CYCLES, f"held in SCALE for {length} cycles")
    outcome.check(read(lock_fail) == 1, f"lock_fail low after {loop.cycle} cycles")
    outcome.check(len(lengths) == TIMEOUTS, f"{len(lengths)} time-outs before lock_fail, {TIMEOUTS} planned")
    outcome.check(all(SCALE_TIMEOUT <= cycles <= SCALE_TIMEOUT + 2 for cycles in lengths),
                  f"SCALE lasted {lengths} cycles, {SCALE_TIMEOUT} to {SCALE_TIMEOUT + 2} allowed")
    outcome.check(int(dut.seq.state.value) == FAIL_STATE, "the sequencer is not in the failed state")
    outcome.check(not any(raised.values()), f"other flags rose: {[name for name, up in raised.items() if up]}")
    outcome.finish()


# ----------------------------------------------------------------------------
# Falling-edge fb count with the DTC straddling the clock tree
# ----------------------------------------------------------------------------

@cocotb.test()
async def falling_edge_count(dut):
    outcome = Outcome("falling_edge_count")
    # trim 3, which N = 11 starts at, may lie between fitted trims
    tree_ps = int(round(Plant(params(), seed=1, noise=False).dtc_delay(128, 3) * 1e12))
    outcome.data["tree_ps"] = tree_ps
    n, frac = 11, 65 * 512
    loop = await cold_start(dut, n, frac, cycles=6_000, tree_ps=tree_ps)
    time_us = times(loop)
    locked = column(loop, "locked")
    try:
        lock_us = lock_time(time_us, locked, loop.released_us)
        outcome.data["lock_time_us"] = lock_us
        outcome.check(lock_us <= LOCK_LIMIT_US, f"lock after {lock_us:.2f} us")
        first = int(np.argmax(locked > 0))
        outcome.check(rises(locked[first:]) == 0 and locked[first:].all(), "lock flag fell after lock")
    except MeasureError as error:
        outcome.check(False, f"no lock: {error}")
    outcome.finish()


# ----------------------------------------------------------------------------
# Top gain with r = 0
# ----------------------------------------------------------------------------

@cocotb.test()
async def top_gain_saturation(dut):
    outcome = Outcome("top_gain_saturation")
    plant = Plant(params(), seed=1, noise=False)
    loop = LoopDriver(dut, plant)
    await loop.start()
    await loop.write(GAIN_SET, 0xFFFF)
    await loop.write(HOLD, 0b00100)
    await program(loop, 12, 16384)
    await loop.run(600)
    zero = [sample for sample in loop.record.samples
            if sample.residue == 0 and sample.values["en"] and not sample.values["bypass"]]
    outcome.data["zero_residues"] = len(zero)
    outcome.check(len(zero) >= 50, f"only {len(zero)} cycles with r = 0")
    wrapped = [sample.values["code"] for sample in zero if sample.values["code"] != 255]
    outcome.check(not wrapped, f"codes at r = 0 other than 255: {sorted(set(wrapped))}")
    outcome.finish()


# ----------------------------------------------------------------------------
# Loop-gain calibration against the fraction
# ----------------------------------------------------------------------------
# Step 7 at F = 0, 1/4 and 1/2 of N = 12 must find the same loop gain, Icp x
# Kvco / N at the calibrated state. A step whose sign followed the residue
# would leave the search at an arbitrary code, a factor of up to 4.9 apart.

BWCAL_FRACTIONS = (0, 16384, 32768)
BWCAL_SPREAD    = 0.10
BWCAL_CYCLES    = 12_500


def calibrated_loop_gain(loop, n, frac):
    state = calibrated_state(loop)
    kvco = loop.plant.ring_frequency(int(state["band"]), state["vctrl"])[1]
    return loop.plant.pump_current(int(state["cpcode"])) * kvco / (n + frac / 65536), state


@cocotb.test()
async def bwcal_fractions(dut):
    outcome = Outcome("bwcal_fractions")
    gains = []
    for frac in BWCAL_FRACTIONS:
        loop = await cold_start(dut, 12, frac, cycles=BWCAL_CYCLES)
        ready = column(loop, "ready")
        if not outcome.check(ready.any() and ready[-1], f"not ready at F = {frac}/65536"):
            continue
        gain, state = calibrated_loop_gain(loop, 12, frac)
        gains.append(gain)
        outcome.data[f"f{frac}"] = {"cpcode": int(state["cpcode"]), "band": int(state["band"]),
                                    "vctrl": state["vctrl"], "loop_gain_a_hz_v": gain,
                                    "ready_us": float(np.argmax(ready > 0)) * 0.02}
    if len(gains) == len(BWCAL_FRACTIONS):
        spread = max(gains) / min(gains) - 1
        outcome.data["spread"] = spread
        outcome.check(spread <= BWCAL_SPREAD, f"calibrated loop gains {spread * 100:.1f} % apart")
    outcome.finish()


# ----------------------------------------------------------------------------
# Gain against the least-squares slope on a bowed DTC
# ----------------------------------------------------------------------------
# The bowed fits put the chord over codes 0 to g about 0.9 % above the
# least-squares slope over the same codes. Every case runs the fitted jitter.

BOWED          = ROOT / "tests/cases/params_bowed.json"
SLOPE_LIMIT    = 0.5          # % of the least-squares slope
SLOPE_STEP     = 0.015
STEP_FRAC      = 128          # a wrap every 512 cycles
RETURN_WRAPS   = 150
HOLD_WRAPS     = 50
LEARN_WRAPS    = 140          # 128 jumps learn, with room for the first
AGREE_WRAPS    = 200


def slope_error(plant, state, n, frac, gain):
    table = [plant.dtc_delay(code, int(state["trim"])) for code in range(256)]
    return lms.gain_error_pct(table, n, frac, int(gain))


async def bowed_start(dut, seed, n, frac, cycles=COLD_CYCLES):
    plant = Plant(json.loads(BOWED.read_text()), seed=seed, noise=True)
    loop = LoopDriver(dut, plant)
    await loop.start()
    errors = await program(loop, n, frac)
    if any(errors):
        raise AssertionError(f"valid writes refused: {errors}")
    await loop.run(cycles)
    return loop


async def bowed_cold(dut, seed):
    outcome = Outcome(f"bowed_cold_{seed}")
    n, frac = 12, 1
    loop = await bowed_start(dut, seed, n, frac)
    state = calibrated_state(loop)
    outcome.check(bool(column(loop, "ready")[-1]), "not ready at the end of the cold start")
    error = slope_error(loop.plant, state, n, frac, state["gain"])
    outcome.data.update(seed=seed, gain_codes=state["gain"] / 256, slope_error_pct=error)
    outcome.check(abs(error) <= SLOPE_LIMIT, f"gain {error:+.3f} % off the least-squares slope")
    outcome.finish()


async def wraps_of(loop, count, frac):
    """Gain after each of count residue wraps."""
    period = int(round(65536 / min(frac, 65536 - frac)))
    gains = []
    for _ in range(count):
        await loop.run(period)
        gains.append(read(loop.gain_handle))
    return gains


async def bowed_step(dut, seed, scale, name):
    outcome = Outcome(name)
    n, frac = 12, STEP_FRAC
    loop = await bowed_start(dut, seed, n, frac)
    loop.keep = False
    state = calibrated_state(loop)
    if not outcome.check(bool(column(loop, "ready")[-1]), "not ready at the end of the cold start"):
        outcome.finish()
    await wraps_of(loop, LEARN_WRAPS, frac)
    outcome.check(read(loop.dut.lms.learned) == 1, f"the jump's reads not learned after {LEARN_WRAPS} wraps")

    # fixed table, then the step
    held = [slope_error(loop.plant, state, n, frac, gain) for gain in await wraps_of(loop, HOLD_WRAPS, frac)]
    loop.plant.set(dtc_gain_scale=scale)
    after = [slope_error(loop.plant, state, n, frac, gain)
             for gain in await wraps_of(loop, RETURN_WRAPS + HOLD_WRAPS, frac)]
    inside = [abs(error) <= SLOPE_LIMIT for error in after]
    back = next((index + 1 for index in range(len(after)) if all(inside[index:])), None)
    outcome.data.update(seed=seed, held_pct=[min(held), max(held)], first_after_pct=after[0],
                        last_pct=after[-1], back_after_wraps=back)
    outcome.check(max(abs(error) for error in held) <= SLOPE_LIMIT,
                  f"held {min(held):+.3f} to {max(held):+.3f} % of the slope on the fixed table")
    outcome.check(back is not None and back <= RETURN_WRAPS,
                  f"not back within {SLOPE_LIMIT} % of the new slope for good in {RETURN_WRAPS} wraps "
                  f"(last {after[-1]:+.3f} %)")
    outcome.finish()


async def numpy_agreement(dut, name, frac):
    """The NumPy form of the tracking rule, fed the RTL's own sign and
    residue each cycle, against the RTL's gain register at every cycle."""
    outcome = Outcome(name)
    n = 12
    loop = await bowed_start(dut, 1, n, frac, cycles=0)
    await until_tracking(dut, loop, outcome)
    loop.keep = False
    model = lms.Tracking(read(dut.lms.gain_fine), read(dut.lms.mean), read(dut.lms.residue_last))
    model.jump_sum = dut.lms.jump_sum.value.to_signed()
    model.jump_reads = read(dut.lms.jump_reads)
    model.after = read(dut.lms.jump_after)
    model.down = read(dut.lms.jump_down)
    handles = (dut.lms.sign, dut.lms.residue, dut.lms.gain_fine)
    start_gain = model.gain_fine
    differences, cycles = [], 0
    while model.jumps < AGREE_WRAPS:
        sign, residue, gain_fine = (read(handle) for handle in handles)
        if gain_fine != model.gain_fine:
            differences.append([cycles, gain_fine, model.gain_fine])
        model.cycle(sign, residue)
        cycles += 1
        await loop.run(1)
    outcome.data.update(wraps=model.jumps, cycles=cycles, learned=model.learned, first_differences=differences[:3],
                        gain_codes=[start_gain / 2 ** 24, model.gain_fine / 2 ** 24])
    outcome.check(model.learned, "the NumPy form never finished learning")
    outcome.check(model.gain_fine != start_gain, "the gain never moved after learning")
    outcome.check(not differences, f"{len(differences)} cycles where the RTL's gain differs from the NumPy form's")
    outcome.finish()


@cocotb.test()
async def bowed_cold_1(dut):
    await bowed_cold(dut, 1)


@cocotb.test()
async def bowed_cold_2(dut):
    await bowed_cold(dut, 2)


@cocotb.test()
async def bowed_cold_3(dut):
    await bowed_cold(dut, 3)


@cocotb.test()
async def bowed_step_up_1(dut):
    await bowed_step(dut, 1, 1 + SLOPE_STEP, "bowed_step_up_1")


@cocotb.test()
async def bowed_step_up_2(dut):
    await bowed_step(dut, 2, 1 + SLOPE_STEP, "bowed_step_up_2")


@cocotb.test()
async def bowed_step_up_3(dut):
    await bowed_step(dut, 3, 1 + SLOPE_STEP, "bowed_step_up_3")


@cocotb.test()
async def bowed_step_down_1(dut):
    await bowed_step(dut, 1, 1 - SLOPE_STEP, "bowed_step_down_1")


@cocotb.test()
async def bowed_step_down_2(dut):
    await bowed_step(dut, 2, 1 - SLOPE_STEP, "bowed_step_down_2")


@cocotb.test()
async def bowed_step_down_3(dut):
    await bowed_step(dut, 3, 1 - SLOPE_STEP, "bowed_step_down_3")


@cocotb.test()
async def numpy_agrees_down(dut):
    await numpy_agreement(dut, "numpy_agrees_down", 1024)


@cocotb.test()
async def numpy_agrees_up(dut):
    await numpy_agreement(dut, "numpy_agrees_up", 64512)

