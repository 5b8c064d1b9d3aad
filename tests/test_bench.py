# ============================================================================
# test_bench.py          Model bench inputs, worst picks and figures
# ============================================================================

import copy
import json
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from benches import model_bench as bench
from model import step
from model.params import ParamsError
from model.timedomain import REF_PERIOD, Plant

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL_PATH = CASES / "params_nominal.json"
NOMINAL = json.loads(NOMINAL_PATH.read_text())


# ----------------------------------------------------------------------------
# Stand-ins for the fits and the RTL cold start
# ----------------------------------------------------------------------------

def stand_in_cases(params_path, n=None, frac=None, work=None, cases=None, **options):
    return [stand_in_state(params_path, case["n"], case["frac"]) for case in cases]


def stand_in_state(params_path, n, frac):
    """A plausible calibrated state, not the logic's: the nearest band, its lock
    vctrl, the trim that puts the gain in 160 to 250 codes, pump code 8."""
    plant = Plant(json.loads(Path(params_path).read_text()))
    target = (n + frac / 65536) / REF_PERIOD
    band = next(b for b in range(16) if plant.ring_frequency(b, 1.3)[0] > target)
    trim = next(t for t in range(8) if 160 <= 1 / target / plant.dtc_lsb(t) <= 250)
    return {"lock_time_us": 10.0 + n / 10, "lms_settle_us": 50.0 + frac / 65536, "band": band,
            "vctrl": step.lock_vctrl(plant, band, target), "trim": trim,
            "gain": int(round(256 / target / plant.dtc_lsb(trim))), "cpcode": 8, "bbtrim": 6}


@pytest.fixture
def harness(monkeypatch):
    # the stand-in states have no plant to track, so tracking holds their gain
    monkeypatch.setattr(bench, "tracked_gain", lambda setting, state: int(state["gain"]))
    monkeypatch.setattr(bench, "settle_to_tracked", lambda setting, state: float(state["lms_settle_us"]))
    module = types.ModuleType("tb.harness")
    module.cold_start = stand_in_cases
    package = types.ModuleType("tb")
    package.harness = module
    monkeypatch.setitem(sys.modules, "tb", package)
    monkeypatch.setitem(sys.modules, "tb.harness", module)
    return module


def stand_in_supply(folder, plant, settings, states, current=2e-3, off=0.0):
    return {setting: {"current_a": current, "power_w": 1.8 * current,
                      "frequency_hz": (1 + off) * bench.frequency(setting)} for setting in settings}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(bench, "ring_supply", stand_in_supply)
    return tmp_path


def fits_returning(monkeypatch, fit_all):
    module = types.ModuleType("benches.fits")
    module.fit_all = fit_all
    monkeypatch.setitem(sys.modules, "benches.fits", module)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_params_file_missing_a_key_fails(folder, harness, tmp_path):
    params = copy.deepcopy(NOMINAL)
    del params["startup"]["preset_tau"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ParamsError, match="preset_tau"):
        bench.main(["--params", str(path)])


def test_garbled_params_file_fails(folder, harness, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(NOMINAL_PATH.read_text()[:500])
    with pytest.raises(ParamsError, match="not JSON"):
        bench.main(["--params", str(path)])


def test_fit_missing_a_key_fails(folder, harness, monkeypatch):
    def fit_all(work):
        params = copy.deepcopy(NOMINAL)
        del params["cp"]["mismatch"]
        return params
    fits_returning(monkeypatch, fit_all)
    with pytest.raises(ParamsError, match="mismatch"):
        bench.main([])


def test_failing_fit_fails(folder, harness, monkeypatch):
    def fit_all(work):
        raise RuntimeError("ngspice stopped")
    fits_returning(monkeypatch, fit_all)
    with pytest.raises(bench.BenchError, match="ngspice stopped"):
        bench.main([])


def test_missing_fits_fail(folder, harness, monkeypatch):
    monkeypatch.setitem(sys.modules, "benches.fits", None)
    with pytest.raises(bench.BenchError, match="fits"):
        bench.main([])


def test_missing_harness_fails(folder, monkeypatch):
    monkeypatch.setitem(sys.modules, "tb.harness", None)
    with pytest.raises(bench.BenchError, match="harness"):
        bench.main(["--params", str(NOMINAL_PATH)])


def test_cold_start_missing_a_key_fails(folder, harness):
    def broken(params_path, n=None, frac=None, work=None, cases=None, **options):
        states = stand_in_cases(params_path, cases=cases)
        del states[2]["cpcode"]
        return states
    harness.cold_start = broken
    with pytest.raises(bench.BenchError, match="cpcode"):
        bench.main(["--params", str(NOMINAL_PATH)])


def test_cold_start_ending_unready_prints_run_length(folder, harness, capsys):
    def unready(params_path, n=None, frac=None, work=None, cases=None, **options):
        states = stand_in_cases(params_path, cases=cases)
        states[-1].update(ready=0, cycles=15_000)
        return states
    harness.cold_start = unready
    bench.main(["--params", str(NOMINAL_PATH)])
    printed = figures(capsys.readouterr().out)
    assert printed["lock_missed"] == 1
    assert printed["lock_time_us"] == pytest.approx(300.0)


def test_unsettled_case_prints_run_length_not_dropped(folder, harness, capsys):
    def unsettled(params_path, n=None, frac=None, work=None, cases=None, **options):
        states = stand_in_cases(params_path, cases=cases)
        index = next(i for i, case in enumerate(cases) if case["frac"])
        states[index].update(lms_settle_us=284.5, lms_settled=0, lms_note="never inside the band")
        return states
    harness.cold_start = unsettled
    bench.main(["--params", str(NOMINAL_PATH)])
    printed = figures(capsys.readouterr().out)
    assert printed["lms_unsettled"] == 1
    assert printed["lms_settle_us"] == pytest.approx(284.5)


def test_cold_start_with_too_few_results_fails(folder, harness):
    harness.cold_start = lambda params_path, n=None, frac=None, work=None, cases=None, **options: [{}]
    with pytest.raises(bench.BenchError, match="cases"):
        bench.main(["--params", str(NOMINAL_PATH)])


# ----------------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ({"a": 1.4e6, "b": 2.0e6}, "a"),
    ({"b": 2.0e6, "a": 1.4e6}, "a"),
    ({"a": 2.0e6, "b": 2.7e6}, "b"),
    ({"b": 2.7e6, "a": 2.0e6}, "b"),
    ({"a": 1.6e6, "b": 2.45e6}, "b"),
    ({"b": 2.45e6, "a": 1.6e6}, "b"),
])
def test_worst_bandwidth_has_least_margin(values, expected):
    assert bench.worst_bandwidth(values)[0] == expected


def test_pump_margin_of_known_codes():
    plant = Plant(copy.deepcopy(NOMINAL))
    # code c sums 24 + c fingers, so code 8 is 32 of 24 to 87
    assert bench.pump_margin_pct(plant, 8) == pytest.approx(25.0, rel=1e-9)
    assert bench.pump_margin_pct(plant, 24) == pytest.approx(50.0, rel=1e-9)
    assert bench.pump_margin_pct(plant, 60) == pytest.approx(100 * (87 / 84 - 1), rel=1e-9)
    assert bench.pump_margin_pct(plant, 0) == pytest.approx(0.0, abs=1e-12)


def test_boundary_case_sits_below_a_band_preset():
    n, frac = bench.boundary_case(NOMINAL)
    target = (n + frac / 65536) / REF_PERIOD
    assert any(target == pytest.approx(0.98 * preset, rel=1e-4) for preset in NOMINAL["ring"]["f_preset"])


# ----------------------------------------------------------------------------
# Whole bench on the stand-ins
# ----------------------------------------------------------------------------

def test_bench_prints_every_row_figure(folder, harness, capsys):
    bench.main(["--params", str(NOMINAL_PATH)])
    printed = figures(capsys.readouterr().out)
    for name in ("lock_time_us", "bandwidth_mhz", "peaking_db", "lms_settle_us", "spur_dbc", "jitter_ps",
                 "cp_code", "cp_margin_pct"):
        assert name in printed
    assert printed["lock_time_us"] == pytest.approx(11.6)
    assert printed["cp_code"] == 8
    assert -120 < printed["spur_dbc"] < -20
    assert 1 < printed["jitter_ps"] < 50
    assert (folder / "phase_noise.png").stat().st_size > 1000


def test_bench_prints_the_ring_power_and_figure_of_merit(folder, harness, capsys, monkeypatch):
    bench.main(["--params", str(NOMINAL_PATH)])
    printed = figures(capsys.readouterr().out)
    params = json.loads(NOMINAL_PATH.read_text())
    for setting in bench.JITTER_CASES:
        name = bench.label(setting)
        assert printed[f"ring_current_{name}_ma"] == pytest.approx(2.0)
        assert printed[f"ring_power_{name}_mw"] == pytest.approx(3.6)
        level = bench.noise.ring_free_running(params["noise"]["ring"], bench.frequency(setting), np.array([1e6]))[0]
        expected = level - 20 * np.log10(bench.frequency(setting) / 1e6) + 10 * np.log10(3.6)
        assert printed[f"ring_fom_1mhz_{name}_db"] == pytest.approx(expected, abs=0.01)
    lowest = min(printed[f"ring_fom_10mhz_{bench.label(setting)}_db"] for setting in bench.JITTER_CASES)
    assert printed["ring_fom_10mhz_db"] == lowest

    # twice the current is 3 dB on every figure of merit
    monkeypatch.setattr(bench, "ring_supply", lambda *args: stand_in_supply(*args, current=4e-3))
    bench.main(["--params", str(NOMINAL_PATH)])
    doubled = figures(capsys.readouterr().out)
    assert doubled["ring_fom_1mhz_db"] == pytest.approx(printed["ring_fom_1mhz_db"] + 3.0103, abs=0.01)


def test_ring_supply_run_off_frequency_fails(folder, harness, monkeypatch):
    def off(folder, plant, settings, states):
        raise bench.BenchError("the ring supply run at n8_f0 ran at 412.0 MHz, +3.0 % from the setting")
    monkeypatch.setattr(bench, "ring_supply", off)
    with pytest.raises(bench.BenchError, match="ring supply"):
        bench.main(["--params", str(NOMINAL_PATH)])


def test_ring_supply_checks_the_run_frequency(monkeypatch):
    module = types.ModuleType("benches.fits")
    module.corner_from_environment = lambda: None
    results = []
    module.ring_supply = lambda folder, corner, cases: results
    monkeypatch.setitem(sys.modules, "benches.fits", module)
    plant = Plant(copy.deepcopy(NOMINAL))
    settings = [(8, 0), (12, 1024)]
    states = {setting: stand_in_state(NOMINAL_PATH, *setting) for setting in settings}
    results[:] = [{"current_a": 1e-3, "power_w": 1.8e-3, "frequency_hz": bench.frequency(setting)}
                  for setting in settings]
    assert bench.ring_supply(None, plant, settings, states)[(12, 1024)]["current_a"] == 1e-3
    results[1] = dict(results[1], frequency_hz=1.05 * bench.frequency(settings[1]))
    with pytest.raises(bench.BenchError, match="n12_f1024"):
        bench.ring_supply(None, plant, settings, states)
    del results[1]
    with pytest.raises(bench.BenchError, match="2 cases"):
        bench.ring_supply(None, plant, settings, states)


def test_sample_run_prints_spur_only(folder, harness, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    bench.main(["--params", str(NOMINAL_PATH)])
    printed = figures(capsys.readouterr().out)
    assert "spur_dbc" in printed and "spur_gain_error_pct" in printed
    assert "jitter_ps" not in printed and "lock_time_us" not in printed
    for name in ("fits", "cold_starts", "tracking", "spur", "total"):
        assert f"time_{name}_s" in printed


# ----------------------------------------------------------------------------
# Mismatch sample
# ----------------------------------------------------------------------------

def test_sample_fits_the_cold_start_blocks_and_runs_its_spur_cases(folder, harness, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    module = types.ModuleType("benches.fits")
    asked = []
    module.fit_sample = lambda work, settings: asked.append(list(settings)) or copy.deepcopy(NOMINAL)
    module.fit_all = lambda work: pytest.fail("a sample runs its own fit entry")
    monkeypatch.setitem(sys.modules, "benches.fits", module)
    started = []
    harness.cold_start = lambda params_path, cases=None, **options: started.append(cases) or stand_in_cases(
        params_path, cases=cases)
    bench.main([])
    printed = figures(capsys.readouterr().out)
    assert asked == [bench.SAMPLE_SPUR]
    assert [(case["n"], case["frac"]) for case in started[0]] == bench.SAMPLE_SPUR
    assert printed["spur_dbc"] < -20


# ----------------------------------------------------------------------------
# Tracked gain
# ----------------------------------------------------------------------------

def test_spur_gain_error_known_answer():
    plant = Plant(copy.deepcopy(NOMINAL))
    state = stand_in_state(NOMINAL_PATH, 12, 1)
    table = bench.dtc_table(plant, state["trim"])
    best = bench.lms.least_squares_gain(table, 12, 1, state["gain"])
    for factor in (1.02, 0.98):
        state["tracked_gain"] = int(round(best * factor * 256))
        assert bench.spur_gain_error(plant, (12, 1), state) == pytest.approx(100 * (factor - 1), abs=0.02)


def test_tracked_gain_off_an_integer_is_the_cold_starts():
    assert bench.tracked_gain((12, 16384), {"gain": 54000}) == 54000
    assert bench.tracked_gain((16, 0), {"gain": 0}) == 0


def test_tracked_gain_without_a_plant_fails(tmp_path):
    state = {"gain": 54000, "gain_fine": 54000 << 16, "lms_mean": 0x8000, "plant_file": tmp_path / "none.pickle"}
    with pytest.raises(bench.BenchError, match="n12_f1"):
        bench.tracked_gain((12, 1), state)


def trace(tmp_path, gain):
    time_us = 0.02 * np.arange(len(gain))
    path = tmp_path / "trace.npz"
    np.savez(path, time_us=time_us, gain=np.asarray(gain, float))
    return path


def test_settling_is_read_against_the_tracked_gain(tmp_path, monkeypatch):
    # 1000 at first, 1100 from 40 us: settled at 40 us against 1100, at 0 against 1000
    gain = np.where(np.arange(15000) < 2000, 1000.0, 1100.0)
    state = {"trace_file": trace(tmp_path, gain), "locked_at_us": 0.0, "tracked_gain": 1100}
    assert bench.settle_to_tracked((12, 1), state) == pytest.approx(40.0, abs=0.03)
    assert state["lms_settled"] == 1
    state["tracked_gain"] = 1000
    settle = bench.settle_to_tracked((12, 1), state)
    assert state["lms_settled"] == 0 and settle == pytest.approx(300.0, abs=0.03)


def test_settling_without_a_trace_fails(tmp_path):
    state = {"trace_file": tmp_path / "missing.npz", "locked_at_us": 0.0, "tracked_gain": 1100}
    with pytest.raises(bench.BenchError, match="trace"):
        bench.settle_to_tracked((12, 1), state)


# ----------------------------------------------------------------------------
# Every-code DTC table against the sign-off table
# ----------------------------------------------------------------------------

def test_table_subset_reads_the_same_runs():
    codes = list(range(0, 256, 16)) + [255]
    reduced = bench.table_subset(NOMINAL, codes)
    for trim, table in reduced["dtc"]["trims"].items():
        full = dict(zip(NOMINAL["dtc"]["trims"][trim]["codes"], NOMINAL["dtc"]["trims"][trim]["delay"]))
        assert table["codes"] == codes
        assert table["delay"] == [full[code] for code in codes]
    assert NOMINAL["dtc"]["trims"][trim]["codes"] != codes
    with pytest.raises(bench.BenchError, match="no run at codes"):
        bench.table_subset(NOMINAL, [0, 4, 255])


def test_every_code_run_prints_the_spur_difference(folder, harness, capsys, monkeypatch):
    module = types.ModuleType("benches.fits")
    module.TABLE_CODES = list(range(0, 256, 16)) + [255]
    monkeypatch.setitem(sys.modules, "benches.fits", module)
    monkeypatch.setenv(bench.EVERY_CODE_VARIABLE, "1")
    bench.main(["--params", str(NOMINAL_PATH)])
    printed = figures(capsys.readouterr().out)
    differences = {name: value for name, value in printed.items() if name.startswith("spur_table_diff_n")}
    assert len(differences) == len(bench.SPUR_N) * len(bench.SPUR_FRACS)
    assert printed["spur_table_diff_max_db"] == max(differences.values(), key=abs)
    assert printed["spur_every_code_dbc"] == printed["spur_dbc"]
    assert any(value != 0 for value in differences.values())

    # the same codes give no difference
    module.TABLE_CODES = NOMINAL["dtc"]["trims"]["2"]["codes"]
    bench.main(["--params", str(NOMINAL_PATH)])
    same = figures(capsys.readouterr().out)
    assert same["spur_table_diff_max_db"] == 0
