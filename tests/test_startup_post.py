# ============================================================================
# test_startup_post.py          Settled-current file of the start-up bench
# ============================================================================

import pytest

from benches.measure import MeasureError
from benches.startup_post import read_finals


def test_reads_three_currents(tmp_path):
    path = tmp_path / "startup_final.txt"
    path.write_text("finals[0] = 1.0624e-05\nfinals[1] = 1.0613e-05\nfinals[2] = 2.1e-05\n")
    assert list(read_finals(path)) == pytest.approx([1.0624e-05, 1.0613e-05, 2.1e-05])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_finals(tmp_path / "startup_final.txt")


def test_short_or_garbled_file_fails(tmp_path):
    path = tmp_path / "startup_final.txt"
    path.write_text("finals[0] = 1.0624e-05\nfinals[1] = 1.0613e-05\n")
    with pytest.raises(MeasureError):
        read_finals(path)
    path.write_text("finals[0] = 1.0624e-05\nfinals[1] = nan\nfinals[2] = 2.1e-05\n")
    with pytest.raises(MeasureError):
        read_finals(path)
    path.write_text("finals[0] 1.0624e-05\nfinals[1] = 1.0613e-05\nfinals[2] = 2.1e-05\n")
    with pytest.raises(MeasureError):
        read_finals(path)
