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
from model import loop as loop_bench
from model.timedomain import Plant

ROOT  = Path(__file__).resolve().parent.parent
STATE = dict(band=9, vctrl=0.87, trim=5, gain=200 * 256 + 17, cpcode=33, bbtrim=10)


# ----------------------------------------------------------------------------
# First reference edge
# ----------------------------------------------------------------------------

def test_reference_delay_known_answer():
    # third fb edge at 13.94 periods of 1.6 ns plus 0.3 ns, refd 1 ns later
    expected = 13.94 * 1.6e-9 + 0.3e-9 + 1e-9 - 10.05e-9 - 0.1e-9 - 3.5e-9
    assert loop.reference_delay(625e6, 0.3e-9, 3.5e-9) == pytest.approx(expected, abs=1e-15)


def test_reference_delay_moves_the_right_way():
    base = loop.reference_delay(625e6, 0.3e-9, 3.5e-9)
    assert loop.reference_delay(625e6, 0.5e-9, 3.5e-9) == pytest.approx(base + 0.2e-9)
    assert loop.reference_delay(625e6, 0.3e-9, 3.7e-9) == pytest.approx(base - 0.2e-9)
    assert loop.reference_delay(600e6, 0.3e-9, 3.5e-9) > base


def test_reference_delay_outside_the_launch_window_fails():
    with pytest.raises(BenchError):
        loop.reference_delay(625e6, 0.3e-9, 7.5e-9)
    with pytest.raises(BenchError):
        loop.reference_delay(500e6, 0.3e-9, 0.5e-9)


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

def test_loop_bands_around_612_mhz():
    f_preset = [400e6 * 1.068 ** band for band in range(16)]
    nearest = int(np.argmin(np.abs(np.log(np.array(f_preset) / 612.5e6))))
    assert loop_bench.loop_bands(f_preset) == [nearest - 1, nearest, nearest + 1]
    assert loop_bench.loop_bands([700e6 * 1.068 ** band for band in range(16)]) == [0, 1]


def test_plant_builds_without_noise_fits():
    params = json.loads((ROOT / "tests/cases/params_nominal.json").read_text())
    noisy = Plant(params)
    params["noise"] = loop_bench.NOISELESS
    quiet = Plant(params)
    assert quiet.ring_frequency(8, 0.9) == noisy.ring_frequency(8, 0.9)
    assert quiet.dtc_delay(120, 4) == noisy.dtc_delay(120, 4)
