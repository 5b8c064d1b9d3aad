# ============================================================================
# test_spur.py          Known-answer tests of the spur estimate
# ============================================================================

import math

import numpy as np
import pytest

from model import spur

FREF = 50e6
F_OUT = 800e6


def flat(s):
    return np.ones_like(s)


def test_sinusoidal_time_error_gives_known_sideband():
    # 1 ps peak of time error at 800 MHz is 5.03 mrad, -52.0 dBc
    k = np.arange(1 << 16)
    tone = 37 * FREF / (1 << 16) * 1.37
    error = 1e-12 * np.sin(2 * math.pi * tone * k / FREF)
    level, offset = spur.worst_spur(error, flat, F_OUT)
    assert level == pytest.approx(20 * math.log10(math.pi * F_OUT * 1e-12), abs=0.1)
    assert level == pytest.approx(-51.97, abs=0.1)
    assert offset == pytest.approx(tone, rel=0.01)


def test_double_amplitude_is_six_db_more():
    k = np.arange(1 << 16)
    tone = 2e6
    small = spur.worst_spur(1e-12 * np.sin(2 * math.pi * tone * k / FREF), flat, F_OUT)[0]
    large = spur.worst_spur(2e-12 * np.sin(2 * math.pi * tone * k / FREF), flat, F_OUT)[0]
    assert large - small == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_tones_either_order(order):
    k = np.arange(1 << 16)
    amplitudes = [1e-12, 3e-12]
    frequencies = [1.1e6, 4.3e6]
    error = sum(amplitudes[i] * np.sin(2 * math.pi * frequencies[i] * k / FREF + i) for i in order)
    level, offset = spur.worst_spur(error, flat, F_OUT)
    assert offset == pytest.approx(4.3e6, rel=0.01)
    assert level == pytest.approx(20 * math.log10(math.pi * F_OUT * 3e-12), abs=0.1)


def test_loop_filtering_lowers_a_tone():
    k = np.arange(1 << 16)
    error = 1e-12 * np.sin(2 * math.pi * 5e6 * k / FREF)
    half = spur.worst_spur(error, lambda s: 0.5 * np.ones_like(s), F_OUT)[0]
    assert half == pytest.approx(spur.worst_spur(error, flat, F_OUT)[0] - 6.02, abs=0.05)


def test_ideal_dtc_leaves_only_truncation():
    period = 1 / (12.25 * FREF)
    lsb = 2e-9 / 255
    gain = period / lsb
    ideal = np.arange(256) * lsb
    error = spur.time_error(ideal, 12, 16384, int(round(gain * 256)), cycles=1 << 14)
    assert np.max(np.abs(error)) < 1.5 * lsb


def test_gain_error_leaves_a_sawtooth_of_known_size():
    period = 1 / (12.25 * FREF)
    lsb = 2e-9 / 255
    ideal = np.arange(256) * lsb
    gain = 1.05 * period / lsb
    error = spur.time_error(ideal, 12, 16384, int(round(gain * 256)), cycles=1 << 14)
    # residues 0, 1/4, 1/2, 3/4 leave 5 % of (1 - r) periods, plus up to one LSB of truncation
    assert 0.05 * 0.75 * period - 0.1 * lsb < np.ptp(error) < 0.05 * 0.75 * period + 1.1 * lsb


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        spur.time_error(np.zeros(255), 12, 16384, 200 * 256)
    with pytest.raises(ValueError):
        spur.tones(np.array([1.0, np.nan] * 1000))
    with pytest.raises(ValueError):
        spur.tones(np.zeros(10))
