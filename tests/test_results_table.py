# ============================================================================
# test_results_table.py          README results table from values.csv
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "doc/results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)

UPPER = {"name": "jitter", "figure": "model.jitter_ps", "max": 15, "unit": "ps"}
LOWER = {"name": "range_high", "figure": "ring.f_high_mhz", "min": 800, "unit": "MHz"}
BAND  = {"name": "dtc_full_scale", "figure": "dtc.full_scale_ns", "min": 2.6, "max": 5.4, "unit": "ns"}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


# worst at each corner, both orders

@pytest.mark.parametrize("order", [(4.0, 7.0), (7.0, 4.0)])
def test_upper_limit_keeps_larger(order):
    values = [("tt", order[0]), ("tt", order[1])]
    assert results_table.worst_by_corner(UPPER, values) == {"tt": 7.0}


@pytest.mark.parametrize("order", [(900.0, 1800.0), (1800.0, 900.0)])
def test_lower_limit_keeps_smaller(order):
    values = [("ss_hot", order[0]), ("ss_hot", order[1])]
    assert results_table.worst_by_corner(LOWER, values) == {"ss_hot": 900.0}


@pytest.mark.parametrize("order", [(3.0, 5.2), (5.2, 3.0)])
def test_band_keeps_nearer_edge(order):
    values = [("ff_cold", order[0]), ("ff_cold", order[1])]
    assert results_table.worst_by_corner(BAND, values) == {"ff_cold": 5.2}


def test_verdict_names_missed_corners():
    worst = {"tt": 4.0, "ss_hot": 16.0, "ff_cold": 3.0}
    assert results_table.verdict(UPPER, worst, {"jitter"}) == "missed at ss_hot, pending"
    assert results_table.verdict(UPPER, {"tt": 4.0}, set()) == "met"


# values.csv read back

def test_reads_corners_and_samples(tmp_path):
    path = write(tmp_path, ["jitter,tt,4.2,ps,configured", "jitter,\"tt, seed 3\",6.5,ps,configured",
                            "jitter,ss_hot,7.4,ps,configured"])
    values = results_table.read_values(path)
    assert results_table.worst_by_corner(UPPER, values["jitter"]) == {"tt": 6.5, "ss_hot": 7.4}


@pytest.mark.parametrize("text", ["nan-ish", "nan", ""])
def test_garbled_value_fails(tmp_path, text):
    path = write(tmp_path, [f"jitter,tt,{text},ps,configured"])
    with pytest.raises(results_table.TableError):
        results_table.read_values(path)


def test_unknown_corner_fails(tmp_path):
    path = write(tmp_path, ["jitter,nokit_corner,4.2,ps,configured"])
    with pytest.raises(results_table.TableError):
        results_table.read_values(path)


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\njitter,4.2\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(path)
