# ============================================================================
# test_linear.py          Linear loop against a type-II loop in closed form
# ============================================================================

import math

import numpy as np
import pytest

from model.linear import Loop

# ----------------------------------------------------------------------------
# Second-order type-II loop (C2 = 0, no detector delay)
# ----------------------------------------------------------------------------
# G = K (1 + s R1 C1) / s^2 with K = Icp Kvco / (N C1), so wn^2 = K and
# 2 zeta wn = K R1 C1.


def second_order(zeta, natural_hz, n=12.0, icp=40e-6, kvco=0.9e9):
    wn = 2 * math.pi * natural_hz
    c1 = icp * kvco / (n * wn ** 2)
    r1 = 2 * zeta / (wn * c1)
    return Loop(icp=icp, kvco=kvco, n=n, r1=r1, c1=c1, c2=0.0, sampled=False)


def closed_form_bandwidth(zeta, natural_hz):
    b = 1 + 2 * zeta ** 2
    return natural_hz * math.sqrt(b + math.sqrt(b ** 2 + 1))


def closed_form_peaking_db(zeta):
    a = 4 * zeta ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    return 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))


@pytest.mark.parametrize("zeta, natural_hz", [(0.5, 0.6e6), (0.707, 0.8e6), (1.2, 0.5e6)])
def test_bandwidth_and_peaking_match_closed_form(zeta, natural_hz):
    loop = second_order(zeta, natural_hz)
    assert loop.bandwidth_hz() == pytest.approx(closed_form_bandwidth(zeta, natural_hz), rel=1e-3)
    assert loop.peaking_db() == pytest.approx(closed_form_peaking_db(zeta), abs=0.01)


def test_known_values_of_the_closed_form():
    # zeta = 0.707: bandwidth 2.06 wn, peaking 2.1 dB
    assert closed_form_bandwidth(0.7071, 1.0) == pytest.approx(2.058, abs=0.002)
    assert closed_form_peaking_db(0.7071) == pytest.approx(2.09, abs=0.02)


def test_loop_gain_doubles_bandwidth_roughly():
    low = second_order(1.0, 0.5e6)
    high = Loop(icp=low.icp * 4, kvco=low.kvco, n=low.n, r1=low.r1, c1=low.c1, c2=0.0, sampled=False)
    # four times the gain doubles wn and zeta
    assert high.bandwidth_hz() / low.bandwidth_hz() == pytest.approx(
        closed_form_bandwidth(2.0, 1.0e6) / closed_form_bandwidth(1.0, 0.5e6), rel=1e-3)


def test_step_error_matches_closed_form():
    zeta, natural_hz = 0.7, 0.7e6
    loop = second_order(zeta, natural_hz)
    wn = 2 * math.pi * natural_hz
    wd = wn * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 3e-6, 301)
    expected = np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta * wn / wd * np.sin(wd * times))
    assert loop.step_error(times) == pytest.approx(expected, abs=2e-3)
    assert loop.step_error(times, size=1e-9)[0] == pytest.approx(1e-9, rel=1e-3)


def test_c2_pole_and_delay_add_peaking():
    base = second_order(0.7, 0.6e6)
    with_pole = Loop(icp=base.icp, kvco=base.kvco, n=base.n, r1=base.r1, c1=base.c1, c2=base.c1 / 15, sampled=True)
    assert with_pole.peaking_db() > base.peaking_db() + 0.05
    assert with_pole.phase_margin_deg() < base.phase_margin_deg()


def test_design_point_of_the_filter():
    # gs_lpf was sized for a 1.3 MHz crossover at 30 uA x GHz/V and N = 12.25
    loop = Loop(icp=33.3e-6, kvco=0.9e9, n=12.25, r1=3560, c1=137.6e-12, c2=9.2e-12, sampled=False)
    assert loop.crossover_hz() == pytest.approx(1.3e6, rel=0.1)
    assert loop.phase_margin_deg() == pytest.approx(62, abs=4)
