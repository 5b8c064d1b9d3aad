# ============================================================================
# test_measure.py          Known-answer tests of the bench measurements
# ============================================================================

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError


def square(time, period, delay=0.0, high=1.8, edge=20e-12):
    """A clock with finite edges, rising at delay + k x period."""
    phase = ((time - delay) % period) / period
    ramp = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return high * (ramp - fall)


TIME = np.arange(0, 200e-9, 2e-12)


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def test_frequency_of_known_clock():
    wave = square(TIME, 1.6e-9)
    assert measure.frequency(TIME, wave, 0.9) == pytest.approx(625e6, rel=1e-4)


def test_rising_and_falling_edges_differ_by_half_period():
    wave = square(TIME, 2e-9, delay=0.3e-9)
    rising = measure.crossings(TIME, wave, 0.9, rising=True)
    falling = measure.crossings(TIME, wave, 0.9, rising=False)
    assert rising[0] == pytest.approx(0.31e-9, abs=2e-12)
    assert falling[0] == pytest.approx(1.31e-9, abs=2e-12)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency(TIME, np.zeros_like(TIME), 0.9)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_garbled_trace_fails(value):
    wave = square(TIME, 1e-9)
    wave[100] = value
    with pytest.raises(MeasureError):
        measure.crossings(TIME, wave, 0.9)


def test_time_must_increase():
    with pytest.raises(MeasureError):
        measure.crossings(TIME[::-1], square(TIME, 1e-9), 0.9)


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------

def band_rows(step=1.10, tuning=1.20, bands=16, start=250e6):
    rows = []
    for band in range(bands):
        bottom = start * step ** band
        rows += [(band, 0.4, bottom), (band, 0.85, bottom * (1 + tuning) / 2), (band, 1.3, bottom * tuning)]
    return rows


def test_band_overlap_known_answer():
    low, high, overlaps = measure.band_figures(band_rows())
    assert low == pytest.approx(250e6)
    assert high == pytest.approx(250e6 * 1.10 ** 15 * 1.20)
    assert len(overlaps) == 15
    assert overlaps == pytest.approx([100 * (1.20 / 1.10 - 1)] * 15)


def test_band_figures_pick_worst_in_either_order():
    rows = band_rows()
    # a falling tuning curve: the lowest point of a band is at the top of vctrl
    flipped = [(band, 1.7 - vctrl, hertz) for band, vctrl, hertz in rows]
    for order in (rows, rows[::-1], flipped, flipped[::-1]):
        low, high, overlaps = measure.band_figures(order)
        assert low == pytest.approx(250e6)
        assert min(overlaps) == pytest.approx(100 * (1.20 / 1.10 - 1))


def test_band_figures_see_one_narrow_pair():
    rows = [(band, vctrl, hertz * (1.05 if band == 7 else 1.0)) for band, vctrl, hertz in band_rows()]
    overlaps = measure.band_figures(rows)[2]
    assert overlaps[6] == pytest.approx(100 * (1.20 / 1.10 / 1.05 - 1))
    assert overlaps[7] == pytest.approx(100 * (1.20 * 1.05 / 1.10 - 1))
    assert min(overlaps) == overlaps[6]


def test_dead_band_fails():
    rows = band_rows()
    rows[10] = (rows[10][0], rows[10][1], 0.0)
    with pytest.raises(MeasureError):
        measure.band_figures(rows)


def test_missing_band_fails():
    with pytest.raises(MeasureError):
        measure.band_figures([row for row in band_rows() if row[0] != 5])


def test_band_file(tmp_path):
    path = tmp_path / "ring_bands.txt"
    path.write_text("\n".join(f"{b} {v} {f}" for b, v, f in band_rows()) + "\n")
    assert len(measure.read_band_rows(path)) == 48
    path.write_text("0 0.4 2.5e8\n0 0.85 garbled\n")
    with pytest.raises(MeasureError):
        measure.read_band_rows(path)
    with pytest.raises(MeasureError):
        measure.read_band_rows(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Phases
# ----------------------------------------------------------------------------

PERIOD = 1.25e-9


def phases(lags_deg):
    return [square(TIME, PERIOD, delay=0.5e-9 + lag / 360 * PERIOD) for lag in lags_deg]


def test_even_phases():
    worst, ordered, period = measure.phase_spacing(TIME, phases([45 * k for k in range(8)]), 0.9)
    assert worst < 0.5
    assert ordered
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_one_phase_late():
    lags = [45 * k for k in range(8)]
    lags[3] += 10
    worst, ordered, _ = measure.phase_spacing(TIME, phases(lags), 0.9)
    assert worst == pytest.approx(10, abs=0.5)
    assert ordered


def test_swapped_phases_break_order():
    lags = [45 * k for k in range(8)]
    lags[1], lags[5] = lags[5], lags[1]
    worst, ordered, _ = measure.phase_spacing(TIME, phases(lags), 0.9)
    assert worst == pytest.approx(180, abs=1)
    assert not ordered


def test_dead_phase_fails():
    waves = phases([45 * k for k in range(8)])
    waves[4] = np.zeros_like(TIME)
    with pytest.raises(MeasureError):
        measure.phase_spacing(TIME, waves, 0.9)


def test_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    data = np.column_stack([TIME[:10], np.ones(10), TIME[:10], np.zeros(10)])
    np.savetxt(path, data)
    time, waves = measure.read_columns(path, 2)
    assert waves[0][0] == 1 and waves[1][0] == 0
    with pytest.raises(MeasureError):
        measure.read_columns(path, 3)
    path.write_text("1 2 3\nx y z\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 1)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

SETTLE_TIME = np.arange(0, 2e-6, 1e-9)


def rising(tau, start=0.0, final=10e-6):
    """First-order rise from zero at start, 1 % band reached tau x ln 100 later."""
    return np.where(SETTLE_TIME < start, 0.0, final * (1 - np.exp(-(SETTLE_TIME - start) / tau)))


def test_settle_of_first_order_rise():
    tau = 100e-9
    wave = rising(tau, start=50e-9)
    assert measure.settle_time(SETTLE_TIME, [wave], [10e-6], 50e-9) == pytest.approx(tau * np.log(100), abs=2e-9)


def test_settle_from_above_counts_the_overshoot():
    tau = 80e-9
    wave = 10e-6 * (1 + 0.5 * np.exp(-SETTLE_TIME / tau))
    assert measure.settle_time(SETTLE_TIME, [wave], [10e-6], 0.0) == pytest.approx(tau * np.log(50), abs=2e-9)


def test_settle_is_counted_from_start():
    wave = rising(100e-9, start=300e-9)
    early = measure.settle_time(SETTLE_TIME, [wave], [10e-6], 0.0)
    late = measure.settle_time(SETTLE_TIME, [wave], [10e-6], 300e-9)
    assert early - late == pytest.approx(300e-9, abs=1e-12)


def test_settle_takes_the_slowest_wave_in_either_order():
    fast, slow = rising(50e-9), rising(150e-9)
    expected = 150e-9 * np.log(100)
    finals = [10e-6, 10e-6]
    assert measure.settle_time(SETTLE_TIME, [fast, slow], finals, 0.0) == pytest.approx(expected, abs=2e-9)
    assert measure.settle_time(SETTLE_TIME, [slow, fast], finals, 0.0) == pytest.approx(expected, abs=2e-9)


def test_settle_band_is_relative_to_each_final():
    small = rising(100e-9, final=1e-6)
    large = rising(100e-9, final=20e-6)
    result = measure.settle_time(SETTLE_TIME, [small, large], [1e-6, 20e-6], 0.0)
    assert result == pytest.approx(100e-9 * np.log(100), abs=2e-9)


def test_unsettled_wave_fails():
    with pytest.raises(MeasureError):
        measure.settle_time(SETTLE_TIME, [rising(1e-6)], [10e-6], 0.0)


def test_wave_already_settled_at_start_fails():
    with pytest.raises(MeasureError):
        measure.settle_time(SETTLE_TIME, [np.full(SETTLE_TIME.size, 10e-6)], [10e-6], 0.0)


def test_settle_needs_one_final_per_wave():
    with pytest.raises(MeasureError):
        measure.settle_time(SETTLE_TIME, [rising(1e-7), rising(1e-7)], [10e-6], 0.0)


def test_settle_rejects_garbled_input():
    wave = rising(100e-9)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        measure.settle_time(SETTLE_TIME, [wave], [10e-6], 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(SETTLE_TIME, [rising(100e-9)[:-1]], [10e-6], 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(SETTLE_TIME, [rising(100e-9)], [0.0], 0.0)
