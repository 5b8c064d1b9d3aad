# ============================================================================
# test_settle.py          Settling decision, static error and cold-start target
# ============================================================================

import copy
import json
import re
from pathlib import Path

import numpy as np
import pytest

from benches import model_bench
from benches.measure import (SETTLE_PP, SETTLE_TREND, MeasureError, cycle_errors, settled_window, window_counts,
                             window_figures)
from model import step
from model.timedomain import Plant
from tb import harness
from tb.sim import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = json.loads((CASES / "params_nominal.json").read_text())
REF = 20e-9
VCO_PERIOD = REF / 12.25
STATIC = 6e-12


# ----------------------------------------------------------------------------
# Error patterns
# ----------------------------------------------------------------------------

def model_start(gain_scale=1.0):
    """The model's start at N = 12, F = 1/4 from a 1 ns step at its lock vctrl, its DTC gain scaled."""
    plant = Plant(copy.deepcopy(NOMINAL))
    target = 12.25 / REF
    lock = step.lock_vctrl(plant, 8, target)
    gain = int(round(gain_scale / target / plant.dtc_lsb(4) * 256))
    return step.StepStart(n_int=12, frac=16384, band=8, trim=4, gain=gain, cpcode=8, bbtrim=6,
                          preset_vctrl=lock, lock_vctrl=lock)


@pytest.fixture(scope="module")
def model_run():
    return step.run(copy.deepcopy(NOMINAL), model_start(), 300)


def gain_error_pattern(error=0.08, cycles=60):
    """fb minus refd of a settled loop whose DTC gain is off by error: the residue's share of a VCO period."""
    residue = (np.arange(cycles) * 0.25) % 1.0
    return STATIC + error * residue * VCO_PERIOD - error * 0.375 * VCO_PERIOD


def decaying_tail(amplitude=100e-12, tau=17.0, cycles=60):
    return STATIC + amplitude * np.exp(-np.arange(cycles) / tau)


# ----------------------------------------------------------------------------
# Refused
# ----------------------------------------------------------------------------
# These judge the raw errors, as the behavioural loop does; the settling run
# averages them over four cycles first (tests/test_pattern.py).

def test_decaying_100ps_tail_is_refused():
    # 100 ps at the last window's start, still falling, as the 60-cycle run at tt read
    for sign in (1, -1):
        errors = STATIC + sign * 100e-12 * np.exp(-(np.arange(60) - 40) / 17.0)
        cycle, figures = settled_window(errors, STATIC)
        assert cycle is None
        assert figures["phase_pp"] > 60e-12


def test_slow_offset_inside_the_other_limits_is_refused_by_its_mean():
    errors = STATIC + 40e-12 * np.exp(-np.arange(40) / 200.0)
    figures = window_figures(errors[-20:], STATIC)
    assert figures["phase_pp"] < SETTLE_PP and abs(figures["trend"]) < SETTLE_TREND
    assert figures["offset"] == pytest.approx(34.5e-12, abs=0.1e-12)
    assert settled_window(errors, STATIC)[0] is None


def test_small_tail_is_refused_by_its_trend():
    errors = decaying_tail(25e-12, 20.0, 20)
    figures = window_figures(errors, STATIC)
    assert figures["phase_pp"] < SETTLE_PP and abs(figures["offset"]) < 20e-12
    assert figures["trend"] == pytest.approx(-15.9e-12, abs=0.1e-12)
    assert settled_window(errors, STATIC)[0] is None
    assert settled_window(decaying_tail(-25e-12, 20.0, 20), STATIC)[0] is None


def test_gain_error_of_8_percent_at_f_quarter_is_refused():
    errors = gain_error_pattern()
    assert np.ptp(errors) == pytest.approx(0.08 * 0.75 * VCO_PERIOD, rel=1e-6)
    assert np.mean(errors[:20]) == pytest.approx(STATIC, abs=1e-15)
    cycle, figures = settled_window(errors, STATIC)
    assert cycle is None
    assert figures["phase_pp"] == pytest.approx(98e-12, abs=1e-12)


def test_gain_error_of_8_percent_in_the_model_is_refused(model_run):
    static = step.static_error(model_run)
    errors = step.run(copy.deepcopy(NOMINAL), model_start(1.08), 300)
    assert settled_window(errors, static)[0] is None
    assert np.ptp(errors[-20:]) > 80e-12


def test_missing_fb_edge_is_refused():
    errors = np.full(40, STATIC)
    errors[12] = np.nan
    cycle, _ = settled_window(errors, STATIC)
    assert cycle == 13
    assert settled_window(np.full(30, STATIC), STATIC, (np.full(11, 20), np.full(11, 19)))[0] is None
    assert settled_window(np.full(30, STATIC), STATIC, (np.full(11, 20), np.r_[21, np.full(10, 20)]))[0] == 1


# ----------------------------------------------------------------------------
# Accepted
# ----------------------------------------------------------------------------

def test_settled_model_run_is_accepted(model_run):
    static = step.static_error(model_run)
    cycle, figures = settled_window(model_run, static)
    assert 30 < cycle < 120
    assert figures["phase_pp"] <= SETTLE_PP
    assert abs(figures["trend"]) <= SETTLE_TREND
    # the window before did not hold
    assert settled_window(model_run[cycle - 1:cycle + 19], static)[0] is None


def test_settled_pattern_is_accepted_at_its_first_window():
    # ten cycles 200 ps off, then the pattern of a 1 % gain error, 12 ps peak to peak
    errors = np.r_[np.full(10, 200e-12), gain_error_pattern(0.01, 40)]
    cycle, figures = settled_window(errors, STATIC)
    assert cycle == 10
    assert figures["phase_mean"] == pytest.approx(STATIC, abs=1e-15)
    assert figures["phase_pp"] == pytest.approx(0.0075 * VCO_PERIOD, rel=1e-6)


def test_offset_from_the_static_error_in_both_signs():
    for offset, held in ((15e-12, True), (-15e-12, True), (25e-12, False), (-25e-12, False)):
        assert (settled_window(np.full(20, STATIC + offset), STATIC)[0] == 0) is held


def test_trend_limit_in_both_signs():
    ramp = np.arange(20) / 20
    assert settled_window(STATIC + 9e-12 * ramp, STATIC)[0] == 0
    assert settled_window(STATIC - 9e-12 * ramp, STATIC)[0] == 0
    assert settled_window(STATIC + 11e-12 * ramp, STATIC)[0] is None
    assert settled_window(STATIC - 11e-12 * ramp, STATIC)[0] is None


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_short_or_garbled_errors_fail():
    with pytest.raises(MeasureError):
        settled_window(np.full(19, STATIC), STATIC)
    with pytest.raises(MeasureError):
        settled_window(np.full(30, STATIC), float("nan"))
    with pytest.raises(MeasureError):
        settled_window(np.full(30, STATIC), STATIC, (np.full(5, 20), np.full(5, 20)))


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edges(errors, skip=None):
    ref = 1e-9 + REF * np.arange(len(errors))
    refd = ref + 3e-9
    fb = refd + np.asarray(errors)
    return ref, refd, (np.delete(fb, skip) if skip is not None else fb)


def test_cycle_errors_sign_and_missing_edge():
    ref, refd, fb = edges([30e-12, -40e-12, 5e-12], skip=1)
    errors = cycle_errors(refd, fb, REF)
    assert errors[0] == pytest.approx(30e-12, abs=1e-18)
    assert np.isnan(errors[1])
    assert errors[2] == pytest.approx(5e-12, abs=1e-18)
    with pytest.raises(MeasureError):
        cycle_errors(refd, [], REF)


def test_window_counts_see_a_missing_fb_edge():
    ref, refd, fb = edges(np.full(25, STATIC), skip=22)
    count_ref, count_fb = window_counts(ref, refd, fb, REF, 20)
    assert list(count_ref) == [20] * 6
    assert list(count_fb) == [20, 20, 20, 19, 19, 19]


# ----------------------------------------------------------------------------
# Cold-start target
# ----------------------------------------------------------------------------

def test_bwcal_target_is_the_registers_reset_value():
    text = (Path(harness.ROOT) / "rtl" / "gs_regs.sv").read_text()
    assert re.search(r"RESET_TARGET\s*=\s*8'd13\b", text)
    assert harness.reset_target() == 13
    assert model_bench.BWCAL_TARGET == harness.reset_target()


def test_cold_start_with_another_target_fails(tmp_path):
    with pytest.raises(SimulationError):
        harness.cold_start(tmp_path / "params.json", work=tmp_path, cases=[{"n": 12, "frac": 16384, "target": 12}])


def test_register_file_without_a_reset_target_fails(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "gs_regs.sv").write_text("module gs_regs; endmodule\n")
    monkeypatch.setattr(harness, "ROOT", tmp_path)
    with pytest.raises(SimulationError):
        harness.reset_target()
