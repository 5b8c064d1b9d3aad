# ============================================================================
# test_fitmeasure.py          Known-answer tests of the block-fit measurements
# ============================================================================

import numpy as np
import pytest

from benches.measure import MeasureError, crossings
from benches import fitmeasure as fm
from benches.fits import (FitError, TABLE_CODES, admittance_fit, calibration_frequency, complex_table,
                          least_squares_gain, pulse_charge, trim_walk, trims_needed)

TIME = np.arange(0, 40e-9, 1e-12)


def square(time, period, delay=0.0, high=1.8, edge=20e-12):
    phase = ((time - delay) % period) / period
    ramp = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return high * (ramp - fall)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_edge_after_finds_the_next_rising_and_falling_edge():
    wave = square(TIME, 4e-9, delay=1e-9)
    assert fm.edge_after(TIME, wave, 0.9, 2e-9) == pytest.approx(5e-9 + 10e-12, abs=1e-13)
    assert fm.edge_after(TIME, wave, 0.9, 2e-9, rising=False) == pytest.approx(3e-9 + 10e-12, abs=1e-13)


def test_edge_delay_has_the_sign_of_the_lag():
    trigger = square(TIME, 20e-9, delay=1e-9)
    target = square(TIME, 20e-9, delay=3.5e-9)
    assert fm.edge_delay(TIME, trigger, target, 0.9) == pytest.approx(2.5e-9, abs=1e-13)
    assert fm.edge_delay(TIME, target, trigger, 0.9) == pytest.approx(17.5e-9, abs=1e-13)


def test_edge_after_fails_without_an_edge():
    with pytest.raises(MeasureError):
        fm.edge_after(TIME, np.zeros_like(TIME), 0.9, 0.0)
    with pytest.raises(MeasureError):
        fm.edge_after(TIME, np.full(TIME.size, np.nan), 0.9, 0.0)


def test_smooth_crossings_beat_straight_lines_on_a_coarse_grid():
    time = np.arange(0, 20e-9, 33e-12)
    wave = np.sin(2 * np.pi * 600e6 * (time - 0.123e-9))
    exact = 0.123e-9 + (np.arange(12) + np.arcsin(0.6) / (2 * np.pi)) / 600e6
    exact = exact[exact < time[-1] - 0.1e-9]
    smooth = fm.smooth_crossings(time, wave, 0.6)
    straight = crossings(time, wave, 0.6)
    assert np.max(np.abs(smooth[:exact.size] - exact)) < 0.02e-12
    assert np.max(np.abs(straight[:exact.size] - exact)) > 0.1e-12


def test_smooth_crossings_keep_the_level():
    time = np.arange(0, 10e-9, 10e-12)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 400e6 * time)
    assert fm.smooth_crossings(time, wave, 1.35)[0] == pytest.approx(np.arcsin(0.5) / (2 * np.pi * 400e6), abs=1e-14)


def test_window_periods_count_the_settled_periods():
    edges = [1.0, 2.0, 3.1, 4.3, 5.6]
    assert fm.window_periods(edges, 0.0, 5.0, 1.5) == (2.0, 4.3, 2)
    with pytest.raises(MeasureError):
        fm.window_periods(edges, 0.0, 3.0, 2.5)


def test_window_period_takes_the_last_settled_period():
    edges = [1.0, 2.0, 3.1, 4.3, 5.6]
    assert fm.window_period(edges, 0.0, 5.0, 1.5) == (3.1, 4.3)
    with pytest.raises(MeasureError):
        fm.window_period(edges, 0.0, 3.0, 2.5)


def test_settled_period_checks_the_last_two_periods():
    assert fm.settled_period([0.0, 1.0, 2.0, 3.0]) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        fm.settled_period([0.0, 1.0, 2.0, 3.1])
    with pytest.raises(MeasureError):
        fm.settled_period([0.0, 1.0])


# ----------------------------------------------------------------------------
# Lines, zeros and settling
# ----------------------------------------------------------------------------

def test_line_fit_returns_slope_intercept_and_residual():
    x = np.arange(10.0)
    y = 3.0 * x - 2.0
    y[4] += 0.5
    slope, intercept, residual = fm.line_fit(x, y)
    assert slope == pytest.approx(3.0, abs=0.02)
    assert intercept == pytest.approx(-2.0 + 0.05, abs=0.1)
    assert residual == pytest.approx(0.45, abs=0.05)


def test_line_fit_rejects_garbled_input():
    with pytest.raises(MeasureError):
        fm.line_fit([1.0, 1.0], [2.0, 3.0])
    with pytest.raises(MeasureError):
        fm.line_fit([1.0, 2.0, 3.0], [1.0, np.nan, 3.0])
    with pytest.raises(MeasureError):
        fm.line_fit([1.0, 2.0], [1.0])


def test_zero_crossing_in_either_order_and_sign():
    x = np.array([0.4, 0.6, 0.8, 1.0, 1.2])
    assert fm.zero_crossing(x, 0.9 - x) == pytest.approx(0.9)
    assert fm.zero_crossing(x[::-1], (x - 0.9)[::-1]) == pytest.approx(0.9)


def test_zero_crossing_needs_exactly_one_change():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        fm.zero_crossing(x, np.cos(8 * x))
    with pytest.raises(MeasureError):
        fm.zero_crossing(x, x + 1)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    value = 0.9 * (1 - np.exp(-time / 1e-6))
    assert fm.settle_time(time, value, 0.9, 0.01) == pytest.approx(np.log(100) * 1e-6, rel=1e-3)
    assert fm.settle_time(time, value, 0.9, 0.01, start=1e-6) == pytest.approx((np.log(100) - 1) * 1e-6, rel=1e-3)


def test_settle_time_fails_when_not_settled():
    time = np.linspace(0, 2e-6, 1001)
    with pytest.raises(MeasureError):
        fm.settle_time(time, 1 - np.exp(-time / 1e-6), 1.0, 0.01)


# ----------------------------------------------------------------------------
# DTC linearity
# ----------------------------------------------------------------------------

def test_inl_of_a_bowed_line():
    codes = np.arange(0, 256, 8.0)
    codes[-1] = 255
    delays = 1e-9 + codes * 10e-12 + 20e-12 * (codes / 255) * (1 - codes / 255)
    lsb, inl, dnl = fm.inl_dnl(codes, delays)
    assert lsb == pytest.approx(10e-12)
    assert np.max(inl) == pytest.approx(0.5, abs=0.01)
    assert np.argmax(inl) in (15, 16)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)
    assert dnl[0] > 0 > dnl[-1]


def test_dnl_of_a_carry_step():
    codes = np.array([0, 126, 127, 128, 129, 255])
    delays = codes * 10e-12
    delays[3:] += 5e-12
    lsb, inl, dnl = fm.inl_dnl(codes, delays)
    assert dnl[2] == pytest.approx(0.5 - 5 / 255 * 0 - (lsb - 10e-12) / lsb, abs=0.01)
    assert dnl[2] == pytest.approx(max(dnl))


def test_inl_rejects_bad_tables():
    with pytest.raises(MeasureError):
        fm.inl_dnl([0, 128, 64], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        fm.inl_dnl([0, 128, 255], [2.0, 1.0, 0.0])
    with pytest.raises(MeasureError):
        fm.inl_dnl([0, 255], [0.0, 1.0])


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def kicked_train(period, kicks, shifts, count=200):
    edges = np.arange(count) * period
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges


def test_kick_shifts_read_each_kick_with_its_sign():
    period = 1e-9
    kicks = [10.3e-9, 20.6e-9, 30.1e-9]
    shifts = [2e-12, -3e-12, 0.5e-12]
    edges = kicked_train(period, kicks, shifts)
    assert fm.kick_shifts(edges, kicks, period) == pytest.approx(shifts, abs=1e-15)


def test_kick_shifts_fail_near_the_end_of_the_run():
    edges = kicked_train(1e-9, [], [], count=20)
    with pytest.raises(MeasureError):
        fm.kick_shifts(edges, [18.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        fm.kick_shifts(edges, [10.5e-9], 1.2e-9)


def test_isf_recovers_known_terms():
    period, charge, q_max = 1e-9, 1e-15, 100e-15
    phases = np.arange(32) / 32
    gamma = 0.1 + 0.8 * np.cos(2 * np.pi * phases) - 0.3 * np.sin(4 * np.pi * phases)
    shifts = -gamma * charge / q_max * period / (2 * np.pi)
    isf = fm.isf_from_shifts(phases, shifts, charge, q_max, period)
    assert isf["c0"] == pytest.approx(0.1, abs=1e-6)
    assert isf["cos"][0] == pytest.approx(0.8, abs=1e-6)
    assert isf["sin"][1] == pytest.approx(-0.3, abs=1e-6)
    assert isf["rms"] == pytest.approx(np.sqrt(0.01 + 0.32 + 0.045), rel=1e-6)


def test_isf_needs_enough_kicks():
    with pytest.raises(MeasureError):
        fm.isf_from_shifts(np.arange(5) / 5, np.zeros(5), 1e-15, 1e-13, 1e-9)


# ----------------------------------------------------------------------------
# Filter fit and trim choice
# ----------------------------------------------------------------------------

def test_admittance_fit_recovers_the_filter():
    frequency = np.logspace(3, 10, 71)
    s = 2j * np.pi * frequency
    r1, c1, c2 = 3.6e3, 138e-12, 9.3e-12
    admittance = s * c2 + s * c1 / (1 + s * r1 * c1)
    found = admittance_fit(frequency, admittance)
    assert found["r1"] == pytest.approx(r1, rel=1e-3)
    assert found["c1"] == pytest.approx(c1, rel=1e-3)
    assert found["c2"] == pytest.approx(c2, rel=1e-3)


def test_complex_table_reads_real_and_imaginary_parts(tmp_path):
    (tmp_path / "ac.txt").write_text("1e3 2.0 -3.0\n1e4 -0.5 4.0\n")
    frequency, value = complex_table(tmp_path, "ac.txt", "gain")
    assert list(frequency) == [1e3, 1e4]
    assert list(value) == [2.0 - 3.0j, -0.5 + 4.0j]


def test_complex_table_fails_on_a_missing_or_real_file(tmp_path):
    with pytest.raises(FitError, match="missing.txt"):
        complex_table(tmp_path, "missing.txt", "gain")
    (tmp_path / "real.txt").write_text("1e3 2.0\n1e4 1.0\n")
    with pytest.raises(FitError, match="complex gain"):
        complex_table(tmp_path, "real.txt", "gain")
    (tmp_path / "garbled.txt").write_text("1e3 2.0 x\n")
    with pytest.raises(FitError, match="garbled.txt"):
        complex_table(tmp_path, "garbled.txt", "gain")


def test_admittance_fit_rejects_a_plain_capacitor():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(FitError):
        admittance_fit(frequency, 2j * np.pi * frequency * 10e-12 + 1e-9)


def test_trim_walk_steps_towards_the_window():
    # full scales 1.22 apart from 4.2 ns at trim 0
    scales = {trim: 4.2e-9 / 1.22 ** trim for trim in range(8)}
    assert trim_walk(8, 400e6, scales) == (2, True)
    # a DTC twice as slow needs a steeper ramp, a trim up from 2
    slow = {trim: 2 * value for trim, value in scales.items()}
    assert trim_walk(8, 400e6, slow)[0] > 2
    # half as slow needs a shallower one
    fast = {trim: 0.6 * value for trim, value in scales.items()}
    assert trim_walk(8, 400e6, fast)[0] < 2


def test_trim_walk_asks_for_an_unfitted_trim():
    scales = {2: 2.0e-9}                  # gain 319 at 400 MHz, above the window
    assert trim_walk(8, 400e6, scales) == (1, False)
    missing, resting = trims_needed([(8, 1024)], scales)
    assert missing == [1] and not resting
    assert trims_needed([(8, 0)], scales) == ([], {})


def test_trims_needed_follow_the_near_integer_rule():
    assert calibration_frequency(12, 1) == 11.875 * 50e6
    assert calibration_frequency(8, 1) == 8.125 * 50e6
    assert calibration_frequency(15, 65535) == 15.875 * 50e6
    assert calibration_frequency(12, 16384) == 612.5e6
    # a full scale that puts 400 MHz just above the window but 406.25 MHz inside
    scales = {trim: 2.63e-9 / 1.22 ** (trim - 2) for trim in range(8)}
    missing, resting = trims_needed([(8, 0), (8, 1), (12, 16384), (15, 65535)], scales)
    assert missing == []
    assert resting == {(8, 1): 2, (12, 16384): 4, (15, 65535): 5}
    # F = 1024/65536 at N = 12 calibrates at 11 7/8, 243 codes at trim 4, so it rests on trim 3
    assert trims_needed([(12, 1024)], scales) == ([], {(12, 1024): 3})
    # a setting inside 1/16 of 9 calibrates at 8 7/8 and keeps trim 2
    assert trims_needed([(9, 1)], scales)[1] == {(9, 1): 2}


def bowed(full_scale, sag):
    """Delay of every code over full_scale, sagging by sag at code 85 like the DTC's bow."""
    codes = np.arange(256)
    part = codes / 255
    return list(codes), list(1e-9 + full_scale * part - 6.75 * sag * part * (1 - part) ** 2)


def test_least_squares_gain_reads_a_straight_and_a_bowed_table():
    codes, straight = bowed(2.5e-9, 0.0)
    assert least_squares_gain(400e6, codes, straight) == pytest.approx(255, rel=1e-9)
    assert least_squares_gain(500e6, codes, straight) == pytest.approx(204, rel=1e-9)
    # a sag steepens the line over the codes in use, fewer codes per period
    _, sagging = bowed(2.5e-9, 20e-12)
    assert 0.9 * 255 < least_squares_gain(400e6, codes, sagging) < 0.995 * 255
    # a table of a few codes reads its straight segments
    few = [0, 64, 128, 192, 255]
    assert least_squares_gain(400e6, few, [straight[code] for code in few]) == pytest.approx(255, rel=1e-9)


def test_walk_steps_on_the_least_squares_gain_of_a_tabled_trim():
    # end codes 1 % above the window at 406.25 MHz: the walk waits for the table
    full_scale = 255 / (406.25e6 * 1.01 * 241)
    scales = {2: full_scale, 1: 1.22 * full_scale}
    assert trim_walk(8, 406.25e6, scales, {}) == (2, True)
    # a bow that puts the least-squares gain 1 % lower keeps trim 2
    sag = 0.02 * full_scale
    codes, delay = bowed(full_scale, sag)
    found = least_squares_gain(406.25e6, codes, delay)
    assert found < 241
    assert trim_walk(8, 406.25e6, scales, {2: (codes, delay)}) == (2, True)
    # a straight table leaves it outside, and the walk steps down
    codes, delay = bowed(full_scale, 0.0)
    assert trim_walk(8, 406.25e6, scales, {2: (codes, delay)}) == (1, True)
    # without tables the end codes decide at once
    assert trim_walk(8, 406.25e6, scales) == (1, True)
    # end codes 5 % outside step without a table
    far = {2: full_scale / 1.04, 1: 1.22 * full_scale / 1.04}
    assert trim_walk(8, 406.25e6, far, {}) == (1, True)


def test_trim_walk_fails_on_a_garbled_scale():
    with pytest.raises(FitError):
        trim_walk(8, 400e6, {2: 0.0})
    with pytest.raises(FitError):
        trim_walk(8, 400e6, {2: float("nan")})


# ----------------------------------------------------------------------------
# Ring staircase and band choice
# ----------------------------------------------------------------------------

def staircase_file(path, plan, step=5e-12, vdd=1.8):
    """A wrdata file of ph0 and vctrl for steps of (frequency, vctrl, hold)."""
    time = np.arange(0, sum(hold for _, _, hold in plan), step)
    phase = np.zeros_like(time)
    vctrl = np.zeros_like(time)
    start, cycles = 0.0, 0.0
    for frequency, level, hold in plan:
        inside = (time >= start) & (time < start + hold)
        phase[inside] = cycles + (time[inside] - start) * frequency
        vctrl[inside] = level
        cycles += hold * frequency
        start += hold
    positive = 0.9 + 0.8 * np.sin(2 * np.pi * phase)
    negative = 0.9 - 0.8 * np.sin(2 * np.pi * phase)
    np.savetxt(path, np.column_stack([time, positive, time, negative, time, vctrl]))


def test_staircase_frequencies_read_each_step(tmp_path):
    from benches.fits import Corner, staircase_frequencies
    plan = [(500e6, 0.6, 6e-9), (700e6, 0.9, 3.2e-9), (650e6, 1.1, 3.2e-9)]
    staircase_file(tmp_path / "steps.txt", plan)
    corner = Corner("tt", 1.8, 27, "", "")
    steps = [(8, level, hold) for _, level, hold in plan]
    volts, hertz = staircase_frequencies(tmp_path, corner, "steps.txt", steps, [1e-9, 0.5e-9, 0.5e-9])
    assert volts == pytest.approx([0.6, 0.9, 1.1], abs=1e-3)
    assert hertz == pytest.approx([500e6, 700e6, 650e6], rel=5e-3)


def test_staircase_frequencies_fail_on_a_short_step(tmp_path):
    from benches.fits import Corner, staircase_frequencies
    plan = [(500e6, 0.6, 6e-9), (700e6, 0.9, 1.5e-9)]
    staircase_file(tmp_path / "steps.txt", plan)
    corner = Corner("tt", 1.8, 27, "", "")
    with pytest.raises(MeasureError):
        staircase_frequencies(tmp_path, corner, "steps.txt", [(8, 0.6, 6e-9), (8, 0.9, 1.5e-9)], [1e-9, 0.5e-9])


def test_staircase_frequencies_fail_on_a_garbled_file(tmp_path):
    from benches.fits import Corner, staircase_frequencies
    (tmp_path / "steps.txt").write_text("0 1 0\n1e-9 x 1e-9\n")
    with pytest.raises(FitError):
        staircase_frequencies(tmp_path, Corner("tt", 1.8, 27, "", ""), "steps.txt", [(8, 0.6, 1e-9)], [0.2e-9])
    with pytest.raises(FitError):
        staircase_frequencies(tmp_path, Corner("tt", 1.8, 27, "", ""), "missing.txt", [(8, 0.6, 1e-9)], [0.2e-9])


def ring_file(path, frequency_of, stop, step=5e-12):
    """A wrdata file of a1p, a1n and vctrl whose frequency follows frequency_of(time)."""
    time = np.arange(0, stop, step)
    phase = np.cumsum(frequency_of(time)) * step
    np.savetxt(path, np.column_stack([time, 0.9 + 0.8 * np.sin(2 * np.pi * phase),
                                      time, 0.9 - 0.8 * np.sin(2 * np.pi * phase), time, 0.85 + 0 * time]))


def test_start_table_follows_a_rising_frequency(tmp_path):
    from benches.fits import START_TABLE_PERIODS, start_table

    def frequency(time):
        return 600e6 + 3e6 * (1 - np.exp(-time / 40e-9))

    ring_file(tmp_path / "start.txt", frequency, 130e-9)
    rows = start_table(tmp_path, "start.txt", 125e-9)
    assert [moment for moment, _ in rows] == [2, 5, 10, 20, 40, 80]
    for moment, value in rows:
        middle = moment * 1e-9 + 0.5 * START_TABLE_PERIODS / 600e6
        assert value == pytest.approx(frequency(middle), rel=2e-4)


def test_start_table_of_a_short_hold_fails(tmp_path):
    from benches.fits import start_table
    ring_file(tmp_path / "start.txt", lambda time: 600e6 + 0 * time, 12e-9)
    with pytest.raises(FitError):
        start_table(tmp_path, "start.txt", 12e-9)
    with pytest.raises(FitError):
        start_table(tmp_path, "absent.txt", 12e-9)


STATE = {node: 0.1 * index for index, node in enumerate(["a1p", "a2p", "a3p", "a4p", "a1n", "a2n", "a3n", "a4n"])}
STATE |= {f"plate_{node}": 0.3 + 0.01 * index for index, node in enumerate(["a1p", "a2p", "a3p", "a4p",
                                                                          "a1n", "a2n", "a3n", "a4n"])}


def test_state_lines_set_every_open_plate_of_the_band():
    from benches.fits import state_lines
    text = "\n".join(state_lines(STATE, 2, "xcore.xring"))
    assert "v(xcore.xring.a3p)=0.200000" in text
    assert "v(xcore.xring.xba2n.cap1)=0.350000" in text and "v(xcore.xring.xba2n.cap2)=0.350000" in text
    assert "cap3" not in text
    assert text.count(".ic") == 16
    closed = "\n".join(state_lines(STATE, 0))
    assert "cap" not in closed and closed.count(".ic") == 8


def test_read_state_from_a_log_and_a_missing_value_fails():
    from benches.fits import read_state
    log = "\n".join(f"b13_{key}             =  {value:.6e}" for key, value in STATE.items())
    assert read_state("noise\n" + log, "b13") == pytest.approx(STATE)
    with pytest.raises(FitError):
        read_state(log.replace("b13_plate_a4n", "b13_plate_a4x"), "b13")
    with pytest.raises(FitError):
        read_state(log, "b12")


def test_states_written_and_read_by_band(tmp_path):
    import json
    from benches.fits import RING_STATES, load_states
    with pytest.raises(FitError):
        load_states(tmp_path)
    (tmp_path / RING_STATES).write_text(json.dumps({"13": STATE}))
    assert load_states(tmp_path)[13] == STATE


def test_used_bands_pick_the_nearest_band_to_each_case():
    from benches.fits import used_bands
    preset = {band: 380e6 * 1.068 ** band for band in range(16)}
    bands = used_bands(preset)
    assert 1 in bands and 7 in bands and 11 in bands
    shifted = {band: hertz * 1.068 for band, hertz in preset.items()}
    assert used_bands(shifted) == [band - 1 for band in bands]


# ----------------------------------------------------------------------------
# Noise spectra
# ----------------------------------------------------------------------------

SPECTRUM_HZ = np.logspace(3, 9, 31)


def test_white_and_corner_read_a_flicker_spectrum():
    density = 1e-22 * (1 + 1e5 / SPECTRUM_HZ)
    found = fm.white_and_corner(SPECTRUM_HZ, density, (1e7, 1e8))
    assert found["white"] == pytest.approx(1e-22, rel=0.02)
    assert found["flicker_corner_hz"] == pytest.approx(1e5, rel=0.02)
    flat = fm.white_and_corner(SPECTRUM_HZ, np.full(SPECTRUM_HZ.size, 3e-22), (1e7, 1e8))
    assert flat == {"white": pytest.approx(3e-22), "flicker_corner_hz": 0.0}


def test_white_and_corner_fail_on_a_garbled_spectrum():
    density = np.full(SPECTRUM_HZ.size, 1e-22)
    with pytest.raises(MeasureError):
        fm.white_and_corner(SPECTRUM_HZ[::-1], density, (1e7, 1e8))
    with pytest.raises(MeasureError):
        fm.white_and_corner(SPECTRUM_HZ, np.where(SPECTRUM_HZ > 1e6, np.nan, density), (1e7, 1e8))
    with pytest.raises(MeasureError):
        fm.white_and_corner(SPECTRUM_HZ, density, (2e9, 3e9))


def test_corner_frequency_of_one_pole():
    gain = 10 / np.sqrt(1 + (SPECTRUM_HZ / 3e8) ** 2)
    assert fm.corner_frequency(SPECTRUM_HZ, gain) == pytest.approx(3e8, rel=0.03)
    slower = 10 / np.sqrt(1 + (SPECTRUM_HZ / 1.5e8) ** 2)
    assert fm.corner_frequency(SPECTRUM_HZ, slower) == pytest.approx(1.5e8, rel=0.03)


def test_corner_frequency_fails_without_a_fall():
    with pytest.raises(MeasureError):
        fm.corner_frequency(SPECTRUM_HZ, np.full(SPECTRUM_HZ.size, 10.0))
    with pytest.raises(MeasureError):
        fm.corner_frequency(SPECTRUM_HZ[:1], np.array([10.0]))


def test_integrated_rms_of_a_flat_spectrum():
    density = np.full(SPECTRUM_HZ.size, 4e-18)
    assert fm.integrated_rms(SPECTRUM_HZ, density, 2.5e8) == pytest.approx(np.sqrt(4e-18 * (2.5e8 - 1e3)), rel=1e-6)
    assert fm.integrated_rms(SPECTRUM_HZ, 4 * density, 2.5e8) == pytest.approx(2 * np.sqrt(4e-18 * 2.5e8), rel=1e-4)


def test_integrated_rms_fails_outside_the_spectrum():
    density = np.full(SPECTRUM_HZ.size, 4e-18)
    with pytest.raises(MeasureError):
        fm.integrated_rms(SPECTRUM_HZ, density, 5e9)
    with pytest.raises(MeasureError):
        fm.integrated_rms(SPECTRUM_HZ, -density, 1e8)


# ----------------------------------------------------------------------------
# DTC rounds
# ----------------------------------------------------------------------------

def synthetic_dtc(scale, calls):
    """dtc_runs on a straight DTC whose trim t spans scale / 1.22^t, logging each round's plan."""
    def runs(folder, corner, name, plan, bypass_trim=None, start=None):
        calls.append({trim: list(codes) for trim, codes in plan.items()})
        found = {(trim, code): 2e-9 + code / 255 * scale / 1.22 ** trim
                 for trim, codes in plan.items() for code in codes}
        if bypass_trim is not None:
            found["bypass"] = 0.4e-9
        return found
    return runs


@pytest.fixture
def rounds(monkeypatch):
    from benches import fits
    calls = []
    monkeypatch.setattr(fits, "ramp_slope", lambda folder, corner, trim: (1.6e8, 0.6))

    def run(scale, *probe):
        calls.clear()
        monkeypatch.setattr(fits, "dtc_runs", synthetic_dtc(scale, calls))
        return fits.fit_dtc(None, None, [(8, 1024), (12, 1024), (15, 1024)], True, *probe), calls
    return run


def test_nominal_rounds_probe_the_walk_then_table_the_resting_trims(rounds):
    found, calls = rounds(4.2e-9)
    assert calls[0] == {2: [0, 255], 4: [0, 255], 5: [0, 255]}
    assert calls[1] == {trim: TABLE_CODES[1:-1] for trim in (2, 4, 5)}
    assert len(calls) == 2
    assert sorted(found["trims"]) == ["2", "4", "5"]
    assert found["trims"]["4"]["full_scale"] == pytest.approx(4.2e-9 / 1.22 ** 4)


def test_rounds_without_probe_run_the_first_trims_whole(rounds):
    found, calls = rounds(0.8 * 4.2e-9, False)
    assert calls[0] == {trim: TABLE_CODES for trim in (2, 4, 5)}
    assert sorted(found["trims"]) == ["1", "2", "3", "4", "5"]


def test_probe_rounds_table_only_the_resting_trims(rounds):
    # a ramp 25 % steeper: every walk steps down one trim, and trims 2 and 5 are only passed
    found, calls = rounds(0.8 * 4.2e-9, True)
    assert calls[0] == {2: [0, 255], 4: [0, 255], 5: [0, 255]}
    assert sorted(found["trims"]) == ["1", "3", "4"]
    assert sorted(found["full_scale_passed"]) == ["2", "5"]
    assert all(table["codes"] == TABLE_CODES for table in found["trims"].values())
    # every run happens once
    runs = [(trim, code) for plan in calls for trim, codes in plan.items() for code in codes]
    assert len(runs) == len(set(runs))


def test_rounds_fail_on_a_dtc_without_range(rounds):
    with pytest.raises(FitError):
        rounds(0.0)


# ----------------------------------------------------------------------------
# Pump charge per pulse pair
# ----------------------------------------------------------------------------

def pulse_pair(refd_at, fb_at, up=40e-6, down=30e-6, standing=2e-9):
    """Edges and a pump current that conducts up from refd and down from fb until the later one."""
    time = np.arange(0, 6e-9, 1e-12)
    refd = np.where(time >= refd_at, 1.8, 0.0)
    fb = np.where(time >= fb_at, 1.8, 0.0)
    later = max(refd_at, fb_at)
    current = np.full(time.size, standing)
    current += np.where((time >= refd_at) & (time < later), up, 0.0)
    current -= np.where((time >= fb_at) & (time < later), down, 0.0)
    return time, current, refd, fb


@pytest.mark.parametrize("refd_at, fb_at, charge", [(3e-9, 3.2e-9, 40e-6 * 0.2e-9), (3.1e-9, 3e-9, -30e-6 * 0.1e-9)])
def test_pulse_charge_reads_skew_and_charge_with_their_signs(refd_at, fb_at, charge):
    time, current, refd, fb = pulse_pair(refd_at, fb_at)
    skew, found = pulse_charge(time, current, refd, fb, 0.9, min(refd_at, fb_at))
    assert skew == pytest.approx(fb_at - refd_at, abs=2e-12)
    assert found == pytest.approx(charge, rel=0.02)


def test_pulse_charge_fails_without_an_edge_or_a_baseline():
    time, current, refd, fb = pulse_pair(3e-9, 3.2e-9)
    with pytest.raises(MeasureError):
        pulse_charge(time, current, refd, np.zeros(time.size), 0.9, 3e-9)
    late = time >= 2.9e-9
    with pytest.raises(FitError, match="standing"):
        pulse_charge(time[late], current[late], refd[late], fb[late], 0.9, 3e-9)


# ----------------------------------------------------------------------------
# Supply current and figure of merit
# ----------------------------------------------------------------------------

def supply_wave(time, period, mean, swing):
    return mean + swing * np.sin(2 * np.pi * time / period) + 0.5 * swing * np.cos(4 * np.pi * time / period)


def test_mean_current_of_whole_periods():
    time = np.arange(0, 20e-9, 2e-12)
    period = 1.6e-9
    edges = np.arange(0.3e-9, 20e-9, period)
    current = supply_wave(time, period, 2.5e-3, 4e-3)
    mean, count = fm.mean_current(time, current, edges, 0.0, 18e-9, 2e-9)
    assert mean == pytest.approx(2.5e-3, rel=1e-3)
    assert count == 9
    doubled, _ = fm.mean_current(time, 2 * current, edges, 0.0, 18e-9, 2e-9)
    assert doubled == pytest.approx(5e-3, rel=1e-3)


def test_mean_current_keeps_the_sign_of_the_branch():
    time = np.arange(0, 10e-9, 2e-12)
    edges = np.arange(0.1e-9, 10e-9, 1e-9)
    mean, _ = fm.mean_current(time, supply_wave(time, 1e-9, -1e-3, 2e-3), edges, 0.0, 9.5e-9, 1e-9)
    assert mean == pytest.approx(-1e-3, rel=1e-3)


def test_mean_current_fails_without_periods_or_points():
    time = np.arange(0, 10e-9, 2e-12)
    current = supply_wave(time, 1e-9, 1e-3, 2e-3)
    with pytest.raises(MeasureError):
        fm.mean_current(time, current, np.array([2e-9]), 0.0, 9e-9, 0.0)
    with pytest.raises(MeasureError):
        fm.mean_current(time, current[:-5], np.arange(0.1e-9, 10e-9, 1e-9), 0.0, 9e-9, 0.0)
    with pytest.raises(MeasureError):
        fm.mean_current(time, np.full(time.size, np.nan), np.arange(0.1e-9, 10e-9, 1e-9), 0.0, 9e-9, 0.0)
    coarse = np.arange(0, 10e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        fm.mean_current(coarse, np.ones(coarse.size), np.arange(0.1e-9, 10e-9, 1e-9), 0.0, 9e-9, 0.0)


def test_figure_of_merit_known_answer():
    # -100 dBc/Hz at 1 MHz from 600 MHz on 1 mW is -100 - 55.56
    assert fm.figure_of_merit(-100.0, 1e6, 600e6, 1e-3) == pytest.approx(-155.563, abs=1e-3)
    assert fm.figure_of_merit(-100.0, 1e6, 600e6, 2e-3) == pytest.approx(-155.563 + 3.0103, abs=1e-3)
    assert fm.figure_of_merit(-100.0, 1e6, 1200e6, 1e-3) == pytest.approx(-155.563 - 6.0206, abs=1e-3)
    assert fm.figure_of_merit(-120.0, 10e6, 600e6, 1e-3) == pytest.approx(-120 - 35.563, abs=1e-3)


def test_figure_of_merit_rejects_swapped_or_missing_inputs():
    with pytest.raises(MeasureError):
        fm.figure_of_merit(-100.0, 600e6, 1e6, 1e-3)
    with pytest.raises(MeasureError):
        fm.figure_of_merit(-100.0, 1e6, 600e6, 0.0)
    with pytest.raises(MeasureError):
        fm.figure_of_merit(-100.0, 1e6, 600e6, -1e-3)
    with pytest.raises(MeasureError):
        fm.figure_of_merit(float("nan"), 1e6, 600e6, 1e-3)
    with pytest.raises(MeasureError):
        fm.figure_of_merit(None, 1e6, 600e6, 1e-3)


def test_ring_supply_needs_cases_and_a_ring_to_sense(tmp_path, monkeypatch):
    from benches import fits
    corner = fits.Corner("tt", 1.8, 27.0, "header.spice", "cells.spice")
    with pytest.raises(FitError, match="no ring supply case"):
        fits.ring_supply(tmp_path, corner, [])
    monkeypatch.setattr(fits, "ring_body", lambda corner, vctrl: ["rload vdd vss 1k"])
    with pytest.raises(FitError, match="no gs_ring instance"):
        fits.ring_supply(tmp_path, corner, [(8, 0.8, 600e6)])


def test_ring_supply_reads_each_case_current_and_frequency(tmp_path, monkeypatch):
    from benches import fits
    corner = fits.Corner("tt", 1.8, 27.0, "header.spice", "cells.spice")
    cases = [(3, 0.7, 450e6), (8, 0.9, 640e6), (12, 1.1, 780e6)]
    drawn = [1.5e-3, 2.5e-3, 3.0e-3]

    def stand_in(folder, name, text, outputs):
        assert "xring vdd_ring vss " in text and "vring_sense vdd vdd_ring 0" in text
        holds = [float(item.split()[0]) for item in text.split("@vctl[pwl] = [ ")[1].split(" ]")[0].split(" ")[::2]]
        starts = holds[0::2] + [holds[-1] + 20e-12]
        time = np.arange(0, starts[-1], 5e-12)
        phase, current, cycles = np.zeros_like(time), np.zeros_like(time), 0.0
        for (_, _, frequency), mean, start, stop in zip(cases, drawn, starts[:-1], starts[1:]):
            inside = (time >= start) & (time < stop)
            phase[inside] = cycles + (time[inside] - start) * 1.01 * frequency
            current[inside] = mean * (1 + 0.8 * np.sin(4 * np.pi * phase[inside]))
            cycles = phase[inside][-1]
        wave = 0.8 * np.sin(2 * np.pi * phase)
        np.savetxt(folder / "ring_supply.txt", np.column_stack([time, 0.9 + wave, time, 0.9 - wave, time, current]))
        return ""

    monkeypatch.setattr(fits, "simulate", stand_in)
    found = fits.ring_supply(tmp_path, corner, cases)
    for (_, _, frequency), mean, result in zip(cases, drawn, found):
        assert result["current_a"] == pytest.approx(mean, rel=0.02)
        assert result["power_w"] == pytest.approx(1.8 * mean, rel=0.02)
        assert result["frequency_hz"] == pytest.approx(1.01 * frequency, rel=1e-3)


def test_table_codes_take_every_sixteenth_code_and_every_fourth_below_16():
    assert TABLE_CODES == [0, 4, 8, 12] + list(range(16, 256, 16)) + [255]
    assert 128 in TABLE_CODES                  # the ramp slope's code


# ----------------------------------------------------------------------------
# Operating point as nodesets
# ----------------------------------------------------------------------------

OP_LOG = """Using KLU as Direct Linear Solver

No. of Data Rows : 1
vdd = 1.8000000000e+00
xcp.xrpt.rb = 6.3437600000e-01
sign = -2.500000000e-09
vdd#branch = -3.286860000e-04
"""


def test_nodesets_hold_every_node_at_its_printed_voltage_and_skip_branch_currents(tmp_path, monkeypatch):
    from benches import fits
    corner = fits.Corner("tt", 1.8, 27.0, "header.spice", "cells.spice")
    seen = {}

    def stand_in(folder, name, text, outputs):
        seen["text"] = text
        return OP_LOG

    monkeypatch.setattr(fits, "simulate", stand_in)
    lines = fits.nodesets(tmp_path, corner, "pump_op", ["rload vdd vss 1k"])
    assert lines == [".nodeset v(vdd)=1.8000000000e+00", ".nodeset v(xcp.xrpt.rb)=6.3437600000e-01",
                     ".nodeset v(sign)=-2.500000000e-09"]
    assert "\nop\nprint all\n" in seen["text"] and "rload vdd vss 1k" in seen["text"]


def test_nodesets_fail_on_a_log_without_node_voltages(tmp_path, monkeypatch):
    from benches import fits
    corner = fits.Corner("tt", 1.8, 27.0, "header.spice", "cells.spice")
    for log in ("", "vdd#branch = -3.2e-04\n", "vdd = garbled\n"):
        monkeypatch.setattr(fits, "simulate", lambda folder, name, text, outputs, log=log: log)
        with pytest.raises(FitError, match="printed no node voltages"):
            fits.nodesets(tmp_path, corner, "pump_op", ["rload vdd vss 1k"])
