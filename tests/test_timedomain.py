# ============================================================================
# test_timedomain.py          Known-answer tests of the per-cycle plant
# ============================================================================

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.params import ParamsError
from model.timedomain import REF_PERIOD, Controls, Plant, dtc_tables

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = json.loads((CASES / "params_nominal.json").read_text())


def plant(**changes):
    return Plant(copy.deepcopy(NOMINAL), **changes)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def test_filter_keeps_charge_and_settles_to_it():
    model = plant(vctrl_start=0.9)
    current, width = 40e-6, 1e-9
    new1, new2, _, _, _ = model._segment(width, current, False)
    model._commit(new1, new2)
    total = model.c1 + model.c2
    assert model.c1 * model.v1 + model.c2 * model.v2 == pytest.approx(0.9 * total + current * width, rel=1e-9)

    # just after a short pulse nearly all of it sits on C2
    assert model.v2 - 0.9 == pytest.approx(current * width / model.c2, rel=0.05)
    new1, new2, _, _, _ = model._segment(2e-6, 0.0, False)
    assert new2 - 0.9 == pytest.approx(current * width / total, rel=1e-6)


def test_filter_step_through_zero_resistor():
    model = plant(vctrl_start=0.5)
    current = 10e-6
    new1, new2, _, _, _ = model._segment(1e-6, current, False)
    ramp = current * 1e-6 / (model.c1 + model.c2)
    step = current * model.r1 * model.c1 / (model.c1 + model.c2)
    assert new2 - 0.5 == pytest.approx(ramp + step * model.c1 / (model.c1 + model.c2), rel=1e-3)


# ----------------------------------------------------------------------------
# Divider and ring
# ----------------------------------------------------------------------------

def test_divider_counts_vco_periods_open_loop():
    model = plant(vctrl_start=0.9)
    controls = Controls(en=0, band=8, ratio=10)
    edges = []
    for cycle in range(40):
        edges += [cycle * REF_PERIOD + edge for edge in model.cycle(controls).fb_edges]
    frequency = model.ring_frequency(8, 0.9)[0]
    spacing = [b - a for a, b in zip(edges[3:], edges[4:])]
    assert spacing == pytest.approx([10 / frequency] * len(spacing), rel=1e-9)
    assert frequency == pytest.approx(NOMINAL["ring"]["f_preset"][8], rel=1e-6)


def test_ratio_reload_and_several_edges_in_a_cycle():
    model = plant(vctrl_start=1.3)
    counts = [len(model.cycle(Controls(en=0, band=15, ratio=8)).fb_edges) for _ in range(20)]
    assert max(counts) >= 2
    frequency = model.ring_frequency(15, 1.3)[0]
    assert sum(counts[5:]) == pytest.approx(15 * REF_PERIOD * frequency / 8, abs=1)


def test_band_without_curve_passes_its_preset_frequency():
    params = copy.deepcopy(NOMINAL)
    params["ring"]["curves"] = {"8": params["ring"]["curves"]["8"]}
    model = Plant(params)
    for band in (0, 5, 15):
        assert model.ring_frequency(band, 0.9)[0] == pytest.approx(params["ring"]["f_preset"][band], rel=1e-9)
    assert model.ring_frequency(12, 1.2)[0] > model.ring_frequency(12, 0.9)[0]


# ----------------------------------------------------------------------------
# Detector polarity
# ----------------------------------------------------------------------------

def test_pump_raises_vctrl_when_refd_leads():
    model = plant(vctrl_start=0.9)
    model.en, model.en_time = 1, -1.0
    model.to_edge = 5.0
    model.cycle(Controls(en=1, bypass=1, band=8, ratio=12, cpcode=24))
    assert model.vctrl > 0.9


@pytest.mark.parametrize("lead, expected", [(+1, 1), (-1, 0)])
def test_sign_reads_one_when_fb_leads(lead, expected):
    model = plant(vctrl_start=0.9)
    model.en, model.en_time = 1, -1.0
    frequency = model.ring_frequency(8, 0.9)[0]
    refd = model.dtc_delay(128, 4)
    # first fb edge 20 ps before or after refd
    model.to_edge = (refd - lead * 20e-12 - model.divider_delay) * frequency
    result = model.cycle(Controls(en=1, code=128, trim=4, band=8, bbtrim=6, ratio=12))
    assert result.refd == pytest.approx(refd, rel=1e-12)
    assert result.phase_error == pytest.approx(-lead * 20e-12, abs=0.5e-12)
    assert result.sign == expected


def test_bbtrim_moves_switch_point_later():
    model = plant()
    assert model.switch_point(15, 0.9) - model.switch_point(0, 0.9) == pytest.approx(75e-12, rel=1e-6)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def test_bias_reaches_99_percent_at_its_settle_time():
    model = plant()
    model.cycle(Controls(en=1, preset=1))
    settle = NOMINAL["startup"]["bias_settle"]
    assert model.bias_fraction(model.en_time + settle) == pytest.approx(0.99, abs=1e-9)
    assert model.bias_fraction(model.en_time + settle / 2) == pytest.approx(0.9, abs=1e-9)


def test_preset_from_rail_settles_to_one_percent():
    model = plant(vctrl_start=0.0)
    cycles = math.ceil(NOMINAL["startup"]["preset_settle"] / REF_PERIOD)
    for _ in range(cycles):
        model.cycle(Controls(en=1, preset=1, band=8))
    target = NOMINAL["startup"]["preset_vctrl"]
    assert abs(model.vctrl - target) <= 0.01 * target
    assert abs(model.v1 - target) <= 0.01 * target


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("group, key", [("lpf", "c1"), ("dtc", "trims"), ("startup", "bias_settle"), ("bbpd", "offset")])
def test_missing_key_fails(group, key):
    params = copy.deepcopy(NOMINAL)
    del params[group][key]
    with pytest.raises(ParamsError, match=key):
        Plant(params)


def test_garbled_value_fails():
    params = copy.deepcopy(NOMINAL)
    params["ring"]["f_preset"][3] = "fast"
    with pytest.raises(ParamsError):
        Plant(params)
    with pytest.raises(ParamsError):
        Plant(CASES / "no_such_file.json")


# ----------------------------------------------------------------------------
# DTC trims without a fit
# ----------------------------------------------------------------------------

def test_missing_trims_follow_the_fitted_ones():
    params = copy.deepcopy(NOMINAL)
    params["dtc"]["trims"] = {key: params["dtc"]["trims"][key] for key in ("2", "4", "5")}
    model = Plant(params)
    full = {trim: model.dtc_delay(255, trim) - model.dtc_delay(0, trim) for trim in range(8)}
    nominal = {trim: NOMINAL["dtc"]["trims"][str(trim)]["full_scale"] for trim in range(8)}
    # the hand-made set steps by exactly 1.22, so interpolation and extrapolation recover it
    for trim in range(8):
        assert full[trim] == pytest.approx(nominal[trim], rel=1e-6)
    assert model.dtc_delay(128, 3) > model.dtc_delay(128, 4)


def test_single_fitted_trim_steps_by_design_ratio():
    params = copy.deepcopy(NOMINAL)
    params["dtc"]["trims"] = {"4": params["dtc"]["trims"]["4"]}
    model = Plant(params)
    span = lambda trim: model.dtc_delay(255, trim) - model.dtc_delay(0, trim)
    assert span(3) / span(4) == pytest.approx(1.22, rel=1e-9)
    assert span(4) / span(6) == pytest.approx(1.22 ** 2, rel=1e-9)


# ----------------------------------------------------------------------------
# DTC tables of sparsely fitted trims
# ----------------------------------------------------------------------------

def test_sparse_trim_borrows_the_dense_bow_at_its_own_ends():
    codes = list(range(0, 256, 8)) + [255]
    bowed = [100e-12 + 10e-12 * c + 5e-12 * math.sin(math.pi * c / 255) for c in codes]
    trims = {"4": {"codes": codes, "delay": bowed},
             "2": {"codes": [0, 127, 128, 255], "delay": [90e-12, 90e-12 + 1905e-12, 90e-12 + 1920e-12, 90e-12 + 3825e-12]}}
    tables = dtc_tables(trims)
    sparse = np.array(tables[2])
    assert sparse[0] == pytest.approx(90e-12) and sparse[255] == pytest.approx(3915e-12)
    line = 90e-12 + 15e-12 * np.arange(256)
    middle = sparse[128] - line[128]
    assert middle == pytest.approx(5e-12 * 1.5 * math.sin(math.pi * 128 / 255), rel=0.05)


def test_dense_trims_keep_their_own_table():
    codes = list(range(0, 256, 8)) + [255]
    trims = {"4": {"codes": codes, "delay": [1e-12 * c for c in codes]},
             "5": {"codes": codes, "delay": [2e-12 * c + 3e-12 * (c > 128) for c in codes]}}
    tables = dtc_tables(trims)
    assert tables[5][136] == pytest.approx(2e-12 * 136 + 3e-12)


# ----------------------------------------------------------------------------
# Charge per pulse pair
# ----------------------------------------------------------------------------

def with_pulse(width_of_skew):
    """Nominal parameters whose pump gives width_of_skew(skew) times its current per pulse pair."""
    params = copy.deepcopy(NOMINAL)
    pulse = params["pump_pulse"]
    current = Plant(copy.deepcopy(NOMINAL)).pump_current(pulse["code"])
    pulse["charge"] = [current * width_of_skew(skew) for skew in pulse["skew"]]
    return params


def locked_phase(params, cycles=600):
    """Mean fb minus refd over the last 50 cycles of an integer lock at N = 12."""
    model = Plant(params)
    vctrl = 0.9
    model.v1 = model.v2 = vctrl
    model.en, model.en_time = 1, -1.0
    frequency = model.ring_frequency(8, vctrl)[0]
    controls = Controls(en=1, code=64, trim=4, bbtrim=6, cpcode=24, band=8, ratio=12)
    model.to_edge = (model.dtc_delay(64, 4) - model.divider_delay) * frequency
    errors = [model.cycle(controls).phase_error for _ in range(cycles)]
    return float(np.mean(errors[-50:]))


def test_law_table_adds_nothing():
    model = plant()
    assert np.max(np.abs(model.pulse_excess)) < 1e-15
    assert model.pump_gain == pytest.approx(1.0, abs=1e-3)
    m = model.mismatch(0.9)
    assert model.pump_zero(0.9) == pytest.approx(-m * model.pfd_reset / (1 - abs(m) / 2), abs=1e-15)


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_extra_charge_moves_the_lock_against_it(offset):
    reference = locked_phase(copy.deepcopy(NOMINAL))
    shifted = locked_phase(with_pulse(lambda skew: skew + offset))
    assert Plant(with_pulse(lambda skew: skew + offset)).pump_zero(0.9) == pytest.approx(-offset, abs=1e-12)
    assert shifted - reference == pytest.approx(-offset, abs=3e-12)


def test_steeper_pulse_law_raises_the_gain():
    model = Plant(with_pulse(lambda skew: 1.5 * skew))
    assert model.pump_gain == pytest.approx(1.5, rel=1e-3)
    assert Plant(with_pulse(lambda skew: 0.75 * skew)).pump_gain == pytest.approx(0.75, rel=1e-3)


def test_pulse_table_without_a_zero_fails():
    with pytest.raises(ValueError, match="sign"):
        Plant(with_pulse(lambda skew: skew + 1e-9))
    params = copy.deepcopy(NOMINAL)
    params["pump_pulse"]["charge"][4] = params["pump_pulse"]["charge"][3]
    with pytest.raises(ParamsError, match="pump_pulse.charge"):
        Plant(params)
    del params["pump_pulse"]
    with pytest.raises(ParamsError, match="pump_pulse"):
        Plant(params)
