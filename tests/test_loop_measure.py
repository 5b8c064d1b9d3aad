# ============================================================================
# test_loop_measure.py          Known-answer tests of the loop bench readings
# ============================================================================

import numpy as np
import pytest

from benches import loop
from benches.loop import BenchError


def record(path, fb_edge, refd_edge, stop=40e-9, step=5e-12):
    """A wrdata file of ref, refd, fb and vctrl with one rising edge each."""
    time = np.arange(0, stop, step)
    ref = np.where(time < 2e-9, 1.8, 0.0)
    refd = np.where(time >= refd_edge, 1.8, 0.0)
    fb = np.where(time >= fb_edge, 1.8, 0.0)
    vctrl = np.full_like(time, 0.9)
    columns = []
    for trace in (ref, refd, fb, vctrl):
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_first_error_sign(tmp_path):
    late = record(tmp_path / "late.txt", fb_edge=15e-9, refd_edge=16e-9)
    early = record(tmp_path / "early.txt", fb_edge=16e-9, refd_edge=15.25e-9)
    assert loop.first_error(late, 1.8, 2e-9) == pytest.approx(1e-9, abs=6e-12)
    assert loop.first_error(early, 1.8, 2e-9) == pytest.approx(-0.75e-9, abs=6e-12)


def test_first_error_ignores_edges_before_start(tmp_path):
    # a refd edge at 1 ns, before the reference starts at 2 ns, is no edge
    early_only = record(tmp_path / "early.txt", fb_edge=15e-9, refd_edge=1e-9)
    with pytest.raises(BenchError):
        loop.first_error(early_only, 1.8, 2e-9)


def test_first_error_needs_fb(tmp_path):
    path = record(tmp_path / "r.txt", fb_edge=1.0, refd_edge=16e-9)
    with pytest.raises(BenchError):
        loop.first_error(path, 1.8, 2e-9)


def test_align_moves_reference_by_the_error(monkeypatch):
    errors = iter([0.4e-9, 1.0e-9])
    seen = []

    def run(ref_delay):
        seen.append(ref_delay)
        return ref_delay

    monkeypatch.setattr(loop, "first_error", lambda record, vdd, start: next(errors))
    assert loop.align(run, 1.8, 3e-9) == pytest.approx(3.6e-9)
    assert seen == pytest.approx([3e-9, 3.6e-9])


def test_log_reversals_and_errors():
    text = "\n".join([
        "Error: time reversal (1.121e-09->1.118311747e-09) in Icarus Shim VPI!",
        "Error: time reversal (2.0e-09->1.99e-09) in Icarus Shim VPI!",
        "some note",
    ])
    reversals, trouble = loop.read_log(text)
    assert reversals == pytest.approx([2.688253e-12, 10e-12])
    assert trouble == []
    reversals, trouble = loop.read_log(text + "\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert len(trouble) == 1
