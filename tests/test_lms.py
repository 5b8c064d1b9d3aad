# ============================================================================
# test_lms.py          Known-answer tests of the tracking rule's NumPy form
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from model import lms
from model.accumulator import ONE
from model.timedomain import Controls, Plant

NOMINAL = json.loads((Path(__file__).parent / "cases" / "params_nominal.json").read_text())

PERIOD = 1 / ((12 + 1 / 65536) * 50e6)


def straight(slope=7.7e-12, start=0.5e-9):
    return start + slope * np.arange(256)


# ----------------------------------------------------------------------------
# Least-squares slope
# ----------------------------------------------------------------------------

def test_straight_table_gives_its_own_slope():
    assert lms.least_squares_gain(straight(), 12, 1, 216 * 256) == pytest.approx(PERIOD / 7.7e-12, rel=1e-9)


@pytest.mark.parametrize("factor", [1.01, 0.99])
def test_gain_error_sign_and_size(factor):
    gain = int(round(PERIOD / 7.7e-12 * factor * 256))
    assert lms.gain_error_pct(straight(), 12, 1, gain) == pytest.approx(100 * (factor - 1), abs=0.01)


def test_slope_is_fitted_over_the_codes_in_use_only():
    # a kink above the codes in use moves the chord of the table, not the slope
    table = straight()
    table[230:] += np.arange(26) * 3e-12
    gain = int(round(PERIOD / 7.7e-12 * 256))
    assert lms.codes_in_use(12, 1, gain)[230:].sum() == 0
    assert lms.least_squares_gain(table, 12, 1, gain) == pytest.approx(PERIOD / 7.7e-12, rel=1e-6)


def test_quarter_uses_four_codes_and_their_slope():
    table = straight() + 20e-12 * (np.arange(256) > 100)
    gain = 216 * 256
    used = np.flatnonzero(lms.codes_in_use(12, 16384, gain))
    assert 4 <= used.size <= 8
    codes = np.arange(256)
    weight = lms.codes_in_use(12, 16384, gain)
    slope = np.polyfit(codes[used], table[used], 1, w=np.sqrt(weight[used]))[0]
    assert lms.least_squares_gain(table, 12, 16384, gain) == pytest.approx(1 / (12.25 * 50e6) / slope, rel=1e-9)


@pytest.mark.parametrize("table", [np.ones(255), np.full(256, np.nan), -straight()])
def test_garbled_table_fails(table):
    with pytest.raises(ValueError):
        lms.least_squares_gain(table, 12, 1, 216 * 256)


# ----------------------------------------------------------------------------
# Tracking rule
# ----------------------------------------------------------------------------

def jumps_down(count, period=64):
    """A residue that climbs and wraps every period cycles, as at F = 1/period."""
    return (np.arange(count * period) * (ONE // period)) % ONE


def feed(model, residues, sign_at_read, sign_elsewhere=0):
    """One sign a cycle: sign_at_read in the four reads after each jump."""
    gains = []
    after = 0
    last = model.residue_last
    for residue in residues:
        jumped = abs(int(residue) - int(last)) > ONE // 2
        after = 4 if jumped else max(after - 1, 0)
        sign = sign_at_read if after else sign_elsewhere
        gains.append(model.cycle(sign, int(residue)))
        last = residue
    return np.array(gains)


def learned_model():
    model = lms.Tracking(216 << 24, 0x8000)
    # balanced reads while learning: half the jumps read one, half zero
    for index in range(lms.LEARN_JUMPS + 1):
        feed(model, jumps_down(1), index % 2)
    assert model.learned
    return model


def test_gain_holds_while_learning():
    model = lms.Tracking(216 << 24, 0x8000)
    gains = feed(model, jumps_down(lms.LEARN_JUMPS), 1)
    assert np.all(gains == 216 << 8)
    assert not model.learned


@pytest.mark.parametrize("sign, direction", [(1, -1), (0, 1)])
def test_reads_at_a_downward_jump_move_the_gain(sign, direction):
    # gs_lms's sense: a sign of one after a downward jump lowers the gain
    model = learned_model()
    start = model.gain_fine
    feed(model, jumps_down(20), sign)
    assert np.sign(model.gain_fine - start) == direction
    # twenty jumps of four one-sided reads move about 20 x 4 x 1/32 code
    assert abs(model.gain_fine - start) / 2 ** 24 == pytest.approx(2.5, rel=0.5)


def test_upward_jump_reverses_the_direction():
    model = learned_model()
    start = model.gain_fine
    feed(model, jumps_down(20)[::-1].copy(), 1)
    assert model.gain_fine > start


def test_no_jump_no_move():
    model = learned_model()
    start = model.gain_fine
    still = model.residue_last
    for _ in range(500):
        model.cycle(1, still)
    assert model.gain_fine == start


def test_learned_average_is_removed():
    # reads that always read one are learned as the mean and then move nothing
    model = lms.Tracking(216 << 24, 0x8000)
    feed(model, jumps_down(lms.LEARN_JUMPS + 1), 1, 1)
    start = model.gain_fine
    feed(model, jumps_down(20), 1, 1)
    assert abs(model.gain_fine - start) < 2 ** 18


def test_garbled_inputs_fail():
    model = lms.Tracking(216 << 24, 0x8000)
    with pytest.raises(ValueError):
        model.cycle(1, ONE)
    with pytest.raises(ValueError):
        model.run([1, 0], [3])


# ----------------------------------------------------------------------------
# Dither
# ----------------------------------------------------------------------------

def test_dither_spans_sixteen_trims_about_the_base():
    dither = lms.Dither(8)
    trims = [dither.trim() for _ in range(511)]
    assert min(trims) == 0 and max(trims) == 15
    assert np.mean(trims) == pytest.approx(7.5, abs=0.1)
    low = lms.Dither(2)
    assert min(low.trim() for _ in range(511)) == 0


def test_balance_servo_steps_towards_half():
    dither = lms.Dither(8)
    for _ in range(lms.OFFSET_WINDOW):
        dither.balance(1)
    assert dither.base == 7
    for _ in range(2 * lms.OFFSET_WINDOW):
        dither.balance(0)
    assert dither.base == 9


def test_wrap_period_and_near_integer():
    assert lms.wrap_period(1024) == 64
    assert lms.wrap_period(65535) == ONE
    assert lms.near_integer(4095) and lms.near_integer(61441) and not lms.near_integer(4097)
    with pytest.raises(ValueError):
        lms.wrap_period(0)


# ----------------------------------------------------------------------------
# Window copies
# ----------------------------------------------------------------------------

def test_window_copy_shares_the_tables_and_runs_alone():
    plant = Plant(NOMINAL, noise=True)
    controls = Controls(en=1, code=40, trim=4, band=8, ratio=12)
    for _ in range(50):
        plant.cycle(controls)
    window = lms._copy(plant)
    assert window.params is plant.params and window.ring is plant.ring and window.dtc_table is plant.dtc_table
    assert window.queue is not plant.queue and window.rng is not plant.rng

    # the copy runs exactly as a full copy would, and leaves the original as it was
    held = (plant.index, plant.v1, plant.v2, plant.to_edge, list(plant.queue))
    full = lms.copy.deepcopy(plant)
    for _ in range(50):
        assert window.cycle(controls) == full.cycle(controls)
    assert (plant.index, plant.v1, plant.v2, plant.to_edge, list(plant.queue)) == held
    assert window.v2 == full.v2 and window.index == full.index == held[0] + 50


def test_window_takes_the_jump_and_the_three_reads_after():
    plant = Plant(NOMINAL)
    state = {"trim": 4, "cpcode": 24, "band": 8}
    model = lms.Tracking(216 << 24, 0x8000)
    gains = []
    lms._stretch(plant, state, 12, 1, model, lms.Dither(8), -lms.BEFORE, lms.BEFORE + lms.AFTER, lms.BEFORE - 2,
                 gains, 1)
    assert model.jumps == 1 and model.jump_reads == 4 and len(gains) == 1
