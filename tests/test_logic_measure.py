# ============================================================================
# test_logic_measure.py          Known-answer tests of the logic bench readings
# ============================================================================

import numpy as np
import pytest

from tb.logic_measure import MeasureError, gain_error, lock_time, residue_jumps, rises, settle_time


def cycles(count, start=0.0):
    return start + 0.02 * np.arange(count)


# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------

def test_lock_time_known_answer():
    time_us = cycles(2000)
    locked = (time_us >= 14.7).astype(int)
    assert lock_time(time_us, locked, 0.1) == pytest.approx(14.6, abs=0.021)


def test_lock_time_ignores_a_flag_before_the_start():
    time_us = cycles(2000)
    locked = ((time_us < 1.0) | (time_us >= 12.0)).astype(int)
    assert lock_time(time_us, locked, 2.0) == pytest.approx(10.0, abs=0.021)


def test_lock_time_never_locked_fails():
    time_us = cycles(100)
    with pytest.raises(MeasureError):
        lock_time(time_us, np.zeros(100), 0.0)


@pytest.mark.parametrize("locked", [np.full(100, 2), np.full(99, 1), np.full(100, np.nan)])
def test_lock_time_garbled_flag_fails(locked):
    with pytest.raises(MeasureError):
        lock_time(cycles(100), locked, 0.0)


def test_lock_time_times_out_of_order_fail():
    time_us = cycles(100)[::-1]
    with pytest.raises(MeasureError):
        lock_time(time_us, np.ones(100), 0.0)


def test_rises_counts_both_directions():
    assert rises([0, 1, 1, 0, 1, 0]) == 2
    assert rises([1, 0, 0, 1, 1, 1]) == 1


# ----------------------------------------------------------------------------
# LMS settling
# ----------------------------------------------------------------------------

def gain_trace(time_us, start, final, settle):
    """Gain from start to final, linear until settle us, then flat."""
    fraction = np.clip(time_us / settle, 0, 1)
    return start + (final - start) * fraction


@pytest.mark.parametrize("start", [180.0, 240.0])
def test_settle_from_below_and_above(start):
    time_us = cycles(16000)
    gain = gain_trace(time_us, start, 210.0, 60.0)
    # within 2 % of 210 once |gain - 210| <= 4.2
    expected = 60.0 * (1 - 4.2 / abs(210.0 - start))
    assert settle_time(time_us, gain, 0.0) == pytest.approx(expected, abs=0.05)


def test_settle_counts_from_the_start_given():
    time_us = cycles(16000)
    gain = gain_trace(time_us, 180.0, 210.0, 60.0)
    assert settle_time(time_us, gain, 10.0) == pytest.approx(60.0 * 0.86 - 10.0, abs=0.05)


def test_settle_takes_the_last_excursion():
    time_us = cycles(16000)
    gain = np.full_like(time_us, 210.0)
    gain[(time_us > 100) & (time_us < 101)] = 230.0
    assert settle_time(time_us, gain, 0.0) == pytest.approx(101.0, abs=0.03)


def test_settle_needs_250_us():
    time_us = cycles(10000)
    with pytest.raises(MeasureError):
        settle_time(time_us, np.full_like(time_us, 210.0), 0.0)


def test_settle_never_inside_fails():
    time_us = cycles(16000)
    gain = np.where(np.arange(16000) % 2, 150.0, 270.0)
    gain[-1] = 300.0
    with pytest.raises(MeasureError):
        settle_time(time_us, gain, 0.0)


def test_settle_garbled_input_fails():
    time_us = cycles(16000)
    with pytest.raises(MeasureError):
        settle_time(time_us, np.full(15999, 210.0), 0.0)


# ----------------------------------------------------------------------------
# Gain error from the residue
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("relative", [0.05, -0.05, 0.01])
def test_gain_error_known_answer(relative):
    period = 1.6e-9
    residue = (np.arange(400) * 0.25) % 1
    error = 3e-12 + (-relative) * period * residue
    assert gain_error(residue, error, period) == pytest.approx(abs(relative), rel=1e-6)


def test_gain_error_needs_a_sweeping_residue():
    residue = np.full(400, 0.3)
    with pytest.raises(MeasureError):
        gain_error(residue, np.zeros(400), 1.6e-9)


def test_gain_error_garbled_input_fails():
    with pytest.raises(MeasureError):
        gain_error(np.linspace(0, 1, 100), np.zeros(99), 1.6e-9)
    with pytest.raises(MeasureError):
        gain_error(np.linspace(0, 1, 100), np.zeros(100), 0.0)


# ----------------------------------------------------------------------------
# Residue jumps
# ----------------------------------------------------------------------------

def accumulate(frac, count, start=0):
    return (start + frac * np.arange(count)) % 65536


def test_jumps_once_a_period_just_below_an_integer():
    jumps = residue_jumps(accumulate(65535, 2 * 65536 + 1, start=5))
    assert jumps.sum() == 2
    assert np.flatnonzero(jumps).tolist() == [5, 5 + 65536]


def test_jumps_once_a_period_just_above_an_integer():
    jumps = residue_jumps(accumulate(1, 65536 + 1, start=65530))
    assert np.flatnonzero(jumps).tolist() == [5]


def test_no_jump_within_half():
    assert not residue_jumps(np.array([0, 32768, 0, 32768])).any()
    assert residue_jumps(np.array([0, 32769, 0])).tolist() == [True, True]


def test_jumps_reject_garbled_residue():
    with pytest.raises(MeasureError):
        residue_jumps(np.array([0, 65536]))
    with pytest.raises(MeasureError):
        residue_jumps(np.array([0.5, 1.0]))
    with pytest.raises(MeasureError):
        residue_jumps(np.array([3]))
    with pytest.raises(MeasureError):
        residue_jumps(np.array([-1, 4]))


def test_settle_time_against_a_given_final_gain():
    time_us = cycles(15000)
    gain = np.where(time_us < 40.0, 1000.0, 1100.0)
    assert settle_time(time_us, gain, 0.0) == pytest.approx(40.0, abs=0.021)
    assert settle_time(time_us, gain, 0.0, final=1090.0) == pytest.approx(40.0, abs=0.021)
    with pytest.raises(MeasureError, match="never stays"):
        settle_time(time_us, gain, 0.0, final=1000.0)
    with pytest.raises(MeasureError, match="finite"):
        settle_time(time_us, gain, 0.0, final=float("nan"))
