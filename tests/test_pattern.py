# ============================================================================
# test_pattern.py          Averaged settling decision and the DTC's pattern row
# ============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from benches import loop_bench
from benches.measure import (MeasureError, SETTLE_WINDOW, held_window, pattern_difference, phase_means,
                             settled_window, window_figures)
from model import step
from tests.test_settle import model_start
from model.accumulator import run as accumulate

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = json.loads((CASES / "params_nominal.json").read_text())
REF = 20e-9
VCO_PERIOD = REF / 12.25
STATIC = 6e-12
PERIOD = 4
LIMIT = 5e-12                            # pattern_agreement


def residues(cycles, first=0):
    return accumulate(12, 16384, 0, first + cycles)[2][first:]


def four_cycle(values, cycles=60):
    return np.tile(np.asarray(values, float), cycles // len(values) + 1)[:cycles]


def gain_error_pattern(error=0.08, cycles=60):
    """fb minus refd of a settled loop whose DTC gain is off by error: the residue's share of a VCO period."""
    residue = (np.arange(cycles) * 0.25) % 1.0
    return STATIC + error * residue * VCO_PERIOD - error * 0.375 * VCO_PERIOD


# ----------------------------------------------------------------------------
# Settling decision on the averaged error
# ----------------------------------------------------------------------------

def test_settled_loop_with_a_20ps_four_cycle_pattern_passes():
    pattern = four_cycle([10e-12, -10e-12, 4e-12, -4e-12])
    errors = np.r_[STATIC + 300e-12 * np.exp(-np.arange(20) / 3.0), STATIC + pattern]
    cycle, figures, second = held_window(errors, STATIC, period=PERIOD)
    assert cycle is not None and cycle <= 20
    assert figures["phase_pp"] <= 20e-12
    assert second["raw_pp"] == pytest.approx(20e-12, abs=1e-15)
    assert second["phase_pp"] == pytest.approx(0.0, abs=1e-15)
    assert second["phase_mean"] == pytest.approx(STATIC, abs=1e-15)


def test_a_larger_four_cycle_pattern_passes_where_the_raw_errors_fail():
    errors = STATIC + four_cycle([14e-12, -14e-12, 7e-12, -7e-12])
    assert held_window(errors, STATIC, period=PERIOD)[0] == 0
    assert held_window(errors, STATIC)[0] is None
    assert settled_window(errors, STATIC)[0] is None


@pytest.mark.parametrize("sign", [1, -1])
def test_decaying_100ps_tail_is_refused(sign):
    # 100 ps at cycle 40, falling with the model's slowest time constant
    errors = STATIC + sign * 100e-12 * np.exp(-(np.arange(80) - 40) / 17.0)
    assert held_window(errors, STATIC, period=PERIOD)[0] is None
    figures = window_figures(errors[40:60], STATIC, PERIOD)
    assert figures["phase_pp"] > 50e-12 and abs(figures["trend"]) > 50e-12
    # a pattern on the tail hides nothing
    errors += four_cycle([10e-12, -10e-12, 4e-12, -4e-12], 80)
    assert held_window(errors, STATIC, period=PERIOD)[0] is None


def test_averaged_figures_known_answer():
    errors = STATIC + four_cycle([10e-12, -10e-12, 4e-12, -4e-12], 20) + 9e-12 * np.arange(20) / 20
    figures = window_figures(errors, STATIC, PERIOD)
    assert figures["phase_pp"] == pytest.approx(9e-12 * 16 / 20, rel=1e-6)
    assert figures["trend"] == pytest.approx(9e-12, rel=1e-6)
    assert figures["raw_pp"] > 20e-12


def test_settled_window_needs_a_second_window_that_holds():
    # windows 0 to 5 hold, but the windows 20 cycles later hold cycle 25;
    # windows 26 on hold, and the run ends before their second windows
    errors = np.full(60, STATIC)
    errors[25] += 100e-12
    cycle, figures, second = held_window(errors, STATIC, period=PERIOD)
    assert cycle is None
    assert figures["phase_pp"] == 0.0
    assert second["phase_pp"] == pytest.approx(25e-12)
    errors[25] = STATIC
    assert held_window(errors, STATIC, period=PERIOD)[0] == 0
    errors = np.full(39, STATIC)
    assert held_window(errors, STATIC, period=PERIOD)[:3:2] == (None, None)
    assert held_window(np.full(40, STATIC), STATIC, period=PERIOD)[0] == 0


def test_second_window_with_unequal_counts_is_refused():
    windows = 60 - SETTLE_WINDOW + 1
    equal = (np.full(windows, 20), np.full(windows, 20))
    lost = (np.full(windows, 20), np.where(np.arange(windows) >= 20, 19, 20))
    assert held_window(np.full(60, STATIC), STATIC, equal, period=PERIOD)[0] == 0
    assert held_window(np.full(60, STATIC), STATIC, lost, period=PERIOD)[0] is None


def test_garbled_windows_fail():
    with pytest.raises(MeasureError):
        held_window(np.full(19, STATIC), STATIC, period=PERIOD)
    with pytest.raises(MeasureError):
        held_window(np.full(40, STATIC), float("nan"), period=PERIOD)
    with pytest.raises(MeasureError):
        window_figures(np.full(5, STATIC), STATIC, 4)


# ----------------------------------------------------------------------------
# Pattern row
# ----------------------------------------------------------------------------

def test_gain_error_of_8_percent_settles_but_fails_the_pattern():
    errors = gain_error_pattern()
    assert held_window(errors, STATIC, period=PERIOD)[0] == 0
    model = np.full(errors.size, STATIC)
    difference, run_means, model_means, keys = pattern_difference(errors[:40], model[:40], residues(40))
    assert difference == pytest.approx(0.08 * 0.75 * VCO_PERIOD, rel=1e-6)
    assert difference == pytest.approx(98e-12, abs=1e-12)
    assert list(keys) == [0, 16384, 32768, 49152]
    assert run_means[1] - run_means[0] == pytest.approx(0.08 * 0.25 * VCO_PERIOD, rel=1e-6)


def test_gain_error_of_8_percent_in_the_model_settles_but_fails_the_pattern():
    nominal = step.run(copy.deepcopy(NOMINAL), model_start(), 300)
    static = step.static_error(nominal)
    errors = step.run(copy.deepcopy(NOMINAL), model_start(1.08), 300)
    cycle = held_window(errors, static, period=PERIOD)[0]
    assert cycle is not None
    difference = loop_bench.pattern(errors, nominal, (cycle, cycle + 40))[0]
    assert 85e-12 < difference < 110e-12
    assert loop_bench.pattern(nominal, nominal, (cycle, cycle + 40))[0] == 0.0


def test_pattern_shifted_by_one_phase_fails():
    model = STATIC + four_cycle([10e-12, 3e-12, -3e-12, -10e-12], 40)
    shifted = np.roll(model, 1)
    assert np.ptp(phase_means(shifted, residues(40))[0]) == pytest.approx(20e-12)
    difference = pattern_difference(shifted, model, residues(40))[0]
    assert difference == pytest.approx(27e-12, abs=1e-15)
    assert difference > LIMIT
    assert pattern_difference(model, shifted, residues(40))[0] == pytest.approx(difference)


def test_constant_15ps_offset_passes():
    model = STATIC + four_cycle([10e-12, 3e-12, -3e-12, -10e-12], 40)
    assert pattern_difference(model + 15e-12, model, residues(40))[0] == pytest.approx(0.0, abs=1e-16)
    assert pattern_difference(model - 15e-12, model, residues(40))[0] == pytest.approx(0.0, abs=1e-16)


def test_pattern_is_keyed_to_the_residue_not_the_window_start():
    model = STATIC + four_cycle([10e-12, 3e-12, -3e-12, -10e-12], 60)
    run = model + four_cycle([4e-12, 0.0, 0.0, 0.0], 60)
    for first in (0, 1, 13):
        difference = loop_bench.pattern(run, model, (first, first + 40))
        assert difference[0] == pytest.approx(4e-12)
        assert difference[1][0] - difference[2][0] == pytest.approx(4e-12)


def test_garbled_pattern_input_fails():
    model = np.full(40, STATIC)
    with pytest.raises(MeasureError):
        pattern_difference(model[:39], model[:39], residues(39))
    with pytest.raises(MeasureError):
        pattern_difference(model, model[:36], residues(40))
    broken = model.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        pattern_difference(broken, model, residues(40))
    with pytest.raises(MeasureError):
        pattern_difference(model, model, residues(36))
    with pytest.raises(MeasureError):
        pattern_difference(model[:4], model[:4], residues(4))
