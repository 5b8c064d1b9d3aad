# ============================================================================
# test_logic_bench.py          Tests of the logic bench's counting and readings
# ============================================================================

import json
from types import SimpleNamespace

import pytest

from tb.logic_bench import scaling_error
from tb.logic_measure import MeasureError
from tb.reset_test import OUTPUTS, unknown_bits
from tb.run_logic import count, listed_misses, run_cases
from tb.sim import SimulationError


def write(folder, case, passed, misses=()):
    record = {"case": case, "passed": passed, "misses": list(misses), "data": {}}
    (folder / f"{case}.json").write_text(json.dumps(record))


# ----------------------------------------------------------------------------
# Failure count
# ----------------------------------------------------------------------------

def test_count_passes_and_failures(tmp_path):
    write(tmp_path, "a", True)
    write(tmp_path, "b", False, ["lock after 30 us"])
    failures, lines = count(["a", "b"], tmp_path, {})
    assert failures == 1
    assert "FAIL b: lock after 30 us" in lines


def test_count_missing_case_fails(tmp_path):
    write(tmp_path, "a", True)
    failures, lines = count(["a", "b"], tmp_path, {})
    assert failures == 1
    assert any(line.startswith("MISSING b") for line in lines)


def test_count_listed_miss_is_printed_not_counted(tmp_path):
    write(tmp_path, "a", False, ["drifts"])
    failures, lines = count(["a"], tmp_path, {"a": "known drift"})
    assert failures == 0
    assert lines[0].startswith("listed miss a: drifts")


def test_count_listed_miss_that_passes_is_noted(tmp_path):
    write(tmp_path, "a", True)
    failures, lines = count(["a"], tmp_path, {"a": "known drift"})
    assert failures == 0
    assert "now passes" in lines[0]


def test_count_garbled_record_fails(tmp_path):
    (tmp_path / "a.json").write_text(json.dumps({"case": "a"}))
    failures, _ = count(["a"], tmp_path, {})
    assert failures == 1


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def test_misses_file_parsed(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\n\ncase_one  the reason here\ncase_two other reason # note\n")
    assert listed_misses(path) == {"case_one": "the reason here", "case_two": "other reason"}


def test_misses_without_reason_fail(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("case_one\n")
    with pytest.raises(SimulationError):
        listed_misses(path)


# ----------------------------------------------------------------------------
# Unknown outputs
# ----------------------------------------------------------------------------

def fake_dut(values):
    return SimpleNamespace(**{name: SimpleNamespace(value=values.get(name, "0")) for name in OUTPUTS})


def test_unknown_bits_none():
    assert unknown_bits(fake_dut({"code": "10101010"})) == set()


def test_unknown_bits_counts_each_bit():
    found = unknown_bits(fake_dut({"code": "1x0z1010", "ready": "X"}))
    assert found == {("code", 1), ("code", 3), ("ready", 0)}


# ----------------------------------------------------------------------------
# Scaling error
# ----------------------------------------------------------------------------

def scaling_record(*runs):
    """Samples of (state, gain) pairs, run after run."""
    samples = [SimpleNamespace(state=state, gain=gain) for run in runs for state, gain in run]
    return SimpleNamespace(record=SimpleNamespace(samples=samples))


def test_scaling_error_known_answer():
    # N = 12, F = 1/65536 calibrates at 11.875 + 1/4096
    scaled = 40000 * (11.875 + 16 / 65536) / (12 + 1 / 65536)
    loop = scaling_record([(8, 40000), (9, 40000), (9, 40000), (10, scaled * 1.001), (11, scaled)])
    assert scaling_error(loop, 12, 1) == pytest.approx(0.001, abs=1e-6)


def test_scaling_error_reads_the_scaling_after_start():
    scaled = 40000 * (11.875 + 16 / 65536) / (12 + 1 / 65536)
    aborted = [(9, 50000), (9, 50000), (1, 50000)]
    complete = [(9, 40000), (10, scaled * 0.998)]
    loop = scaling_record(aborted, complete)
    assert scaling_error(loop, 12, 1, start=3) == pytest.approx(-0.002, abs=1e-6)
    earlier = 50000 * (11.875 + 16 / 65536) / (12 + 1 / 65536)
    assert scaling_error(loop, 12, 1) == pytest.approx(scaled * 0.998 / earlier - 1)


def test_scaling_error_without_scaling_fails():
    with pytest.raises(MeasureError):
        scaling_error(scaling_record([(8, 40000), (9, 40000)]), 12, 1)
    with pytest.raises(MeasureError):
        scaling_error(scaling_record([(9, 40000), (10, 38000)]), 12, 1, start=2)


def test_run_cases_refuses_a_case_the_bench_lacks():
    with pytest.raises(SimulationError, match="no case falling_edge_counts"):
        run_cases(["falling_edge_count", "falling_edge_counts"])
