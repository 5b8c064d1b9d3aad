# ============================================================================
# test_step.py          Step comparison catches a wrong loop gain
# ============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import step
from model.timedomain import REF_PERIOD, Plant

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = json.loads((CASES / "params_nominal.json").read_text())
CYCLES = 33


def start(frequency_error):
    """A transistor-like start at N = 12, F = 0.25 whose preset leaves the given frequency error."""
    plant = Plant(copy.deepcopy(NOMINAL))
    target = 12.25 / REF_PERIOD
    lock = step.lock_vctrl(plant, 8, target)
    kvco = plant.ring_frequency(8, lock)[1]
    gain = int(round(1 / target / plant.dtc_lsb(4) * 256))
    preset = lock - frequency_error * target / kvco
    return step.StepStart(n_int=12, frac=16384, band=8, trim=4, gain=gain, cpcode=8, bbtrim=6,
                          preset_vctrl=preset, lock_vctrl=lock)


def scaled_pump(scale):
    params = copy.deepcopy(NOMINAL)
    params["cp"]["current"] = [scale * value for value in params["cp"]["current"]]
    params["pump_pulse"]["charge"] = [scale * value for value in params["pump_pulse"]["charge"]]
    return params


@pytest.fixture(scope="module")
def transistor():
    return step.run(copy.deepcopy(NOMINAL), start(0.003), CYCLES)


def test_start_carries_the_preset_frequency_error():
    plant = Plant(copy.deepcopy(NOMINAL))
    assert step.frequency_error(plant, start(0.003)) == pytest.approx(-0.003, rel=0.02)


def test_run_starts_with_the_step(transistor):
    assert transistor[0] == pytest.approx(-1e-9, abs=2e-12)
    assert abs(transistor[-1]) < 0.3e-9


def test_true_loop_passes(transistor):
    assert step.step_error_pct(step.run(copy.deepcopy(NOMINAL), start(0.003), CYCLES), transistor) < 1.0


@pytest.mark.parametrize("scale", [1.5, 1 / 1.5])
def test_loop_gain_off_by_half_fails(transistor, scale):
    assert step.step_error_pct(step.run(scaled_pump(scale), start(0.003), CYCLES), transistor) > 20.0


def test_ignoring_the_preset_frequency_error_fails(transistor):
    assert step.step_error_pct(step.run(copy.deepcopy(NOMINAL), start(0.0), CYCLES), transistor) > 20.0


def test_comparison_in_both_orders_and_known_value():
    first = np.array([-1.0, -0.5, 0.2, 0.4, 0.3, 0.2, 0.1, 0.05, 0.0, 0.0]) * 1e-9
    second = first + 0.1e-9
    rms = np.sqrt(np.mean(first ** 2))
    assert step.step_error_pct(second, first) == pytest.approx(100 * 0.1e-9 / rms, rel=1e-9)
    assert step.step_error_pct(first, second) == pytest.approx(100 * 0.1e-9 / np.sqrt(np.mean(second ** 2)), rel=1e-9)


def test_garbled_trajectories_fail():
    good = np.linspace(-1e-9, 0, 20)
    with pytest.raises(ValueError):
        step.step_error_pct(good[:5], good[:5])
    broken = good.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        step.step_error_pct(broken, good)


# ----------------------------------------------------------------------------
# Ten transistor cycles
# ----------------------------------------------------------------------------

TEN = 10


def kvco_scaled(params, scale):
    """The ring's gain scaled about the loop's frequency, so the lock vctrl stays put."""
    params = copy.deepcopy(params)
    target = 12.25 / REF_PERIOD
    for curve in params["ring"]["curves"].values():
        curve["freq"] = [target + scale * (value - target) for value in curve["freq"]]
    return params


def ten_cycles(params, frequency_error):
    """Errors and vctrl of ten cycles from a 0.5 ns step, the ring started frequency_error off."""
    plant = Plant(copy.deepcopy(params))
    target = 12.25 / REF_PERIOD
    lock = step.lock_vctrl(plant, 8, target)
    kvco = plant.ring_frequency(8, lock)[1]
    gain = int(round(1 / target / plant.dtc_lsb(4) * 256))
    begin = step.StepStart(n_int=12, frac=16384, band=8, trim=4, gain=gain, cpcode=24, bbtrim=6,
                           preset_vctrl=lock, lock_vctrl=lock - frequency_error * target / kvco,
                           initial_error=-0.5e-9)
    errors, levels = step.trajectory(copy.deepcopy(params), begin, TEN)
    return errors, levels[:TEN]


@pytest.mark.parametrize("frequency_error", [0.0, 0.002, -0.002])
def test_ten_cycles_of_the_same_model_agree(frequency_error):
    model = ten_cycles(NOMINAL, frequency_error)
    worst, parts = step.cycles_error_pct(*model, *model)
    assert worst == 0.0 and set(parts) == {"moves", "steps", "final"}


def test_ten_cycles_start_error_read_slightly_off_passes():
    worst, _ = step.cycles_error_pct(*ten_cycles(NOMINAL, 0.0011), *ten_cycles(NOMINAL, 0.001))
    assert worst < 10.0


@pytest.mark.parametrize("frequency_error", [0.0, 0.002, -0.002])
@pytest.mark.parametrize("scale", [1.5, 1 / 1.5])
def test_ten_cycles_catch_kvco_off_by_half(scale, frequency_error):
    transistor = ten_cycles(kvco_scaled(NOMINAL, scale), frequency_error)
    worst, parts = step.cycles_error_pct(*ten_cycles(NOMINAL, frequency_error), *transistor)
    assert worst > 20.0
    assert parts["moves"] > 20.0


def test_ten_cycles_kvco_scale_moves_the_gain_only():
    scaled = Plant(kvco_scaled(NOMINAL, 1.5))
    plant = Plant(copy.deepcopy(NOMINAL))
    lock = step.lock_vctrl(plant, 8, 12.25 / REF_PERIOD)
    assert step.lock_vctrl(scaled, 8, 12.25 / REF_PERIOD) == pytest.approx(lock, abs=1e-4)
    assert scaled.ring_frequency(8, lock)[1] == pytest.approx(1.5 * plant.ring_frequency(8, lock)[1], rel=1e-3)


def test_ten_cycles_known_parts_in_both_orders():
    errors = np.array([-500.0, -400.0, -250.0, -150.0, -100.0]) * 1e-12
    levels = np.array([0.900, 0.898, 0.897, 0.897, 0.898])
    shifted = errors + np.array([0.0, 10.0, 20.0, 30.0, 40.0]) * 1e-12
    moves = np.diff(errors)
    expected = 100 * 10e-12 / np.sqrt(np.mean(moves ** 2))
    worst, parts = step.cycles_error_pct(shifted, levels, errors, levels)
    assert parts["moves"] == pytest.approx(expected, rel=1e-9)
    assert parts["steps"] == 0.0
    assert parts["final"] == pytest.approx(100 * 40 / 500, rel=1e-9)
    assert worst == pytest.approx(max(expected, 8.0), rel=1e-9)
    back, back_parts = step.cycles_error_pct(errors, levels, shifted, levels)
    assert back_parts["moves"] == pytest.approx(100 * 10e-12 / np.sqrt(np.mean(np.diff(shifted) ** 2)), rel=1e-9)
    assert back_parts["final"] == pytest.approx(100 * 40 / 500, rel=1e-9)

    # a doubled vctrl step shows in steps alone
    doubled = levels.copy()
    doubled[1:] = levels[0] + 2 * (levels[1:] - levels[0])
    _, step_parts = step.cycles_error_pct(errors, doubled, errors, levels)
    assert step_parts["steps"] == pytest.approx(100.0, rel=1e-6)
    assert step_parts["moves"] == 0.0


def test_ten_cycles_garbled_input_fails():
    errors = np.linspace(-500e-12, -100e-12, TEN)
    levels = np.linspace(0.900, 0.898, TEN)
    with pytest.raises(ValueError):
        step.cycles_error_pct(errors[:3], levels[:3], errors[:3], levels[:3])
    broken = errors.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        step.cycles_error_pct(errors, levels, broken, levels)
    with pytest.raises(ValueError):
        step.cycles_error_pct(errors, levels, np.full(TEN, -500e-12), np.full(TEN, 0.9))


# ----------------------------------------------------------------------------
# Loop-gain calibration target
# ----------------------------------------------------------------------------

def filter_first_cycle(plant, charge, kvco, frequency):
    """fb shift (s) one period after a charge lands on C2, from the filter's step response."""
    total = plant.c1 + plant.c2
    period = REF_PERIOD
    area = charge * (period / total + plant.c1 / total / plant.c2 * plant.tau * (1 - np.exp(-period / plant.tau)))
    return kvco * area / frequency


def test_first_cycle_correction_follows_the_filter():
    params = copy.deepcopy(NOMINAL)
    plant = Plant(params)
    vctrl = step.lock_vctrl(plant, 7, 12 / REF_PERIOD)
    kvco = plant.ring_frequency(7, vctrl)[1]
    lsb = plant.dtc_lsb(4)
    charge = plant.pump_current(24) * 128 * lsb
    expected = filter_first_cycle(plant, charge, kvco, 12 / REF_PERIOD) / lsb
    measured = step.first_cycle_correction(params, 12, 7, 4)
    assert measured == pytest.approx(expected, rel=0.1)
    assert measured > 0


def test_first_cycle_correction_doubles_with_the_pump():
    single = step.first_cycle_correction(scaled_pump(1.0), 12, 7, 4)
    double = step.first_cycle_correction(scaled_pump(2.0), 12, 7, 4)
    assert double / single == pytest.approx(2.0, rel=0.05)


def test_step_correction_one_cycle_is_the_first_cycle_correction():
    params = copy.deepcopy(NOMINAL)
    assert step.step_correction(params, 12, 7, 4, cycles=1) == pytest.approx(
        step.first_cycle_correction(params, 12, 7, 4), rel=1e-9)


def test_step_correction_grows_while_c2_passes_the_charge_on():
    params = scaled_pump(1.0)
    first, fourth = (step.step_correction(params, 12, 7, 4, cycles=cycles) for cycles in (1, 4))
    assert 1.2 * first < fourth < 3.0 * first


def test_bwcal_target_pump_gives_the_bandwidth():
    from model.linear import Loop
    target, current = step.bwcal_target(copy.deepcopy(NOMINAL), 12, 7, 4, bandwidth=2e6)
    plant = Plant(copy.deepcopy(NOMINAL))
    vctrl = step.lock_vctrl(plant, 7, 12 / REF_PERIOD)
    loop = Loop(icp=current, kvco=plant.ring_frequency(7, vctrl)[1], n=12, r1=plant.r1, c1=plant.c1, c2=plant.c2)
    assert loop.bandwidth_hz() == pytest.approx(2e6, rel=1e-4)
    assert 1 < target < 64


# ----------------------------------------------------------------------------
# Static error
# ----------------------------------------------------------------------------

def test_static_error_of_a_known_decay():
    cycles = np.arange(300)
    assert step.static_error(1e-9 * 0.8 ** cycles + 5e-12) == pytest.approx(5e-12, abs=1e-15)
    assert step.static_error(-1e-9 * 0.8 ** cycles - 7e-12) == pytest.approx(-7e-12, abs=1e-15)


def test_static_error_rejects_a_run_still_moving():
    cycles = np.arange(300)
    with pytest.raises(ValueError):
        step.static_error(1e-9 * 0.99 ** cycles)
    with pytest.raises(ValueError):
        step.static_error(np.full(40, 1e-12))
    with pytest.raises(ValueError):
        step.static_error(np.r_[np.full(200, 1e-12), np.nan])


def test_static_error_around_a_residue_pattern():
    cycles = np.arange(300)
    pattern = 8e-12 * np.where(cycles % 4 < 2, 1.0, -1.0)
    # a tail of 48 cycles holds whole periods of the pattern, so its mean is the centre
    errors = 3e-12 + 1e-9 * 0.8 ** cycles + pattern
    assert step.static_error(errors, tail=48) == pytest.approx(3e-12, abs=1e-15)
