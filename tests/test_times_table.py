# ============================================================================
# test_times_table.py          README bench-time table from run folders
# ============================================================================

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("times_table", ROOT / "doc/times_table.py")
times_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(times_table)


def run(top, parts, seconds):
    folder = top.joinpath(*parts)
    folder.mkdir(parents=True)
    for index, moment in enumerate(seconds):
        path = folder / f"file{index}.txt"
        path.write_text("x")
        os.utime(path, (moment, moment))
    return folder


def test_span_is_first_to_last_file(tmp_path):
    folder = run(tmp_path, ["spec", "loop", "tt"], [1000.0, 1600.0, 1300.0])
    assert times_table.span_minutes(folder) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [((2.0, "tt"), (7.0, "ff_cold")), ((7.0, "ff_cold"), (2.0, "tt"))])
def test_tally_keeps_longest_in_either_order(order):
    runs = [("model", point, minutes) for minutes, point in order]
    assert times_table.tally(runs) == {"model": [2, 9.0, 7.0, "ff_cold"]}


def test_fault_runs_are_labelled(tmp_path):
    run(tmp_path, ["spec", "model", "tt"], [0.0, 60.0])
    run(tmp_path, ["faults", "lpf_c2_plates", "spec", "model", "tt"], [0.0, 120.0])
    labels = sorted(label for label, _, _ in times_table.run_folders(tmp_path))
    assert labels == ["fault lpf_c2_plates", "model"]


def test_empty_folder_fails(tmp_path):
    with pytest.raises(times_table.TimesError):
        times_table.run_folders(tmp_path)


def test_run_with_one_file_fails(tmp_path):
    folder = run(tmp_path, ["spec", "ring", "tt"], [0.0])
    with pytest.raises(times_table.TimesError):
        times_table.span_minutes(folder)
