# ============================================================================
# test_accumulator.py          NumPy accumulator against the RTL in Icarus
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import accumulator

ROOT = Path(__file__).resolve().parent.parent
CYCLES = 3000

SETTINGS = [
    (12, 16384, 212 * 256 + 97),
    (8, 1, 160 * 256),
    (15, 1024, 241 * 256 + 3),
    (15, 65535, 250 * 256 + 255),
    (9, 655, 187 * 256 + 128),
    (16, 32768, 65535),          # top gain, so r = 0 saturates at 255
]


def rtl(tmp_path, n_int, frac, gain, release=15):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path / "accum.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "gs_accum_dump",
                    f"-Pgs_accum_dump.N_INT={n_int}", f"-Pgs_accum_dump.FRAC={frac}",
                    f"-Pgs_accum_dump.GAIN={gain}", f"-Pgs_accum_dump.CYCLES={CYCLES}",
                    f"-Pgs_accum_dump.RELEASE={release}",
                    str(ROOT / "rtl/gs_accum.sv"), str(ROOT / "tests/gs_accum_dump.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines() if line and line[0].isdigit()]
    table = np.array(rows, dtype=np.int64)
    assert table.shape == (CYCLES, 3)
    return table[:, 0], table[:, 1], table[:, 2]


@pytest.mark.parametrize("n_int, frac, gain", SETTINGS)
def test_numpy_matches_rtl_bit_for_bit(tmp_path, n_int, frac, gain):
    ratio, code, residue = accumulator.run(n_int, frac, gain, CYCLES)
    rtl_ratio, rtl_code, rtl_residue = rtl(tmp_path, n_int, frac, gain)
    assert np.array_equal(residue, rtl_residue)
    assert np.array_equal(ratio, rtl_ratio)
    assert np.array_equal(code, rtl_code)


# The clock starts high and falls at 10 ns, so a release at 15 ns comes in
# the low phase and one at 25 ns in the high phase, as in the loop bench.
@pytest.mark.parametrize("n_int, frac, gain", [SETTINGS[0], SETTINGS[3]])
def test_release_in_high_phase_starts_like_the_model(tmp_path, n_int, frac, gain):
    ratio, code, residue = accumulator.run(n_int, frac, gain, CYCLES)
    rtl_ratio, rtl_code, rtl_residue = rtl(tmp_path, n_int, frac, gain, release=25)
    assert np.array_equal(residue, rtl_residue)
    assert np.array_equal(ratio, rtl_ratio)
    assert np.array_equal(code, rtl_code)


def test_top_gain_saturates_instead_of_wrapping():
    _, code, residue = accumulator.run(16, 32768, 65535, 64)
    assert np.all(code[residue == 0] == 255)


def test_scalar_steps_match_vector_run():
    ratio, code, residue = accumulator.run(12, 16384 + 77, 213 * 256 + 11, 500)
    stepper = accumulator.Accumulator(12, 16384 + 77, 213 * 256 + 11)
    steps = np.array([stepper.step() for _ in range(500)])
    assert np.array_equal(steps[:, 0], ratio)
    assert np.array_equal(steps[:, 1], code)
    assert np.array_equal(steps[:, 2], residue)


def test_mean_code_follows_complement_of_residue():
    _, code, residue = accumulator.run(12, 16384, 200 * 256, 4000)
    expected = 200 * (1 - residue / 65536)
    assert np.mean(code) == pytest.approx(np.mean(expected), abs=0.01)


def test_out_of_range_setting_fails():
    with pytest.raises(ValueError):
        accumulator.run(12, 1 << 16, 200 * 256, 10)
    with pytest.raises(ValueError):
        accumulator.run(12, 100, 1 << 16, 10)
