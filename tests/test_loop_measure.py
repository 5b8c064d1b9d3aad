# ============================================================================
# test_loop_measure.py          Known-answer tests of the loop bench readings
# ============================================================================

import numpy as np
import pytest

from benches import loop
from benches.behavioural import loop as behavioural
from benches.behavioural.loop import reference_delay
from benches.loop import BenchError
from benches.measure import MeasureError, crossings, read_columns


def record(path, fb_edge, refd_edge, stop=40e-9, step=5e-12):
    """A wrdata file of ref, refd, fb and vctrl; ref falls at 2 ns and rises at 12 ns."""
    time = np.arange(0, stop, step)
    ref = np.where((time < 2e-9) | (time >= 12e-9), 1.8, 0.0)
    refd = np.where(time >= refd_edge, 1.8, 0.0)
    fb = np.where(time >= fb_edge, 1.8, 0.0)
    vctrl = np.full_like(time, 0.9)
    columns = []
    for trace in (ref, refd, fb, vctrl):
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))
    return path


def edges(path, start=2e-9):
    time, (ref, refd, fb, vctrl) = read_columns(path, 4)
    return loop.started(time, ref, refd, 1.8, start)[1], crossings(time, fb, 0.9)


def test_first_error_sign(tmp_path):
    late = record(tmp_path / "late.txt", fb_edge=15e-9, refd_edge=16e-9)
    early = record(tmp_path / "early.txt", fb_edge=16e-9, refd_edge=15.25e-9)
    assert loop.first_error(*edges(late)) == pytest.approx(1e-9, abs=6e-12)
    assert loop.first_error(*edges(early)) == pytest.approx(-0.75e-9, abs=6e-12)


def test_first_error_ignores_edges_before_start(tmp_path):
    # a refd edge at 1 ns, before the reference starts at 2 ns, is no edge
    early_only = record(tmp_path / "early.txt", fb_edge=15e-9, refd_edge=1e-9)
    with pytest.raises(BenchError):
        loop.first_error(*edges(early_only))


def test_first_error_needs_fb(tmp_path):
    path = record(tmp_path / "r.txt", fb_edge=1.0, refd_edge=16e-9)
    with pytest.raises(BenchError):
        loop.first_error(*edges(path))


def test_first_error_needs_fb_within_half_period():
    with pytest.raises(BenchError):
        loop.first_error(np.array([30e-9]), np.array([15e-9]))
    assert loop.first_error(np.array([30e-9]), np.array([21e-9, 50e-9])) == pytest.approx(9e-9)


def test_initial_error_window():
    loop.check_initial_error(1.2e-9)
    loop.check_initial_error(0.8e-9)
    for error in (0.7e-9, 1.3e-9, -1e-9, 0.5e-9, 2e-9):
        with pytest.raises(BenchError):
            loop.check_initial_error(error)


def test_missing_refd_edge_fails():
    ref = np.arange(36) * 20e-9 + 11e-9
    loop.check_edges(ref, ref + 2e-9)
    with pytest.raises(BenchError):
        loop.check_edges(ref, np.delete(ref, 17) + 2e-9)
    with pytest.raises(BenchError):
        loop.check_edges(np.delete(ref, 17), ref + 2e-9)


# ----------------------------------------------------------------------------
# Whole report on a synthetic run
# ----------------------------------------------------------------------------

STEP = 20e-12
START = 1e-9
STATIC = -40e-12


def loop_record(path, errors, skip=None, startup=False, start=START):
    """A run whose fb edge k leads refd edge k by errors[k], in wrdata form; ref first falls at start."""
    cycles = len(errors)
    time = np.arange(0, start + cycles * 20e-9, STEP)
    ref_rise = start + 10e-9 + 20e-9 * np.arange(cycles)
    ref = np.where((time > start) & ((time - start) % 20e-9 < 10e-9), 0.0, 1.8)
    refd = np.zeros_like(time)
    fb = np.zeros_like(time)
    # linear 100 ps edges, so that the crossings fall between the points
    pulse = lambda start: 1.8 * np.clip(np.minimum(time - start, start + 5e-9 - time) / 100e-12 + 0.5, 0.0, 1.0)
    for k, rise in enumerate(ref_rise):
        if k != skip:
            refd = np.maximum(refd, pulse(rise + 2e-9))
        fb = np.maximum(fb, pulse(rise + 2e-9 - errors[k]))
    if startup:
        # a refd edge from the start-up state, after the source's first fall
        refd[(time >= start + 0.04e-9) & (time < start + 2e-9)] = 1.8
    vctrl = np.full_like(time, 0.866)
    np.savetxt(path, np.column_stack([column for trace in (ref, refd, fb, vctrl) for column in (time, trace)]),
               fmt="%.6e")
    return path


def settling(cycles=36, initial=1e-9, final=40e-12, tau=3.0):
    return final + (initial - final) * np.exp(-np.arange(cycles) / tau)


def figures(output):
    return dict(line.split(" = ") for line in output.strip().splitlines())


def test_report_of_a_settling_run(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", settling())
    loop.report(tmp_path, path, 1.8, STATIC, "test")
    printed = figures(capsys.readouterr().out)
    assert float(printed["initial_error_ps"]) == pytest.approx(1000, abs=25)
    assert printed["locked"] == "1"
    # 960 ps x exp(-k / 3) falls under the window's limits from cycle 13
    assert printed["settled_cycle"] == "13"
    assert float(printed["phase_mean_ps"]) == pytest.approx(-40, abs=5)
    assert printed["count_ref"] == printed["count_fb"] == "20"


def test_report_skips_a_startup_refd_edge(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", settling(), startup=True)
    loop.report(tmp_path, path, 1.8, STATIC, "test")
    printed = figures(capsys.readouterr().out)
    assert float(printed["initial_error_ps"]) == pytest.approx(1000, abs=25)
    assert printed["locked"] == "1"


def test_report_of_a_run_still_settling(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", settling(tau=12.0))
    loop.report(tmp_path, path, 1.8, STATIC, "test")
    printed = figures(capsys.readouterr().out)
    assert printed["locked"] == "0"
    assert printed["settled_cycle"] == "none"
    assert float(printed["phase_pp_ps"]) > 100


def test_report_counts_from_a_later_reference_start(tmp_path, capsys):
    # A start-up refd edge 0.04 ns after a first fall at 6.65 ns is skipped
    # only when the report is told that start.
    path = loop_record(tmp_path / "loop.txt", settling(), startup=True, start=6.65e-9)
    loop.report(tmp_path, path, 1.8, STATIC, "test", 6.65e-9)
    printed = figures(capsys.readouterr().out)
    assert float(printed["initial_error_ps"]) == pytest.approx(1000, abs=25)
    assert printed["settled_cycle"] == "13"


def test_report_with_a_lost_refd_edge_fails(tmp_path):
    path = loop_record(tmp_path / "loop.txt", settling(), skip=25)
    with pytest.raises(BenchError):
        loop.report(tmp_path, path, 1.8, STATIC, "test")


def test_report_from_the_wrong_initial_error_fails(tmp_path):
    path = loop_record(tmp_path / "loop.txt", settling(initial=-1e-9))
    with pytest.raises(BenchError):
        loop.report(tmp_path, path, 1.8, STATIC, "test")


def test_report_of_a_garbled_record_fails(tmp_path):
    path = loop_record(tmp_path / "loop.txt", settling())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        loop.report(tmp_path, path, 1.8, STATIC, "test")
    with pytest.raises(MeasureError):
        loop.report(tmp_path, tmp_path / "absent.txt", 1.8, STATIC, "test")


# ----------------------------------------------------------------------------
# Behavioural run and ngspice log
# ----------------------------------------------------------------------------

def test_behavioural_reference_delay():
    assert reference_delay("* title\n.param ref_delay = 1.0003n\n") == pytest.approx(1.0003e-9)
    with pytest.raises(BenchError):
        reference_delay("* title\n.param ref_delay = 1.0003\n")


def test_behavioural_bench_reports_at_zero_static_error(tmp_path, monkeypatch, capsys):
    # The bench's own call of report, with the deck's reference delay, on a
    # record that settles to 0 ps: it locks, and a record settling to 40 ps
    # does not.
    for final, locked in ((0.0, "1"), (40e-12, "0")):
        delay = reference_delay(behavioural.DECK.read_text())
        monkeypatch.setattr(behavioural, "simulate", lambda folder, text, name: (
            loop_record(folder / "loop_beh.txt", settling(final=final), startup=True, start=delay), []))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_VDD", "1.8")
        monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
        monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
        behavioural.main()
        assert figures(capsys.readouterr().out)["locked"] == locked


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


# ----------------------------------------------------------------------------
# Settling run's report: averaged errors and a second window
# ----------------------------------------------------------------------------

PATTERN = np.tile([12e-12, -12e-12, 6e-12, -6e-12], 20)


def test_report_holds_through_a_four_cycle_pattern(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", settling(70) + PATTERN[:70])
    run = loop.report(tmp_path, path, 1.8, STATIC, "test", hold=True)
    printed = figures(capsys.readouterr().out)
    assert printed["locked"] == "1"
    assert printed["settled_cycle"] == "13"
    assert float(printed["phase_raw_pp_ps"]) > 24 and float(printed["hold_pp_ps"]) < 0.5
    assert float(printed["hold_mean_ps"]) == pytest.approx(-40, abs=1)
    assert run["pattern_cycles"] == (13, 53)


def test_report_without_its_second_window_is_not_locked(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", settling(50) + PATTERN[:50])
    run = loop.report(tmp_path, path, 1.8, STATIC, "test", hold=True)
    printed = figures(capsys.readouterr().out)
    assert printed["locked"] == "0" and printed["settled_cycle"] == "none"
    assert printed["hold_pp_ps"] == "none"
    assert run["pattern_cycles"] == (10, 50)


def test_report_of_the_raw_errors_refuses_the_pattern(tmp_path, capsys):
    path = loop_record(tmp_path / "loop.txt", settling(70) + PATTERN[:70])
    loop.report(tmp_path, path, 1.8, STATIC, "test")
    assert figures(capsys.readouterr().out)["locked"] == "0"


def test_settle_run_goes_on_until_the_second_window_holds(tmp_path, monkeypatch, capsys):
    # the synthetic run is written in 5-cycle chunks, as ngspice pauses
    errors = settling(70) + PATTERN[:70]
    monkeypatch.setattr(loop, "build_ctrl", lambda folder, state: None)
    monkeypatch.setattr(loop, "settle_deck", lambda *args: "")
    written = []

    def simulate_in_chunks(folder, text, name, pauses, record, settled, limit, final):
        for cycles in range(25, 71, 5):
            path = loop_record(folder / "settle.txt", errors[:cycles])
            written.append(cycles)
            if settled():
                break
        time = np.loadtxt(path)[:, 0]
        np.savetxt(folder / "controls.txt", np.column_stack([time, np.full(time.size, 1.8), time, 0 * time]))
        np.savetxt(folder / "codes.txt", np.column_stack([column for _ in range(8) for column in (time, 0 * time)]))
        return []
    monkeypatch.setattr(loop, "simulate_in_chunks", simulate_in_chunks)
    run = loop.settle_run(tmp_path, 1.8, {}, 1e-9, None, 0.0, 0.0, STATIC)
    printed = figures("\n".join(line for line in capsys.readouterr().out.splitlines() if " = " in line))
    assert written[-1] == 55
    assert printed["settled_cycle"] == "13" and printed["locked"] == "1"
    assert float(printed["time_second_window_s"]) >= 0
    assert list(run["codes"]) == [0] * 55
