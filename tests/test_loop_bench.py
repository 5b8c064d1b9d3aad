# ============================================================================
# test_loop_bench.py          Known-answer tests of the loop bench's presets
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from benches.loop import BenchError
from benches.measure import MeasureError
from benches import loop_bench
from model.timedomain import Plant

ROOT  = Path(__file__).resolve().parent.parent
STATE = dict(band=9, vctrl=0.87, trim=5, gain=200 * 256 + 17, cpcode=33, bbtrim=10)


# ----------------------------------------------------------------------------
# First reference edges
# ----------------------------------------------------------------------------

def test_settle_first_rise_known_answer():
    # first fb edge at 11.5 periods of 1.6 ns plus 0.3 ns, refd 1 ns later
    expected = 11.5 * 1.6e-9 + 0.3e-9 + 1e-9 - 0.1e-9 - 3.5e-9
    assert loop.settle_first_rise(625e6, 0.3e-9, 3.5e-9) == pytest.approx(expected, abs=1e-15)


def test_settle_first_rise_moves_the_right_way():
    base = loop.settle_first_rise(625e6, 0.3e-9, 3.5e-9)
    assert loop.settle_first_rise(625e6, 0.5e-9, 3.5e-9) == pytest.approx(base + 0.2e-9)
    assert loop.settle_first_rise(625e6, 0.3e-9, 3.7e-9) == pytest.approx(base - 0.2e-9)
    assert loop.settle_first_rise(600e6, 0.3e-9, 3.5e-9) > base


def test_settle_first_rise_too_soon_fails_in_the_source():
    with pytest.raises(BenchError):
        loop.reference_source(1.8, loop.settle_first_rise(625e6, 0.3e-9, 18e-9), 3)


def test_first_rise_known_answer():
    # refd 0.5 ns after an fb edge at 9 ns, through 0.1 ns of buffer and 3 ns of DTC
    assert loop.first_rise(9e-9, 3e-9) == pytest.approx(9e-9 + 0.5e-9 - 0.1e-9 - 3e-9, abs=1e-15)
    assert loop.first_rise(9e-9, 3.2e-9) < loop.first_rise(9e-9, 3e-9)


def pwl_points(line):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_source_edges():
    time, value = pwl_points(loop.reference_source(1.8, 7e-9, 3))
    assert value[0] == 1.8 and np.all(np.diff(time) > 0)
    edges = [((time[i] + time[i + 1]) / 2, value[i + 1] > value[i]) for i in range(len(time) - 1)
             if value[i] != value[i + 1]]
    assert edges[0] == (pytest.approx(loop.FIRST_FALL), False)
    rises = [when for when, up in edges if up]
    falls = [when for when, up in edges if not up]
    assert rises == pytest.approx([7e-9 + k * 20e-9 for k in range(4)])
    assert falls[1:] == pytest.approx([17e-9 + k * 20e-9 for k in range(4)])


def test_first_rise_too_soon_after_the_launch_fails():
    with pytest.raises(BenchError):
        loop.reference_source(1.8, loop.FIRST_FALL + 1e-9, 3)


# ----------------------------------------------------------------------------
# Transistor run start
# ----------------------------------------------------------------------------

RING_HZ = 612.5e6
SS_START = (7.25e-9, RING_HZ, 2.96e-9, 4.59e-9)


def test_reference_start_known_answer():
    start = loop.reference_start(*SS_START)
    second = 7.25e-9 + 8 / RING_HZ
    assert start["first_fb"] == 7.25e-9
    assert start["reset_rise"] == pytest.approx(7.25e-9 - 0.1e-9 - 2.96e-9, abs=1e-15)
    assert start["reset_fall"] == pytest.approx(7.25e-9 + 1.5e-9, abs=1e-15)
    assert start["second_fb"] == pytest.approx(second, abs=1e-15)
    assert start["first_rise"] == pytest.approx(second + 0.5e-9 - 0.1e-9 - 4.59e-9, abs=1e-15)
    assert start["first_rise"] - start["reset_fall"] == pytest.approx(7.371e-9, abs=1e-12)


def test_reference_start_moves_the_right_way():
    base = loop.reference_start(*SS_START)
    slower_reset = loop.reference_start(7.25e-9, RING_HZ, 3.16e-9, 4.59e-9)
    slower_first = loop.reference_start(7.25e-9, RING_HZ, 2.96e-9, 4.79e-9)
    faster_ring = loop.reference_start(7.25e-9, 1.01 * RING_HZ, 2.96e-9, 4.59e-9)
    assert slower_reset["reset_rise"] == pytest.approx(base["reset_rise"] - 0.2e-9)
    assert slower_reset["first_rise"] == pytest.approx(base["first_rise"])
    assert slower_first["first_rise"] == pytest.approx(base["first_rise"] - 0.2e-9)
    assert slower_first["reset_rise"] == pytest.approx(base["reset_rise"])
    assert faster_ring["second_fb"] < base["second_fb"]
    assert faster_ring["first_rise"] - base["first_rise"] == pytest.approx(8 / (1.01 * RING_HZ) - 8 / RING_HZ)


def test_reference_start_before_the_reset_release_fails():
    with pytest.raises(BenchError, match="reset release"):
        loop.reference_start(3.5e-9, RING_HZ, 2.96e-9, 4.59e-9)


def test_reference_start_with_a_short_preset_fails():
    with pytest.raises(BenchError, match="preset"):
        loop.reference_start(7.25e-9, RING_HZ, 2.96e-9, 7.5e-9)


def test_reference_start_with_a_late_ratio_fails():
    with pytest.raises(BenchError, match="ratio"):
        loop.reference_start(7.25e-9, 1.5e9, 2.96e-9, 0.5e-9)


@pytest.mark.parametrize("garbled", [(float("nan"), RING_HZ, 2.96e-9, 4.59e-9), (7.25e-9, 0.0, 2.96e-9, 4.59e-9),
                                     (7.25e-9, -RING_HZ, 2.96e-9, 4.59e-9), (7.25e-9, RING_HZ, float("inf"), 4.59e-9)])
def test_reference_start_from_garbled_figures_fails(garbled):
    with pytest.raises(BenchError):
        loop.reference_start(*garbled)


def edges_of(line):
    time, value = pwl_points(line)
    assert np.all(np.diff(time) > 0)
    return [((time[i] + time[i + 1]) / 2, value[i + 1] > value[i]) for i in range(len(time) - 1)
            if value[i] != value[i + 1]], value


def test_transistor_source_edges():
    start = loop.reference_start(*SS_START)
    edges, value = edges_of(loop.transistor_source(1.8, start, 3))
    assert value[0] == 0.0
    assert edges[:2] == [(pytest.approx(start["reset_rise"]), True), (pytest.approx(start["reset_fall"]), False)]
    rises = [when for when, up in edges[2:] if up]
    falls = [when for when, up in edges[2:] if not up]
    assert rises == pytest.approx([start["first_rise"] + k * 20e-9 for k in range(4)])
    assert falls == pytest.approx([start["first_rise"] + 10e-9 + k * 20e-9 for k in range(4)])


def test_probe_source_stays_low():
    edges, value = edges_of(loop.transistor_source(1.8, None, 0))
    assert edges == [] and not np.any(value)


def test_transistor_source_out_of_order_fails():
    start = dict(loop.reference_start(*SS_START), first_rise=8e-9)
    with pytest.raises(BenchError):
        loop.transistor_source(1.8, start, 3)


def pulses(time, rises, width):
    return np.where(np.any([(time >= rise) & (time < rise + width) for rise in rises], axis=0), 1.8, 0.0)


def reset_signals(start, reset_error, extra_refd=()):
    """ref, refd and fb of a run from start, with the reset cycle's refd reset_error after the first fb edge."""
    time = np.arange(0, 80e-9, 5e-12)
    ref_rises = [start["reset_rise"]] + [start["first_rise"] + k * 20e-9 for k in range(3)]
    ref = pulses(time, [start["reset_rise"]], start["reset_fall"] - start["reset_rise"])
    ref = np.maximum(ref, pulses(time, ref_rises[1:], 10e-9))
    fb_edges = [start["first_fb"], start["second_fb"]] + [start["second_fb"] + k * 20e-9 for k in (1, 2)]
    refd_edges = ([start["first_fb"] + reset_error] + [edge + 0.5e-9 for edge in fb_edges[1:]] + list(extra_refd))
    refd = pulses(time, refd_edges, 1e-9)
    fb = pulses(time, fb_edges, 3.2e-9)
    fb[:20] = 1.8
    return time, ref, refd, fb


@pytest.mark.parametrize("reset_error", [30e-12, -30e-12])
def test_reset_cycle_known_answer(reset_error):
    start = loop.reference_start(*SS_START)
    time, ref, refd, fb = reset_signals(start, reset_error)
    error, fb_edges = loop.reset_cycle(time, ref, refd, fb, 1.8, start)
    assert error == pytest.approx(reset_error, abs=6e-12)
    assert fb_edges[:2] == pytest.approx([start["first_fb"], start["second_fb"]], abs=6e-12)
    loop.check_reset_error(error)


def test_reset_cycle_with_a_refd_edge_in_the_preset_fails():
    start = loop.reference_start(*SS_START)
    time, ref, refd, fb = reset_signals(start, 30e-12, extra_refd=[start["reset_fall"] + 2e-9])
    with pytest.raises(BenchError, match="refd"):
        loop.reset_cycle(time, ref, refd, fb, 1.8, start)


def test_reset_cycle_with_refd_before_the_reset_rise_fails():
    start = loop.reference_start(*SS_START)
    time, ref, refd, fb = reset_signals(start, 30e-12, extra_refd=[2e-9])
    with pytest.raises(BenchError, match="refd"):
        loop.reset_cycle(time, ref, refd, fb, 1.8, start)


def test_reset_cycle_without_the_reset_rise_fails():
    start = loop.reference_start(*SS_START)
    time, ref, refd, fb = reset_signals(start, 30e-12)
    ref[time < start["reset_fall"]] = 0.0
    with pytest.raises(BenchError, match="reference edges"):
        loop.reset_cycle(time, ref, refd, fb, 1.8, start)


def test_reset_cycle_without_a_second_fb_edge_fails():
    start = loop.reference_start(*SS_START)
    time, ref, refd, fb = reset_signals(start, 30e-12)
    fb[time > start["first_fb"] + 5e-9] = 0.0
    with pytest.raises(BenchError, match="fb edges"):
        loop.reset_cycle(time, ref, refd, fb, 1.8, start)


def test_reset_error_limits():
    loop.check_reset_error(99e-12)
    loop.check_reset_error(-99e-12)
    for error in (101e-12, -101e-12, float("nan")):
        with pytest.raises(BenchError):
            loop.check_reset_error(error)


# ----------------------------------------------------------------------------
# Settling run parts
# ----------------------------------------------------------------------------

def test_settle_core_leaves_out_the_oscillator(tmp_path):
    text = loop.settle_core(tmp_path).read_text()
    assert ".subckt gs_core_settle " in text and ".ends gs_core_settle" in text
    for prefix in ("xring ", "xmmd ", "xload1 ", "xbuf0 ", "cw_ph0 "):
        assert f"\n{prefix}" not in text
    for kept in ("xdtc ", "xpfd ", "xbbpd ", "xcp ", "xlpf ", "xbias ", "cw_fb "):
        assert f"\n{kept}" in text


def test_settle_core_without_a_ring_line_fails(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    text = (ROOT / "spice/gs_core.spice").read_text().replace("\nxring ", "\n* xring ")
    (tmp_path / "spice/gs_core.spice").write_text(text)
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(BenchError):
        loop.settle_core(tmp_path)


def test_tuning_points_known_line():
    volts, hertz = loop.tuning_points(lambda v: 400e6 + 1e9 * v, 0.4, 1.3)
    assert volts[0] == pytest.approx(0.4) and volts[-1] == pytest.approx(1.3) and len(volts) == 19
    assert hertz == pytest.approx(400e6 + 1e9 * volts)


def test_tuning_points_that_fall_fail():
    with pytest.raises(BenchError):
        loop.tuning_points(lambda v: 900e6 - 1e8 * v, 0.4, 1.3)


# ----------------------------------------------------------------------------
# Transistor run measurements
# ----------------------------------------------------------------------------

def square(time, period, start=0.0):
    return np.where(((time - start) % period) < period / 2, 1.8, 0.0)


def test_ratio_counts_known_answer():
    time = np.arange(0, 80e-9, 5e-12)
    ph0 = square(time, 1e-9, 0.25e-9)
    edges = 0.25e-9 + 1e-9 * np.cumsum([3, 12, 13, 12]) + 0.3e-9
    assert loop.ratio_counts(time, ph0, edges, 1.8) == [12, 13, 12]
    assert loop.ratio_counts(time, ph0, edges[::-1], 1.8) == [0, 0, 0]


def test_correction_right_and_wrong_signs():
    time = np.arange(0, 100e-9, 10e-12)
    down = np.where(time < 9.5e-9, 0.9, 0.897)
    errors = np.array([[10e-9, 500e-12], [30e-9, 300e-12], [50e-9, 120e-12], [70e-9, 60e-12], [90e-9, 30e-12]])
    step, left = loop.correction(time, down, errors, 9.4e-9)
    assert step == pytest.approx(-3e-3) and left == pytest.approx(70 / 500)
    up = np.where(time < 9.5e-9, 0.9, 0.903)
    assert loop.correction(time, up, errors, 9.4e-9)[0] == pytest.approx(3e-3)


def test_correction_right_in_both_signs():
    assert loop.correction_right(-2e-3, 0.5e-9, 0.6)
    assert loop.correction_right(2e-3, -0.5e-9, 0.3)
    assert not loop.correction_right(2e-3, 0.5e-9, 0.6)
    assert not loop.correction_right(-2e-3, -0.5e-9, 0.6)
    assert not loop.correction_right(-2e-3, 0.5e-9, 1.2)
    assert loop.correction_right(-2e-3, 0.5e-9, -0.2)
    assert not loop.correction_right(-2e-3, 0.5e-9, -1.2)


def test_first_fb_edge(tmp_path):
    time = np.arange(0, 30e-9, 10e-12)
    fb = np.where((time > 9e-9) & (time < 12e-9), 1.8, 0.0)
    fb[0] = 1.8
    columns = [time, fb * 0, time, fb * 0, time, fb, time, fb * 0 + 0.9, time, fb * 0]
    np.savetxt(tmp_path / "probe.txt", np.column_stack(columns))
    assert loop.first_fb_edge(tmp_path / "probe.txt", 1.8) == pytest.approx(9e-9, abs=10e-12)
    np.savetxt(tmp_path / "flat.txt", np.column_stack([time, fb * 0] * 5))
    with pytest.raises(BenchError):
        loop.first_fb_edge(tmp_path / "flat.txt", 1.8)
    with pytest.raises(MeasureError):
        loop.first_fb_edge(tmp_path / "absent.txt", 1.8)


def test_start_frequency_before_the_first_fb_edge(tmp_path):
    time = np.arange(0, 30e-9, 5e-12)
    phase = 612.5e6 * time + np.where(time > 20e-9, 5e6 * (time - 20e-9), 0.0)
    np.savetxt(tmp_path / "ring.txt", np.column_stack([time, 0.9 + 0.8 * np.sin(2 * np.pi * phase),
                                                      time, 0.9 - 0.8 * np.sin(2 * np.pi * phase)]))
    assert loop.start_frequency(tmp_path / "ring.txt", 19.5e-9) == pytest.approx(612.5e6, rel=1e-4)
    assert loop.start_frequency(tmp_path / "ring.txt", 29.5e-9) > 612.6e6
    with pytest.raises(BenchError):
        loop.start_frequency(tmp_path / "ring.txt", 4e-9)
    with pytest.raises(MeasureError):
        loop.start_frequency(tmp_path / "absent.txt", 19.5e-9)


def test_vctrl_at_the_reference_edges_takes_out_the_ripple():
    time = np.arange(0, 100e-9, 5e-12)
    vctrl = 0.9 - 1e4 * time + 50e-6 * np.sin(2 * np.pi * 612.5e6 * time)
    edges = np.array([20e-9, 40e-9])
    expected = 0.9 - 1e4 * (edges - loop.VCTRL_WINDOW / 2)
    assert loop.vctrl_at(time, vctrl, edges) == pytest.approx(expected, abs=10e-6)
    assert abs(loop.vctrl_at(time, vctrl, edges[::-1])[0] - expected[1]) < 10e-6
    with pytest.raises(BenchError):
        loop.vctrl_at(time, vctrl, np.array([-10e-9]))


# ----------------------------------------------------------------------------
# Reset levels and wrapper
# ----------------------------------------------------------------------------

def test_reset_levels_of_the_state():
    levels = loop.reset_levels(STATE)
    assert set(levels) == set(loop.DRIVEN)
    assert (levels["en"], levels["preset"], levels["bypass"]) == (1, 0, 0)
    assert [levels[f"band{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert [levels[f"cpcode{bit}"] for bit in range(6)] == [1, 0, 0, 0, 0, 1]
    assert [levels[f"bbtrim{bit}"] for bit in range(4)] == [0, 1, 0, 1]
    assert [levels[f"trim{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [levels[f"ratio{bit}"] for bit in range(5)] == [0, 0, 0, 1, 0]
    assert not any(levels[f"code{bit}"] for bit in range(8))


def test_output_vector_matches_the_wrapper():
    text = (ROOT / "tb/gs_ctrl_cosim.sv").read_text()
    widths = [int(part.split(":")[0]) + 1 for part in text.split("output logic [")[1:]]
    assert len(loop.STATUS) + len(loop.DRIVEN) == sum(widths)
    assert max(widths) <= 32
    assert loop.DRIVEN[3] == "trim2" and loop.DRIVEN[-13] == "code7" and loop.DRIVEN[-1] == "ratio0"


def test_wrapper_parameters_keep_the_gain_fraction():
    parameters = loop.wrapper_parameters(STATE)
    assert parameters["GAIN"] == 200 * 256 + 17
    assert parameters["TRACKING"] == 1 and parameters["FRAC"] == 16384 and parameters["N_INT"] == 12


def test_flipped_bits_are_the_reset_ones():
    # bit 32 is en and bit 3 is ratio3, both 1 at reset; preset (bit 31) and ratio0 are 0
    flip = loop.wrapper_parameters(STATE)["FLIP"]
    assert flip >> 32 & 1 and flip >> 3 & 1
    assert not flip >> 31 & 1 and not flip & 1
    assert not flip >> 33
    levels = loop.reset_levels(STATE)
    assert bin(flip).count("1") == sum(levels.values())


# ----------------------------------------------------------------------------
# Control record
# ----------------------------------------------------------------------------

def controls(path, en_drop=None, preset_rise=None):
    time = np.arange(0, 20e-9, 10e-12)
    en = np.full_like(time, 1.8)
    preset = np.zeros_like(time)
    if en_drop is not None:
        en[(time > en_drop) & (time < en_drop + 1e-9)] = 0.0
    if preset_rise is not None:
        preset[time > preset_rise] = 1.8
    np.savetxt(path, np.column_stack([time, en, time, preset]))
    return path


def test_controls_held(tmp_path):
    loop.check_controls(controls(tmp_path / "a.txt"), 1.8)
    # a glitch before the reset releases is allowed
    loop.check_controls(controls(tmp_path / "b.txt", en_drop=-0.5e-9), 1.8)


def test_controls_that_leave_tracking_fail(tmp_path):
    with pytest.raises(BenchError):
        loop.check_controls(controls(tmp_path / "a.txt", en_drop=10e-9), 1.8)
    with pytest.raises(BenchError):
        loop.check_controls(controls(tmp_path / "b.txt", preset_rise=15e-9), 1.8)
    with pytest.raises(MeasureError):
        loop.check_controls(tmp_path / "absent.txt", 1.8)


# ----------------------------------------------------------------------------
# Fitted bands and the noiseless plant
# ----------------------------------------------------------------------------

def test_loop_band_nearest_612_mhz():
    f_preset = [400e6 * 1.068 ** band for band in range(16)]
    nearest = int(np.argmin(np.abs(np.log(np.array(f_preset) / 612.5e6))))
    assert loop_bench.loop_band(f_preset) == nearest == 6
    assert loop_bench.loop_band([700e6 * 1.068 ** band for band in range(16)]) == 0


def test_plant_builds_without_noise_fits():
    params = json.loads((ROOT / "tests/cases/params_nominal.json").read_text())
    noisy = Plant(params)
    params["noise"] = loop_bench.NOISELESS
    quiet = Plant(params)
    assert quiet.ring_frequency(8, 0.9) == noisy.ring_frequency(8, 0.9)
    assert quiet.dtc_delay(120, 4) == noisy.dtc_delay(120, 4)


# ----------------------------------------------------------------------------
# Settling run's divider
# ----------------------------------------------------------------------------

def walk(table, first, ratios, flip=0):
    """fb at each VCO edge from a d_state table, the ratio input given edge by edge."""
    rows = {}
    for line in table.splitlines():
        if line.startswith("*"):
            continue
        state, fb, *bits, arrow, following = line.split()
        rows[(int(state), tuple(int(bit) for bit in bits))] = (fb, int(following))
    outputs = {int(line.split()[0]): line.split()[1] for line in table.splitlines() if not line.startswith("*")}
    state, seen = first, []
    for ratio in ratios:
        bits = tuple((ratio ^ flip) >> bit & 1 for bit in range(4, -1, -1))
        state = rows[(state, bits)][1]
        seen.append(outputs[state] == "1s")
    return seen


def rises(levels):
    return [index for index in range(1, len(levels)) if levels[index] and not levels[index - 1]]


def test_divider_counts_its_first_count_then_the_ratio():
    table, first = loop.divider_states(12, 12)
    edges = rises(walk(table, first, [12] * 60))
    assert edges[0] == 11 and list(np.diff(edges)) == [12] * (len(edges) - 1)


def test_divider_takes_the_ratio_three_edges_before_its_reload():
    table, first = loop.divider_states(12, 12)
    ratios = [12] * 8 + [13] * 6 + [12] * 40
    edges = rises(walk(table, first, ratios))
    # the ratio at edge 8 (count 4 of the first cycle) sets the second cycle's length
    assert np.diff(edges)[:3].tolist() == [13, 12, 12]


def test_divider_undoes_the_wrapper_flip():
    plain, first = loop.divider_states(12, 12, 0)
    flipped, _ = loop.divider_states(12, 12, 0b01000)
    ratios = [13] * 60
    assert rises(walk(flipped, first, ratios, 0b01000)) == rises(walk(plain, first, ratios))
    assert np.diff(rises(walk(plain, first, ratios))).tolist() == [13] * 3


def test_divider_without_its_first_state_fails():
    with pytest.raises(BenchError):
        loop.divider_states(40, 12)


# ----------------------------------------------------------------------------
# Settling run's divider stand-in
# ----------------------------------------------------------------------------

def settle_text(tmp_path, monkeypatch, divider_delay, stage_delay, corner="tt"):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    curve = ([0.8, 0.85, 0.9], [580e6, 600e6, 620e6])
    return loop.settle_deck(tmp_path, 1.8, STATE, 16e-9, 1.2e-6, curve, divider_delay, stage_delay, "settle.txt", 0.5e-6)


def test_settle_fb_leaves_a_kit_stage_with_the_divider_delay(tmp_path, monkeypatch):
    text = settle_text(tmp_path, monkeypatch, 310e-12, 140e-12)
    assert "afb [fb_d] [fb_bridge] bridge_fb" in text
    assert "xfbstage fb_bridge vss vss vdd vdd fb sky130_fd_sc_hd__buf_4" in text
    launch = 310e-12 - loop.FB_RISE / 2 - 140e-12
    assert f"clk_delay={launch:.4e}" in text


def test_settle_fb_stage_slower_than_the_divider_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError):
        settle_text(tmp_path, monkeypatch, 150e-12, 140e-12)


# ----------------------------------------------------------------------------
# Model from the ten cycles' own start
# ----------------------------------------------------------------------------

def test_model_starts_with_the_measured_frequency_error():
    from model import step
    params = json.loads((ROOT / "tests/cases/params_nominal.json").read_text())
    plant = Plant(params)
    state = dict(STATE, band=8, gain=int(round(1 / loop_bench.LOOP_HZ / plant.dtc_lsb(5) * 256)))
    lock = step.lock_vctrl(plant, 8, loop_bench.LOOP_HZ)
    for error in (0.002, -0.001):
        run = {"start_frequency": loop_bench.LOOP_HZ * (1 + error), "initial_error": 0.5e-9, "first_refd": 3e-9}
        start = loop_bench.transistor_start(plant, state, lock, run)
        assert step.frequency_error(plant, start) == pytest.approx(error, rel=0.02)
        assert start.initial_error == -0.5e-9 and start.band == 8


def test_compare_cycles_of_the_model_itself_agree(tmp_path):
    from model import step
    params = json.loads((ROOT / "tests/cases/params_nominal.json").read_text())
    plant = Plant(params)
    state = dict(STATE, band=8, gain=int(round(1 / loop_bench.LOOP_HZ / plant.dtc_lsb(5) * 256)))
    lock = step.lock_vctrl(plant, 8, loop_bench.LOOP_HZ)
    run = {"start_frequency": loop_bench.LOOP_HZ * 1.001, "initial_error": 0.5e-9, "first_refd": 3e-9}
    start = loop_bench.transistor_start(plant, state, lock, run)
    errors, levels = step.trajectory(params, start, 10)
    run |= {"errors": -errors, "vctrl": levels[:10]}
    worst, parts, _, _ = loop_bench.compare_cycles(tmp_path, params, start, run)
    assert worst == pytest.approx(0.0, abs=1e-9)
    run["errors"] = errors
    assert loop_bench.compare_cycles(tmp_path, params, start, run)[0] > 100.0
    assert (tmp_path / "cycles_model.txt").is_file()


# ----------------------------------------------------------------------------
# Transistor run on synthetic records
# ----------------------------------------------------------------------------

RATIOS = [12, 12, 12, 13] * 3
RESET_DELAY, FIRST_DELAY = 2.96e-9, 4.59e-9


def wrdata(path, time, *columns):
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))


def synthetic_run(folder, name, errors, reset_error, counts):
    """Records of a run whose ring is at 612.5 MHz, its fb edges the given counts apart, refd errors after them."""
    period = 1 / RING_HZ
    time = np.arange(0, 220e-9, 10e-12)
    ph0 = square(time, period, 0.2e-9)
    ring = np.sin(2 * np.pi * RING_HZ * (time - 0.2e-9) + np.pi / 2)
    wrdata(folder / f"ring_{name}", time, 0.9 + 0.5 * ring, 0.9 - 0.5 * ring)
    fb_edges = 0.2e-9 + period * (4 + np.concatenate([[0], np.cumsum(counts)])) + 0.72e-9
    fb = pulses(time, fb_edges, 2 * period)
    vctrl = np.full(time.size, 0.9)
    if name == "probe.txt":
        wrdata(folder / name, time, 0 * time, 0 * time, fb, vctrl, ph0)
        return fb_edges
    start = loop.reference_start(fb_edges[0], RING_HZ, RESET_DELAY, FIRST_DELAY)
    rises = [start["first_rise"] + k * 20e-9 for k in range(len(errors))]
    ref = np.maximum(pulses(time, [start["reset_rise"]], start["reset_fall"] - start["reset_rise"]),
                     pulses(time, rises, 10e-9))
    refd = pulses(time, [fb_edges[0] + reset_error] + [edge + error for edge, error in zip(fb_edges[1:], errors)],
                  1e-9)
    for edge, error in zip(fb_edges[1:], errors):
        vctrl[time > edge] -= 2e-3 * error / 0.5e-9
    wrdata(folder / name, time, ref, refd, fb, vctrl, ph0)
    wrdata(folder / "controls.txt", time, 0 * time + 1.8, 0 * time)
    return fb_edges


def patch_run(monkeypatch, tmp_path, errors, reset_error=20e-12, counts=None):
    counts = [8] + RATIOS if counts is None else counts
    monkeypatch.setattr(loop, "build_ctrl", lambda folder, state: None)
    monkeypatch.setattr(loop.fits, "load_states", lambda folder: {8: {}})
    monkeypatch.setattr(loop.fits, "state_lines", lambda state, band, prefix: [])
    monkeypatch.setattr(loop, "deck", lambda folder, vdd, state, reference, stop, record, ring_start, controls=True:
                        record)

    def simulate(folder, record, name):
        synthetic_run(folder, record, errors, reset_error, counts)
        return "", []
    monkeypatch.setattr(loop, "simulate", simulate)
    return lambda: loop.transistor_run(tmp_path, 1.8, {"band": 8, "vctrl": 0.9}, 0.9, RESET_DELAY, FIRST_DELAY,
                                       RATIOS)


SHRINKING = [0.5e-9, 0.35e-9, 0.25e-9, 0.15e-9, 0.1e-9, 0.08e-9, 0.06e-9, 0.05e-9, 0.04e-9, 0.03e-9]


def test_transistor_run_figures_on_a_synthetic_record(tmp_path, monkeypatch, capsys):
    run = patch_run(monkeypatch, tmp_path, SHRINKING)()
    printed = capsys.readouterr().out
    assert run["count_ok"] and run["correction_ok"]
    assert run["counts"] == RATIOS[:10]
    assert run["initial_error"] == pytest.approx(0.5e-9, abs=12e-12)
    assert run["errors"] == pytest.approx(SHRINKING, abs=12e-12)
    assert run["start_frequency"] == pytest.approx(RING_HZ, rel=1e-3)
    assert run["first_refd"] == pytest.approx(0.1e-9 + FIRST_DELAY, abs=20e-12)
    assert "tran_reset_count = 8" in printed and "tran_reset_error_ps = 20.0" in printed
    assert "tran_count_ok = 1" in printed and "tran_correction_ok = 1" in printed


def test_transistor_run_with_a_wrong_reset_count_is_not_counted_right(tmp_path, monkeypatch, capsys):
    counts = [9] + RATIOS
    assert not patch_run(monkeypatch, tmp_path, SHRINKING, counts=counts)()["count_ok"]
    assert "tran_reset_count = 9" in capsys.readouterr().out


def test_transistor_run_with_a_wrong_ratio_is_not_counted_right(tmp_path, monkeypatch):
    counts = [8] + RATIOS[:5] + [14] + RATIOS[6:]
    assert not patch_run(monkeypatch, tmp_path, SHRINKING, counts=counts)()["count_ok"]


def test_transistor_run_with_a_growing_error_is_not_corrected(tmp_path, monkeypatch):
    growing = [0.5e-9 + k * 0.05e-9 for k in range(10)]
    assert not patch_run(monkeypatch, tmp_path, growing)()["correction_ok"]


def test_transistor_run_with_an_unbalanced_reset_cycle_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="reset cycle"):
        patch_run(monkeypatch, tmp_path, SHRINKING, reset_error=-150e-12)()


def test_settle_step_is_finer_on_the_fast_process(tmp_path, monkeypatch):
    assert loop.settle_step("ff_cold") == pytest.approx(22e-12)
    assert loop.settle_step("tt") == loop.settle_step("ss_hot") == pytest.approx(33e-12)
    fast = settle_text(tmp_path, monkeypatch, 310e-12, 140e-12, corner="ff_cold")
    typical = settle_text(tmp_path, monkeypatch, 310e-12, 140e-12, corner="tt")
    assert "tran 2.2000e-11 " in fast and "tran 3.3000e-11 " in typical


def test_settle_deck_needs_its_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    curve = ([0.8, 0.85, 0.9], [580e6, 600e6, 620e6])
    with pytest.raises(loop.BenchError):
        loop.settle_deck(tmp_path, 1.8, STATE, 16e-9, 1.2e-6, curve, 310e-12, 140e-12, "settle.txt", 0.5e-6)
