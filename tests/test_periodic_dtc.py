# ============================================================================
# test_periodic_dtc.py          The DTC run in the loop's code order and its correction
# ============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from benches import fits, loop, loop_bench
from benches.loop import BenchError
from model import step
from model.accumulator import run as accumulate
from model.timedomain import Plant

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = json.loads((CASES / "params_nominal.json").read_text())
CORNER = fits.Corner("tt", 1.8, 27.0, "header.spice", "cells.spice")
GAIN = 233 * 256


# ----------------------------------------------------------------------------
# Code order and sources
# ----------------------------------------------------------------------------

def test_sequence_follows_the_accumulator_then_runs_in_reverse():
    codes, ordered = loop.periodic_sequence(GAIN)
    assert ordered == loop.PERIODIC_WARM + loop.PERIODIC_READ
    assert len(codes) == ordered + 4
    assert codes[:4] == [233, 174, 117, 58]
    assert codes[ordered:] == codes[ordered - 4:ordered][::-1]


def test_sequence_with_a_read_of_part_periods_fails():
    with pytest.raises(BenchError):
        loop.periodic_sequence(GAIN, read=6)
    with pytest.raises(BenchError):
        loop.periodic_sequence(GAIN, read=4)


def pwl(line):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_code_sources_change_at_each_reference_fall():
    lines = loop.code_sources(1.8, [0, 255, 1], 3e-9)
    assert len(lines) == 8
    time, value = pwl(lines[0])
    assert value[0] == 0.0 and value[-1] == 1.8 and len(time) == 3
    assert (time[1] + time[2]) / 2 == pytest.approx(3e-9 + 10e-9 + loop.REF_BUFFER_DELAY)
    time, value = pwl(lines[1])
    assert list(value) == [0.0, 0.0, 1.8, 1.8, 0.0]
    assert (time[3] + time[4]) / 2 == pytest.approx(3e-9 + 30e-9 + loop.REF_BUFFER_DELAY)
    assert time[4] - time[3] == pytest.approx(loop.SOURCE_EDGE)


def test_periodic_deck_drives_the_code_through_buf_2():
    codes, _ = loop.periodic_sequence(GAIN)
    text = loop.periodic_deck(CORNER, 5, codes)
    assert text.count("sky130_fd_sc_hd__buf_2") == 8
    assert "rcode0 " not in text and "1k" in text
    assert "vtrim0 trim0_src 0 1.8" in text and "vtrim1 trim1_src 0 0" in text and "vtrim2 trim2_src 0 1.8" in text
    assert text.count("vref ") == 1 and " 2e-08)" in text
    stop = float(text.split("tran 5e-12 ")[1].split()[0])
    assert stop == pytest.approx(loop.PERIODIC_FIRST + (len(codes) - 0.5) * 20e-9)


def test_periodic_deck_without_the_fit_pins_fails(monkeypatch):
    monkeypatch.setattr(fits, "dtc_body", lambda corner: ["xdtc a b c gs_dtc"])
    with pytest.raises(BenchError):
        loop.periodic_deck(CORNER, 5, [1, 2, 3])


# ----------------------------------------------------------------------------
# Delays and correction
# ----------------------------------------------------------------------------

def traces(delays, missing=None, extra=None):
    time = np.arange(0, loop.PERIODIC_FIRST + len(delays) * 20e-9, 5e-12)
    rises = loop.PERIODIC_FIRST + 20e-9 * np.arange(len(delays))
    ref = np.where(((time - loop.PERIODIC_FIRST) % 20e-9 < 10e-9) & (time >= loop.PERIODIC_FIRST - 1e-12), 1.8, 0.0)
    refd = np.zeros_like(time)
    for cycle, (rise, delay) in enumerate(zip(rises, delays)):
        if cycle != missing:
            refd[(time >= rise + delay) & (time < rise + 10e-9)] = 1.8
    if extra is not None:
        refd[(time >= rises[extra] + 12e-9) & (time < rises[extra] + 13e-9)] = 1.8
    return time, ref, refd


def test_periodic_delays_known_answer():
    delays = [3.2e-9, 4.1e-9, 2.9e-9]
    measured = loop.periodic_delays(*traces(delays), 1.8, 3)
    assert measured == pytest.approx(delays, abs=6e-12)


def test_periodic_delays_with_a_lost_or_extra_edge_fail():
    delays = [3.2e-9, 4.1e-9, 2.9e-9]
    with pytest.raises(BenchError):
        loop.periodic_delays(*traces(delays, missing=1), 1.8, 3)
    with pytest.raises(BenchError):
        loop.periodic_delays(*traces(delays, extra=0), 1.8, 3)
    with pytest.raises(BenchError):
        loop.periodic_delays(*traces(delays), 1.8, 4)


def table(code):
    return 2.5e-9 + code * 7e-12


def readings(shift):
    codes, ordered = loop.periodic_sequence(GAIN)
    delays = np.array([table(code) + shift(code, cycle) for cycle, code in enumerate(codes)])
    return codes, delays, ordered


def test_correction_known_answer_and_between_codes():
    codes, delays, ordered = readings(lambda code, cycle: (code - 116) * 0.05e-12)
    correction, found = loop.periodic_correction(codes, delays, ordered, table)
    # the shaped truncation dithers each phase's code by one
    assert {58, 116, 174, 233} <= set(found) <= {58, 59, 116, 117, 174, 175, 233, 234}
    for code, reading in found.items():
        assert reading["correction"] == pytest.approx((code - 116) * 0.05e-12, abs=1e-16)
    assert correction[145] == pytest.approx(29 * 0.05e-12, abs=1e-16)
    assert correction[255] == pytest.approx(correction[max(found)]) and correction[0] == pytest.approx(correction[58])
    assert found[174]["delay"] == pytest.approx(table(174) + 58 * 0.05e-12)


def test_correction_reads_only_the_loop_order():
    # the warm-up and the reversed tail are 9 ps off and must not show
    codes, delays, ordered = readings(
        lambda code, cycle: 9e-12 if cycle < loop.PERIODIC_WARM or cycle >= loop.PERIODIC_WARM + loop.PERIODIC_READ
        else 2e-12)
    correction, found = loop.periodic_correction(codes, delays, ordered, table)
    assert all(reading["correction"] == pytest.approx(2e-12, abs=1e-16) for reading in found.values())


def test_correction_of_a_dtc_still_drifting_fails():
    codes, delays, ordered = readings(lambda code, cycle: 0.3e-12 * cycle)
    with pytest.raises(BenchError, match="steady"):
        loop.periodic_correction(codes, delays, ordered, table)


def test_correction_of_garbled_readings_fails():
    codes, delays, ordered = readings(lambda code, cycle: 0.0)
    with pytest.raises(BenchError):
        loop.periodic_correction(codes, delays[:-1], ordered, table)
    with pytest.raises(BenchError):
        loop.periodic_correction(codes, delays, len(codes) + 1, table)


def test_predecessors_known_answer():
    found = loop.predecessors([10, 20, 10, 30, 10], [1.0, 2.0, 3.0, 4.0, 5.0], 1)
    assert found == {(10, 20): 3.0, (10, 30): 5.0, (20, 10): 2.0, (30, 10): 4.0}
    assert (20, 10) not in loop.predecessors([10, 20, 10, 30, 10], [1.0, 2.0, 3.0, 4.0, 5.0], 2)


# ----------------------------------------------------------------------------
# The model's correction
# ----------------------------------------------------------------------------

def test_plant_takes_a_correction_per_code_at_one_trim():
    extra = np.zeros(256)
    extra[117] = 4e-12
    plain, corrected = Plant(copy.deepcopy(NOMINAL)), Plant(copy.deepcopy(NOMINAL), dtc_correction={4: extra})
    assert corrected.dtc_delay(117, 4) - plain.dtc_delay(117, 4) == pytest.approx(4e-12, abs=1e-18)
    assert corrected.dtc_delay(116, 4) == plain.dtc_delay(116, 4)
    assert corrected.dtc_delay(117, 5) == plain.dtc_delay(117, 5)
    with pytest.raises(ValueError):
        Plant(copy.deepcopy(NOMINAL), dtc_correction={4: extra[:255]})
    with pytest.raises(ValueError):
        Plant(copy.deepcopy(NOMINAL), dtc_correction={4: np.full(256, np.nan)})


def model_start():
    plant = Plant(copy.deepcopy(NOMINAL))
    target = 12.25 / 20e-9
    lock = step.lock_vctrl(plant, 8, target)
    gain = int(round(1 / target / plant.dtc_lsb(4) * 256))
    return step.StepStart(n_int=12, frac=16384, band=8, trim=4, gain=gain, cpcode=8, bbtrim=6,
                          preset_vctrl=lock, lock_vctrl=lock)


def test_a_correction_at_one_phase_shows_in_the_pattern():
    start = model_start()
    plain = step.run(copy.deepcopy(NOMINAL), start, 200)
    codes = [step.Accumulator(12, 16384, start.gain).step()[1]]
    extra = np.zeros(256)
    extra[codes[0]] = 6e-12
    shifted = step.run(copy.deepcopy(NOMINAL), start, 200, dtc_correction={4: extra})
    difference = loop_bench.pattern(shifted, plain, (120, 160))[0]
    assert difference == pytest.approx(6e-12, rel=0.25)
    offset = step.run(copy.deepcopy(NOMINAL), start, 200, dtc_correction={4: np.full(256, 15e-12)})
    assert loop_bench.pattern(offset, plain, (120, 160))[0] < 0.5e-12


# ----------------------------------------------------------------------------
# Settling bench on a synthetic run
# ----------------------------------------------------------------------------

def settling_figures(monkeypatch, tmp_path, capsys, run_correction, offset=0.0):
    """The settling bench's printed figures, its run the model itself with run_correction, plus offset.

    The bench's periodic DTC run gives 5 ps at the code of residue 0.
    """
    params = copy.deepcopy(NOMINAL)
    params["noise"] = loop_bench.NOISELESS
    params["delays"].setdefault("fb_stage", 50e-12)
    plant = Plant(params)
    gain = int(round(1 / loop_bench.LOOP_HZ / plant.dtc_lsb(4) * 256))
    state = dict(band=8, vctrl=step.lock_vctrl(plant, 8, loop_bench.LOOP_HZ), trim=4, gain=gain, cpcode=8, bbtrim=6)
    extra = np.zeros(256)
    extra[step.Accumulator(12, 16384, gain).step()[1]] = 5e-12
    monkeypatch.setattr(loop_bench, "prepare", lambda folder, clock: (params, state))
    monkeypatch.setattr(loop_bench.fits, "corner_from_environment", lambda: CORNER)
    monkeypatch.setattr(loop_bench.deck, "periodic_dtc", lambda folder, corner, trim, gain, table: extra)

    def settle_run(folder, vdd, state, rise, curve, divider_delay, stage_delay, static):
        start = loop_bench.step_start(state, {"lock_vctrl": state["vctrl"], "initial_error": 1e-9})
        errors = step.run(params, start, 140, dtc_correction={4: extra * run_correction}) + offset
        codes = accumulate(12, 16384, state["gain"], 140)[1]
        return dict(errors=np.column_stack([np.arange(140) * 20e-9, errors]), lock_vctrl=state["vctrl"],
                    initial_error=1e-9, pattern_cycles=(100, 140), codes=codes)
    monkeypatch.setattr(loop_bench.deck, "settle_run", settle_run)
    loop_bench.settling_bench(tmp_path, 1.8)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_settling_bench_prints_no_pattern_against_its_own_model(monkeypatch, tmp_path, capsys):
    printed = settling_figures(monkeypatch, tmp_path, capsys, 1.0, 15e-12)
    assert float(printed["pattern_difference_ps"]) == pytest.approx(0.0, abs=0.01)
    assert printed["pattern_cycles"] == "100 140"
    assert printed["pattern_residues"] == "0 16384 32768 49152"
    assert printed["pattern_code_mismatch"] == "0" and printed["pattern_code_delay_ps"] == "0.00 0.00 0.00 0.00"
    assert "time_periodic_dtc_s" in printed


def test_settling_bench_prints_the_pattern_the_model_lacks(monkeypatch, tmp_path, capsys):
    printed = settling_figures(monkeypatch, tmp_path, capsys, 0.0)
    assert float(printed["pattern_difference_ps"]) == pytest.approx(5.0, rel=0.25)
    run = [float(value) for value in printed["pattern_run_ps"].split()]
    model = [float(value) for value in printed["pattern_model_ps"].split()]
    assert np.argmax(np.abs(np.subtract(run, model))) == 0


# ----------------------------------------------------------------------------
# The run's codes against the model's
# ----------------------------------------------------------------------------

def test_code_difference_by_residue_known_answer():
    codes = list(accumulate(12, 16384, GAIN, 48)[1])
    codes[41] += 1
    codes[45] += 1
    codes[46] -= 2
    mismatch, by_residue = loop_bench.code_difference(codes, GAIN, (8, 48), lambda code: code * 7e-12)
    assert mismatch == 3
    assert by_residue == pytest.approx([0.0, 1.4e-12, -1.4e-12, 0.0])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.code_difference(codes[:40], GAIN, (8, 48), lambda code: 0.0)


def test_launched_codes_sampled_at_each_reference_rise(tmp_path):
    time = np.arange(0, 60e-9, 10e-12)
    codes = [0b10110001, 0b01001110, 0b11111111]
    columns = []
    for bit in range(8):
        level = np.zeros_like(time)
        for cycle, code in enumerate(codes):
            inside = (time >= cycle * 20e-9 + 1e-9) & (time < cycle * 20e-9 + 20e-9)
            level[inside] = 1.8 * ((code >> bit) & 1)
        columns += [time, level]
    np.savetxt(tmp_path / "codes.txt", np.column_stack(columns))
    edges = np.array([5e-9, 25e-9, 45e-9])
    assert list(loop.launched_codes(tmp_path / "codes.txt", edges, 1.8)) == codes
    rise = time[np.argmax(columns[1] > 0.9)]
    with pytest.raises(BenchError, match="between levels"):
        loop.launched_codes(tmp_path / "codes.txt", np.array([rise - 5e-12]), 1.8)
