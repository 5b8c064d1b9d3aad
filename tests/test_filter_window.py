# ============================================================================
# test_filter_window.py          Filter window search and calibrated loop
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import filter_window as fw
from model.params import load

CASES = Path(__file__).resolve().parent / "cases"

# ----------------------------------------------------------------------------
# Zero and pole
# ----------------------------------------------------------------------------


def test_zero_and_pole_known_answer():
    zero, pole = fw.zero_and_pole(3.62e3, 166e-12, 6.5e-12)
    assert zero == pytest.approx(1 / (2 * math.pi * 3.62e3 * 166e-12), rel=1e-9)
    assert zero == pytest.approx(264.85e3, rel=1e-3)
    assert pole == pytest.approx(7.0233e6, rel=1e-3)


def test_filter_values_round_trip():
    r1, c1, c2 = fw.filter_values(172.5e-12, 264.85e3, 7.0233e6)
    assert c1 + c2 == pytest.approx(172.5e-12, rel=1e-12)
    assert (r1, c1, c2) == pytest.approx((3.62e3, 166e-12, 6.5e-12), rel=2e-3)
    assert fw.zero_and_pole(r1, c1, c2) == pytest.approx((264.85e3, 7.0233e6), rel=1e-9)


def test_pole_at_half_doubles_c2():
    _, _, c2 = fw.filter_values(172.5e-12, 264.85e3, 7.0233e6)
    _, _, low = fw.filter_values(172.5e-12, 264.85e3, 3.51165e6)
    assert low / c2 == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("total, zero, pole", [(172.5e-12, 7e6, 265e3), (0.0, 265e3, 7e6),
                                               (172.5e-12, -265e3, 7e6), (172.5e-12, 265e3, math.nan)])
def test_filter_values_refuses_impossible_filters(total, zero, pole):
    with pytest.raises(ValueError):
        fw.filter_values(total, zero, pole)


def test_with_filter_needs_the_filter_group():
    with pytest.raises(KeyError):
        fw.with_filter({"cp": {}}, 265e3, 7e6)


# ----------------------------------------------------------------------------
# Excess over the rows
# ----------------------------------------------------------------------------


def test_excess_inside_is_negative():
    assert fw.excess(2.0e6, 1.0) == pytest.approx(-0.5)


@pytest.mark.parametrize("bandwidth, peaking, expected", [(2.0e6, 2.4, 0.4), (2.6e6, 1.0, 0.1), (1.3e6, 1.0, 0.2),
                                                          (2.7e6, 2.1, 0.2), (2.6e6, 2.3, 0.3)])
def test_excess_takes_the_worse_row(bandwidth, peaking, expected):
    assert fw.excess(bandwidth, peaking) == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

GRID = np.geomspace(1.0, 16.0, 13)


def test_edges_of_a_closed_range():
    lower, upper = fw.edges(lambda x: (x - 2.0) * (x - 8.0), GRID)
    assert lower == pytest.approx(2.0, rel=2e-3)
    assert upper == pytest.approx(8.0, rel=2e-3)


def test_edges_open_above():
    lower, upper = fw.edges(lambda x: 3.0 - x, GRID)
    assert lower == pytest.approx(3.0, rel=2e-3)
    assert upper is None


def test_edges_open_below():
    lower, upper = fw.edges(lambda x: x - 6.0, GRID)
    assert lower is None
    assert upper == pytest.approx(6.0, rel=2e-3)


def test_edges_fail_when_the_centre_fails():
    with pytest.raises(ValueError):
        fw.edges(lambda x: x - 2.0, GRID)


# ----------------------------------------------------------------------------
# Calibrated loop on the typical fit
# ----------------------------------------------------------------------------


def test_calibrated_loop_on_the_typical_fit():
    params = load(CASES / "params_tt.json")
    loop = fw.calibrated_loop(params, 12, 16384)
    assert loop.bandwidth_hz() == pytest.approx(2.12e6, rel=0.02)
    assert loop.peaking_db() == pytest.approx(1.33, abs=0.05)


def test_lower_pole_raises_peaking():
    params = load(CASES / "params_tt.json")
    zero, pole = fw.zero_and_pole(*(params["lpf"][key] for key in ("r1", "c1", "c2")))
    nominal = fw.calibrated_loop(params, 12, 16384).peaking_db()
    halved = fw.calibrated_loop(fw.with_filter(params, zero, 0.5 * pole), 12, 16384).peaking_db()
    assert halved > nominal + 0.2
