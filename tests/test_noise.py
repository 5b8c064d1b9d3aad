# ============================================================================
# test_noise.py          Known-answer tests of phase noise and jitter
# ============================================================================

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches.measure import MeasureError
from benches import fitmeasure as fm
from model import noise
from benches.fits import gamma_over_qmax, kick_times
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
# Ring of known L(f)
# ----------------------------------------------------------------------------
# Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
# Oscillators", section III: white current noise of one-sided density
# i^2/df on a node gives L(df) = Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi df)^2),
# and flicker noise K/f is upconverted by Gamma_dc alone. The phase variance
# is 2 x the integral of L in rad^2, and the jitter is that over 2 pi f0.

PHASES = np.arange(8) / 8
SINE   = np.sin(2 * math.pi * PHASES)


def hajimiri_lee(gamma_rms_over_q, density, offset):
    return gamma_rms_over_q ** 2 * density / (2 * (2 * math.pi * offset) ** 2)


def test_white_noise_gives_the_hajimiri_lee_level_and_jitter():
    # Gamma / q_max = 2e12 sin(x) 1/C, 1e-22 A^2/Hz: L(1 MHz) = 2e24 x 1e-22 / (2 (2 pi 1e6)^2)
    gamma = 2e12 * SINE
    offsets = np.geomspace(1e3, 1e8, 51)
    level = noise.source_phase_noise(gamma, np.full(8, 1e-22), np.zeros((8, 51)), offsets)
    assert level[30] == pytest.approx(hajimiri_lee(2e12 / math.sqrt(2), 1e-22, 1e6), rel=1e-9)
    assert 10 * math.log10(level[30]) == pytest.approx(-115.96, abs=0.01)

    # L = A / f^2 gives sigma_phi^2 = 2 A (1/f1 - 1/f2) rad^2, 5.97 ps at 600 MHz
    area = level[30] * 1e12
    expected = math.sqrt(2 * area * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 600e6)
    jitter = noise.integrate_jitter(offsets, 10 * np.log10(level), 600e6)
    assert jitter == pytest.approx(expected, rel=1e-6)
    assert jitter == pytest.approx(5.970e-12, rel=1e-3)


def test_flicker_is_upconverted_by_the_dc_term_only():
    offsets = np.array([1e4, 1e5])
    flicker = np.tile(1e-18 * 1e4 / offsets, (8, 1))
    odd = noise.source_phase_noise(2e12 * SINE, np.zeros(8), flicker, offsets)
    assert np.all(odd < 1e-30)
    biased = noise.source_phase_noise(0.5e12 + 2e12 * SINE, np.zeros(8), flicker, offsets)
    assert biased[0] == pytest.approx(hajimiri_lee(0.5e12, 1e-18, 1e4), rel=1e-9)
    assert 10 * math.log10(biased[0] / biased[1]) == pytest.approx(30.0, abs=1e-9)


def test_modulated_flicker_is_taken_at_its_own_phase():
    # noise amplitude (1 + sin x) under Gamma = sin x: mean(Gamma alpha) = 1/2
    offsets = np.array([1e4])
    amplitude = 1e-9 * (1 + SINE)
    level = noise.source_phase_noise(2e12 * SINE, np.zeros(8), (amplitude ** 2)[:, None], offsets)
    assert level[0] == pytest.approx((2e12 * 1e-9 / 2) ** 2 / (2 * (2 * math.pi * 1e4) ** 2), rel=1e-9)
    # a quarter period out of step they are orthogonal
    amplitude = 1e-9 * (1 + np.cos(2 * math.pi * PHASES))
    level = noise.source_phase_noise(2e12 * SINE, np.zeros(8), (amplitude ** 2)[:, None], offsets)
    assert level[0] < 1e-12 * (2e12 * 1e-9 / 2) ** 2 / (2 * (2 * math.pi * 1e4) ** 2)


def test_shared_source_adds_on_both_outputs():
    # with a constant ISF a shared source counts twice in amplitude, 6 dB over one path
    offsets = np.array([1e6])
    gamma = np.full(8, 1e12)
    one = noise.source_phase_noise(gamma, np.full(8, 1e-22), np.zeros((8, 1)), offsets)
    shared = noise.source_phase_noise(gamma, np.full(8, 1e-22), np.zeros((8, 1)), offsets, shared=True)
    assert shared[0] / one[0] == pytest.approx(4.0, rel=1e-12)
    # and an ISF odd over half a period cancels it
    odd = noise.source_phase_noise(1e12 * SINE, np.full(8, 1e-22), np.zeros((8, 1)), offsets, shared=True)
    assert odd[0] < 1e-20 * one[0]


def test_kicks_to_phase_noise_known_answer():
    # Gamma(x) = 0.2 + 0.8 sin x at q_max = 100 fC; a 10 fC kick advances the
    # phase by Gamma q / q_max rad, so the later edges come Gamma / 10 / (2 pi) periods early
    period, charge, q_max = 1 / 600e6, 10e-15, 100e-15
    kicks = np.array(kick_times(period))
    phases = (kicks / period) % 1.0
    gamma = 0.2 + 0.8 * np.sin(2 * math.pi * phases)
    edges = np.arange(80) * period
    for kick, value in zip(kicks, gamma):
        edges = np.where(edges > kick, edges - value * charge / q_max / (2 * math.pi) * period, edges)
    shifts = fm.kick_shifts(edges, kicks, period, before=2, after=2)
    isf = fm.isf_from_shifts(phases, shifts, charge, 1.0, period)
    assert isf["c0"] == pytest.approx(0.2 / q_max, rel=1e-6)
    assert isf["sin"][0] == pytest.approx(0.8 / q_max, rel=1e-6)

    samples = np.array([gamma_over_qmax(isf, x) for x in PHASES])
    level = noise.source_phase_noise(samples, np.full(8, 1e-22), np.zeros((8, 1)), np.array([1e6]))
    rms = math.sqrt(0.2 ** 2 + 0.8 ** 2 / 2) / q_max
    assert level[0] == pytest.approx(hajimiri_lee(rms, 1e-22, 1e6), rel=1e-6)


def test_ring_of_cells_counts_each_path():
    # four cells, one output device counted on both outputs and one shared tail
    frequency = np.geomspace(1e3, 1e9, 31)
    white = np.full((8, 31), 1e-22)
    gamma = np.full(8, 1e12)
    levels = noise.ring_phase_noise(gamma, {"xm3": white, "xm9": white}, frequency, [1e6], ["xm9"], cells=4)
    one = 10 * math.log10(hajimiri_lee(1e12, 1e-22, 1e6))
    assert levels["xm3"][0] == pytest.approx(one + 10 * math.log10(8), abs=1e-6)
    assert levels["xm9"][0] == pytest.approx(one + 10 * math.log10(16), abs=1e-6)


def test_ring_phase_noise_refuses_bad_spectra():
    frequency = np.geomspace(1e3, 1e9, 31)
    good = np.full((8, 31), 1e-22)
    with pytest.raises(ValueError):
        noise.ring_phase_noise(np.ones(8), {"xm1": good[:7]}, frequency, [1e6], [], cells=4)
    with pytest.raises(ValueError):
        noise.ring_phase_noise(np.ones(8), {"xm1": good}, frequency, [1e2, 1e6], [], cells=4)
    with pytest.raises(ValueError):
        noise.ring_phase_noise(np.ones(8), {"xm1": good}, frequency, [1e6], ["xm9"], cells=4)
    with pytest.raises(ValueError):
        noise.source_phase_noise(np.full(8, np.nan), np.ones(8), np.zeros((8, 1)), [1e6])
    with pytest.raises(ValueError):
        noise.source_phase_noise(np.ones(7), np.ones(7), np.zeros((7, 1)), [1e6])
    with pytest.raises(ValueError):
        noise.source_phase_noise(np.ones(8), -np.ones(8), np.zeros((8, 1)), [1e6])


CELL = """
.subckt other a b
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt gs_ring_cell vdd vss vctrl inp inn outp outn
xm1    outn  inp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=30 l=0.15 $ comment
xm4    outp  inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=15 l=0.3
xm9    tail  vctrl vss   vss  sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.3
xc1    outp  vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends gs_ring_cell
"""


def test_cell_devices_finds_the_tail():
    devices, shared = fm.cell_devices(CELL, "gs_ring_cell", ("outp", "outn"))
    assert devices == {"xm1": ("sky130_fd_pr__pfet_01v8", "outn"),
                       "xm4": ("sky130_fd_pr__nfet_01v8_lvt", "outp"),
                       "xm9": ("sky130_fd_pr__nfet_01v8_lvt", "tail")}
    assert shared == ["xm9"]
    with pytest.raises(MeasureError):
        fm.cell_devices(CELL, "nokit_cell", ("outp", "outn"))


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


def test_ring_groups_split_the_ring_term_without_counting_it_twice():
    params = copy.deepcopy(NOMINAL)
    table = params["noise"]["ring"]
    params["noise"]["ring_parts"] = {
        "devices": {key: {"offset_hz": value["offset_hz"], "dbc_hz": [level - 10 * math.log10(4) for level in value["dbc_hz"]]}
                    for key, value in table.items()},
        "bias": {key: {"offset_hz": value["offset_hz"], "dbc_hz": [level + 10 * math.log10(0.75) for level in value["dbc_hz"]]}
                 for key, value in table.items()},
    }
    loop = Loop(icp=33e-6, kvco=0.9e9, n=12, r1=3560, c1=137.6e-12, c2=9.2e-12)
    offsets = np.geomspace(1e3, 25e6, 200)
    whole = noise.by_source(loop, NOMINAL, 600e6, offsets, 33e-6, 0.9e9, dtc_active=False, duty=0.01)
    split = noise.by_source(loop, params, 600e6, offsets, 33e-6, 0.9e9, dtc_active=False, duty=0.01)
    assert "ring" not in split
    devices = noise.integrate_jitter(offsets, split["ring_devices"], 600e6)
    bias = noise.integrate_jitter(offsets, split["ring_bias"], 600e6)
    ring = noise.integrate_jitter(offsets, whole["ring"], 600e6)
    assert devices == pytest.approx(ring / 2, rel=1e-9)
    assert math.hypot(devices, bias) == pytest.approx(ring, rel=1e-9)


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


# ----------------------------------------------------------------------------
# Timing diffusion of a ring run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("growth", [2e-15, 8e-15])
def test_timing_diffusion_of_a_random_walk(growth):
    # each 1.6 ns period adds growth x period of variance, and the edges carry 0.1 ps of white read noise
    period = 1.6e-9
    rng = np.random.default_rng(7)
    steps = rng.normal(0.0, math.sqrt(growth * period), 20000)
    edges = period * np.arange(20000) + np.cumsum(steps) + rng.normal(0.0, 0.1e-12, 20000)
    found, mean = noise.timing_diffusion(edges)
    assert found == pytest.approx(growth, rel=0.06)
    assert mean == pytest.approx(period, rel=1e-5)

    # a period settling by 0.2 % over the run is taken out
    settling = 0.002 * period * np.arange(20000) ** 2 / (2 * 20000)
    found, _ = noise.timing_diffusion(edges + settling)
    assert found == pytest.approx(growth, rel=0.06)


def test_timing_diffusion_refuses_short_or_garbled_edges():
    with pytest.raises(ValueError):
        noise.timing_diffusion(np.arange(100) * 1e-9)
    edges = np.arange(400) * 1e-9
    edges[200] = edges[198]
    with pytest.raises(ValueError):
        noise.timing_diffusion(edges)
    edges = np.arange(400) * 1e-9
    edges[5] = np.nan
    with pytest.raises(ValueError):
        noise.timing_diffusion(edges)


def test_injected_noise_has_the_asked_density():
    from benches import ring_noise
    period = 1 / 600e6
    times, values = ring_noise.injected(period, 1e-19, seed=3)
    step = period / ring_noise.SAMPLES_PER_PERIOD
    assert np.allclose(np.diff(times), step)
    assert 2 * np.var(values) * step == pytest.approx(1e-19, rel=0.05)


def test_predicted_growth_of_a_sine_isf():
    # Gamma / q_max = 1e12 cos x: L(f) = 0.5e24 S / (2 (2 pi f)^2), and growth = L(f) (f / f0)^2
    from benches import ring_noise
    isf = {"c0": 0.0, "cos": [1e12, 0.0, 0.0, 0.0], "sin": [0.0] * 4}
    period = 1 / 600e6
    expected = 0.5e24 * 1e-19 / (2 * (2 * math.pi) ** 2) * period ** 2
    assert ring_noise.predicted_growth(isf, 1e-19, period) == pytest.approx(expected, rel=1e-9)


def test_ring_groups_refuse_a_part_without_every_frequency():
    params = copy.deepcopy(NOMINAL)
    params["noise"]["ring_parts"] = {"devices": {"600": params["noise"]["ring"]["600"]}}
    with pytest.raises(ValueError):
        noise.by_source(Flat(), params, 600e6, np.geomspace(1e3, 25e6, 20), 40e-6, 0.9e9, dtc_active=False, duty=0.01)
