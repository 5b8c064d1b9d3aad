# ============================================================================
# test_ring_step.py          Start and band-step figures of the ring
# ============================================================================

import numpy as np
import pytest

from benches import ring_step_post as post
from benches.measure import MeasureError

FREQUENCY = 100e6
STEP      = 40e-9


def ring(phase, stop, points_per_cycle=60, frequency=FREQUENCY):
    """A differential pair whose phase in cycles is phase(time)."""
    time = np.arange(0.0, stop, 1 / (frequency * points_per_cycle))
    wave = np.sin(2 * np.pi * phase(time))
    return time, wave, -wave


def band3(time, at=STEP, vdd=1.8):
    return np.where(time >= at, vdd, 0.0)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def test_periods_from_reads_the_frequency():
    edges = np.arange(50) * 1e-9
    assert post.periods_from(edges, 10e-9, 16) == pytest.approx(1e9)
    assert post.periods_from(edges * 2, 10e-9, 16) == pytest.approx(0.5e9)


def test_periods_from_needs_enough_periods():
    with pytest.raises(MeasureError):
        post.periods_from(np.arange(20) * 1e-9, 10e-9, 16)


def test_spread_is_the_same_in_either_order():
    assert post.spread_pct([100.0, 100.05, 100.02]) == pytest.approx(0.05)
    assert post.spread_pct([100.05, 100.0, 100.02]) == pytest.approx(0.05)


@pytest.mark.parametrize("values", [[100.0], [100.0, np.nan], [100.0, 0.0], []])
def test_spread_refuses_bad_values(values):
    with pytest.raises(MeasureError):
        post.spread_pct(values)


# ----------------------------------------------------------------------------
# Band step
# ----------------------------------------------------------------------------

def test_step_figures_read_a_steady_ring():
    time, positive, negative = ring(lambda t: FREQUENCY * t, STEP + 1.55e-6)
    hertz = post.step_figures(time, positive, negative, band3(time), 0.9)
    assert len(hertz) == len(post.STEP_WINDOWS_NS)
    assert np.allclose(hertz, FREQUENCY, rtol=1e-6)
    assert post.spread_pct(hertz) < 1e-4


def test_step_figures_catch_a_rise_after_the_step():
    # 0.1 % faster from 1 us after the step
    jump = STEP + 1e-6
    phase = lambda t: FREQUENCY * t + np.where(t > jump, 1e-3 * FREQUENCY * (t - jump), 0.0)
    time, positive, negative = ring(phase, STEP + 1.55e-6)
    hertz = post.step_figures(time, positive, negative, band3(time), 0.9)
    assert hertz[0] == pytest.approx(FREQUENCY, rel=1e-6)
    assert hertz[-1] == pytest.approx(1.001 * FREQUENCY, rel=1e-6)
    assert post.spread_pct(hertz) == pytest.approx(0.1, rel=1e-3)


def test_step_figures_time_windows_from_the_step():
    # a drift that ends 150 ns after the step is outside the windows
    early = STEP + 150e-9
    phase = lambda t: FREQUENCY * t - 1e-2 * FREQUENCY * np.minimum(t, early)
    time, positive, negative = ring(phase, STEP + 1.55e-6)
    assert post.spread_pct(post.step_figures(time, positive, negative, band3(time), 0.9)) < 1e-4
    earlier = band3(time, at=STEP - 20e-9)
    assert post.spread_pct(post.step_figures(time, positive, negative, earlier, 0.9)) > 0.05


def test_step_figures_need_one_step():
    time, positive, negative = ring(lambda t: FREQUENCY * t, STEP + 1.55e-6)
    with pytest.raises(MeasureError, match="rises 0 times"):
        post.step_figures(time, positive, negative, np.zeros_like(time), 0.9)


def test_step_figures_need_the_whole_run():
    time, positive, negative = ring(lambda t: FREQUENCY * t, STEP + 1.2e-6)
    with pytest.raises(MeasureError, match="short of"):
        post.step_figures(time, positive, negative, band3(time), 0.9)


def test_step_figures_need_fifty_steps_a_cycle():
    time, positive, negative = ring(lambda t: FREQUENCY * t, STEP + 1.55e-6, points_per_cycle=40)
    with pytest.raises(MeasureError, match="steps a cycle"):
        post.step_figures(time, positive, negative, band3(time), 0.9)


# ----------------------------------------------------------------------------
# Start and files
# ----------------------------------------------------------------------------

def test_start_figures_follow_a_slow_start():
    # 0.2 % slow until 50 ns, which only the windows from 10, 20 and 40 ns see
    fast = 1e9
    slow = lambda t: fast * t - 2e-3 * fast * np.minimum(t, 50e-9)
    time, positive, negative = ring(slow, 200e-9, frequency=fast)
    hertz = post.start_figures(time, positive, negative)
    assert hertz[0] == pytest.approx(0.998 * fast, rel=1e-5)
    assert hertz[-1] == pytest.approx(fast, rel=1e-6)
    assert post.spread_pct(hertz) == pytest.approx(0.2, rel=1e-2)


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError):
        post.main(str(tmp_path))
    (tmp_path / "ring_step_start.txt").write_text("0 1 0\n1 2 1\n")
    with pytest.raises(MeasureError):
        post.main(str(tmp_path))
