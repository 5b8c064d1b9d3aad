# ============================================================================
# test_noise.py          Known-answer tests of phase noise and jitter
# ============================================================================

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.linear import Loop

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = json.loads((CASES / "params_nominal.json").read_text())


class Flat:
    """A loop stub whose closed loop passes everything."""

    n, r1, c1, c2 = 12.0, 3560.0, 137.6e-12, 9.2e-12

    def closed_loop(self, s):
        return np.ones_like(s)


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------

def test_sine_isf_figures():
    phase = np.linspace(0, 2 * math.pi, 200, endpoint=False)
    rms, mean = noise.isf_figures(0.8 * np.sin(phase))
    assert rms == pytest.approx(0.8 / math.sqrt(2), rel=1e-9)
    assert mean == pytest.approx(0.0, abs=1e-12)
    rms, mean = noise.isf_figures(0.2 + 0.8 * np.sin(phase))
    assert mean == pytest.approx(0.2, rel=1e-9)


def test_sine_isf_gives_known_white_phase_noise():
    # Gamma_rms^2 = 0.5, q_max = 100 fC, 1e-24 A^2/Hz: L(1 MHz) = -121.98 dBc/Hz
    phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    level = noise.isf_phase_noise(np.sin(phase), 100e-15, 1e-24, [1e6, 1e7])
    assert level[0] == pytest.approx(-121.98, abs=0.02)
    assert level[0] - level[1] == pytest.approx(20.0, abs=1e-6)


def test_isf_dc_term_adds_flicker_region():
    phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    offsets = np.array([1e3, 1e4, 1e7])
    plain = noise.isf_phase_noise(np.sin(phase), 100e-15, 1e-24, offsets, flicker_corner_hz=1e6)
    biased = noise.isf_phase_noise(0.3 + np.sin(phase), 100e-15, 1e-24, offsets, flicker_corner_hz=1e6)
    assert biased[0] - biased[1] == pytest.approx(30.0, abs=0.5)
    assert plain[0] - plain[1] == pytest.approx(20.0, abs=1e-6)
    assert biased[2] - plain[2] == pytest.approx(10 * math.log10((0.59 + 0.09 * 0.1) / 0.5), abs=0.01)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_flat_noise_integrates_to_known_jitter():
    # -100 dBc/Hz over 10 kHz to 25 MHz at 1 GHz is 11.25 ps
    offsets = [1e3, 1e8]
    jitter = noise.integrate_jitter(offsets, [-100, -100], 1e9)
    assert jitter == pytest.approx(math.sqrt(2e-10 * (25e6 - 1e4)) / (2 * math.pi * 1e9), rel=1e-6)
    assert jitter == pytest.approx(11.25e-12, rel=1e-3)


def test_falling_noise_integrates_to_known_jitter():
    # L = L0 (f0/f)^2 integrates to L0 f0^2 (1/f1 - 1/f2)
    offsets = np.geomspace(1e3, 1e8, 11)
    level = -80 - 20 * np.log10(offsets / 1e5)
    expected = math.sqrt(2 * 1e-8 * 1e10 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 600e6)
    assert noise.integrate_jitter(offsets, level, 600e6) == pytest.approx(expected, rel=1e-6)


def test_integration_needs_the_whole_band():
    with pytest.raises(ValueError):
        noise.integrate_jitter([1e5, 1e8], [-100, -100], 1e9)
    with pytest.raises(ValueError):
        noise.integrate_jitter([1e8, 1e3], [-100, -100], 1e9)


# ----------------------------------------------------------------------------
# Sources through the loop
# ----------------------------------------------------------------------------

def test_white_edge_jitter_passes_unfiltered_loop():
    params = copy.deepcopy(NOMINAL)
    params["noise"]["ref_buffer_jitter_s"] = 1e-12
    offsets = np.geomspace(1e3, 25e6, 200)
    levels = noise.by_source(Flat(), params, 600e6, offsets, 40e-6, 0.9e9, dtc_active=False, duty=0.01)
    # the whole Nyquist band holds sigma^2, so 10 kHz to 25 MHz holds almost all of it
    assert noise.integrate_jitter(offsets, levels["reference"], 600e6) == pytest.approx(1e-12, rel=1e-3)
    assert "dtc" not in levels


def test_pump_noise_falls_with_pump_current():
    offsets = np.geomspace(1e3, 25e6, 50)
    low = noise.by_source(Flat(), NOMINAL, 600e6, offsets, 20e-6, 0.9e9, dtc_active=True, duty=0.01)
    high = noise.by_source(Flat(), NOMINAL, 600e6, offsets, 40e-6, 0.9e9, dtc_active=True, duty=0.01)
    # twice the current gives four times the gain and twice the noise current
    assert low["pump"] - high["pump"] == pytest.approx(np.full(50, 3.01), abs=0.01)


def test_loop_rejects_ring_in_band_and_passes_it_outside():
    loop = Loop(icp=33e-6, kvco=0.9e9, n=12, r1=3560, c1=137.6e-12, c2=9.2e-12)
    offsets = np.array([1e4, 20e6])
    levels = noise.by_source(loop, NOMINAL, 600e6, offsets, 33e-6, 0.9e9, dtc_active=True, duty=0.01)
    free = noise.ring_free_running(NOMINAL["noise"]["ring"], 600e6, offsets)
    assert levels["ring"][0] < free[0] - 40
    assert levels["ring"][1] == pytest.approx(free[1], abs=1.0)


def test_residue_jitter_of_a_tone():
    k = np.arange(1 << 14)
    error = 2e-12 * np.sin(2 * math.pi * 1024 * k / (1 << 14))
    jitter = noise.residue_jitter(error, Flat(), 600e6)
    assert jitter == pytest.approx(2e-12 / math.sqrt(2), rel=1e-6)
    # a tone below the band is left out
    error = 2e-12 * np.sin(2 * math.pi * 2 * k / (1 << 14))
    assert noise.residue_jitter(error, Flat(), 600e6) < 1e-15


# ----------------------------------------------------------------------------
# Pump conducting fraction
# ----------------------------------------------------------------------------

def test_conducting_fraction_of_reset_alone():
    assert noise.conducting_fraction(330e-12, 0.0) == pytest.approx(330e-12 / 20e-9, rel=1e-9)


@pytest.mark.parametrize("offset", [40e-12, -40e-12])
def test_conducting_fraction_takes_either_sign_of_offset(offset):
    assert noise.conducting_fraction(300e-12, offset, 20e-12) == pytest.approx(360e-12 / 20e-9, rel=1e-9)


@pytest.mark.parametrize("reset, offset", [(0.0, 0.0), (float("nan"), 0.0), (300e-12, float("inf")), (15e-9, 6e-9)])
def test_conducting_fraction_refuses_bad_input(reset, offset):
    with pytest.raises(ValueError):
        noise.conducting_fraction(reset, offset)
