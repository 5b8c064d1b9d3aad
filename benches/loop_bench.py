# ============================================================================
# loop_bench.py          Loop benches: settling run, ten transistor cycles, model step
# ============================================================================
"""Loop benches: the settling run with the model's step, or ten cycles on transistors."""

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import fits, loop as deck, model_bench as bench
from benches.measure import MeasureError, held_window, pattern_difference
from model import params as params_module, step
from model.accumulator import Accumulator, run as accumulate
from model.timedomain import Plant

SETTING   = (deck.N_INT, deck.FRAC)
LOOP_HZ   = (deck.N_INT + deck.FRAC / 65536) / deck.REF_PERIOD

# The model carries the settling run's step on to show where it settles and
# to what static error, past the run's own end.
SETTLE_CYCLES = 300

# The loop needs the DTC's delay and gain at its one setting, not its INL,
# so the table runs every 32 codes at the trim that setting's walk rests on.
DTC_CODES = list(range(0, 256, 32)) + [255]

# The plant runs without noise here, so the noise fits are left out. Their
# group holds inert values only because the parameter check asks for it.
NOISELESS = {
    "ring": {key: {"offset_hz": [1e4, 1e7], "dbc_hz": [-300.0, -300.0]} for key in ("400", "600", "800")},
    "cp_current_a2_hz": {"white": 0.0, "flicker_corner_hz": 0.0},
    "dtc_jitter_s": 0.0,
    "ref_buffer_jitter_s": 0.0,
    "isf": {},
    "method": "not fitted: the loop bench runs the plant without noise",
}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def loop_band(f_preset):
    """The band nearest the loop's frequency at the preset level."""
    return fits.bands_near(f_preset, LOOP_HZ)


def fit_ring(folder, corner, preset_vctrl):
    """Preset frequency of every band and the tuning curve of the band nearest the loop's frequency."""
    started = time.monotonic()
    f_preset = fits.fit_ring_preset(folder, corner, preset_vctrl)
    if any(np.diff([f_preset[band] for band in range(16)]) <= 0):
        raise fits.FitError("the preset frequency does not rise with the band")
    middle = time.monotonic()
    curves = fits.fit_ring_curves(folder, corner, [loop_band(f_preset)], preset_vctrl, f_preset)
    return {
        "preset_vctrl": preset_vctrl,
        "f_preset": [f_preset[band] for band in range(16)],
        "curves": {str(band): curve for band, curve in curves.items()},
    }, {"ring_preset": middle - started, "ring_curves": time.monotonic() - middle}


def add_curve(folder, params, band):
    """Fit the tuning curve of a band that the cold start chose and the ring fit left out."""
    corner = fits.corner_from_environment()
    ring = params["ring"]
    guess = dict(enumerate(ring["f_preset"]))
    curves = fits.fit_ring_curves(folder, corner, [band], ring["preset_vctrl"], guess)
    ring["curves"][str(band)] = curves[band]


def fit_loop(folder):
    """The block fits that the cold start and the step model read, without noise."""
    try:
        params = fits.fit_all(folder, fit_ring, ([SETTING], True, False, DTC_CODES, False), noise=False)
    except fits.FitError as error:
        raise BenchError(f"a block fit failed: {error}") from None
    return params | {"noise": NOISELESS}


# ----------------------------------------------------------------------------
# Presets and comparison
# ----------------------------------------------------------------------------

def first_refd_delay(plant, state):
    """DTC delay of the first code that gs_ctrl launches from its calibrated reset."""
    _, code, _ = Accumulator(deck.N_INT, deck.FRAC, int(state["gain"])).step()
    return plant.dtc_delay(code, int(state["trim"]))


def reset_refd_delay(plant, state):
    """DTC delay of gs_ctrl's reset code, which the transistor run's reset cycle uses."""
    return plant.dtc_delay(deck.RESET_CODE, int(state["trim"]))


def ratios(state, cycles):
    """The divider ratios that gs_ctrl launches from its calibrated reset, in order."""
    accumulator = Accumulator(deck.N_INT, deck.FRAC, int(state["gain"]))
    return [accumulator.step()[0] for _ in range(cycles)]


def tuning_curve(params, plant, band):
    """The oscillator's d_osc points: the model's curve over the band's fitted span, 50 mV apart."""
    span = params["ring"]["curves"][str(band)]["vctrl"]
    low, high = math.ceil(min(span) / deck.CURVE_STEP - 1e-6), math.floor(max(span) / deck.CURVE_STEP + 1e-6)
    return deck.tuning_points(lambda vctrl: plant.ring_frequency(band, vctrl)[0],
                              low * deck.CURVE_STEP, high * deck.CURVE_STEP)


def step_start(state, run):
    return step.StepStart(n_int=deck.N_INT, frac=deck.FRAC, band=int(state["band"]), trim=int(state["trim"]),
                          gain=int(state["gain"]), cpcode=int(state["cpcode"]), bbtrim=int(state["bbtrim"]),
                          preset_vctrl=float(state["vctrl"]), lock_vctrl=run["lock_vctrl"],
                          initial_error=-run["initial_error"])


def model_static(params, state, correction=None):
    """The model's static error from the run's start, its lock vctrl taken as the preset's."""
    start = step_start(state, {"lock_vctrl": float(state["vctrl"]), "initial_error": deck.TARGET_ERROR})
    return step.static_error(step.run(params, start, SETTLE_CYCLES, dtc_correction=correction))


def compare(folder, params, state, run, correction=None):
    """step_error_pct, the preset's relative frequency error, the model's settled cycle and its errors.

    The model starts like the run, with the DTC's periodic correction, and
    its settled cycle follows the run's rule.
    """
    start = step_start(state, run)
    transistor = run["errors"][:, 1]
    model = step.run(params, start, SETTLE_CYCLES, dtc_correction=correction)
    np.savetxt(folder / "step_model.txt", np.column_stack([transistor, model[:transistor.size]]),
               header="settling_run_s model_s")
    settled = held_window(model, step.static_error(model), period=deck.FRACTION_CYCLES)[0]
    return (step.step_error_pct(model[:transistor.size], transistor), step.frequency_error(Plant(params), start),
            settled, model)


def pattern(run, model, cycles):
    """pattern_difference over the run's pattern cycles, keyed to gs_accum's residue, and the two means."""
    first, last = cycles
    residues = accumulate(deck.N_INT, deck.FRAC, 0, last)[2][first:last]
    return pattern_difference(run[first:last], model[first:last], residues)


def code_difference(run_codes, gain, cycles, delay):
    """Cycles of the pattern whose code differs from the model's, and the run's code delay less the model's by residue.

    The model's codes come from the preset gain, while gs_lms moves the
    run's gain during the run; delay gives the model's delay of a code.
    """
    first, last = cycles
    if len(run_codes) < last:
        raise BenchError(f"the run's code record holds {len(run_codes)} cycles, not {last}")
    _, model_codes, residues = accumulate(deck.N_INT, deck.FRAC, gain, last)
    run_codes, model_codes, residues = np.asarray(run_codes)[first:last], model_codes[first:last], residues[first:last]
    difference = np.array([delay(ran) - delay(expected) for ran, expected in zip(run_codes, model_codes)])
    keys = np.unique(residues)
    return int(np.count_nonzero(run_codes != model_codes)), np.array([difference[residues == key].mean()
                                                                        for key in keys])


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# A settling run on transistors alone would take over 30 minutes a corner,
# so two runs serve in its place, each a bench of its own on the same fits
# and cold start: loop, the settling run with the oscillator and divider
# behavioural and fitted at the corner, whose lock the lock rows judge and
# against which the model's step is compared; and loop_tran, ten cycles on
# transistors alone started in lock at the model's lock vctrl, which must
# show the divider's right count and a correction of the right sign.

class Clock:
    def __init__(self):
        self.start = self.last = time.monotonic()

    def lap(self, name):
        now = time.monotonic()
        print(f"time_{name}_s = {now - self.last:.1f}")
        self.last = now

    def total(self):
        print(f"time_total_s = {time.monotonic() - self.start:.1f}")


def prepare(folder, clock):
    """Fits and the RTL cold start: the parameters and the calibrated state."""
    deck.progress("block fits")
    params = params_module.load(fit_loop(folder))
    params_path = folder / "params.json"
    params_path.write_text(json.dumps(params, indent=1))
    clock.lap("fits")

    # a band without a fitted curve gets one, and the start is run again
    deck.progress("cold start")
    print(f"bwcal_target = {bench.BWCAL_TARGET}")
    state = bench.cold_starts(params_path, [SETTING], folder, bench.BWCAL_TARGET)[SETTING]
    band = int(state["band"])
    if str(band) not in params["ring"]["curves"]:
        try:
            add_curve(folder, params, band)
        except fits.FitError as error:
            raise BenchError(f"the tuning curve of band {band}, where the cold start ended: {error}") from None
        params = params_module.load(params)
        params_path.write_text(json.dumps(params, indent=1))
        print(f"curve_added_band = {band}")
        state = bench.cold_starts(params_path, [SETTING], folder, bench.BWCAL_TARGET)[SETTING]
        band = int(state["band"])
        if str(band) not in params["ring"]["curves"]:
            raise BenchError(f"the cold start ended in band {band} again without a fitted curve")
    for key in ("band", "vctrl", "trim", "gain", "cpcode", "bbtrim"):
        print(f"preset_{key} = {state[key]}")
    clock.lap("cold_start")
    return params, state


def periodic_correction(folder, plant, state, clock):
    """The DTC's correction per code in periodic running at the preset trim and gain, as the model takes it."""
    deck.progress("DTC in periodic running")
    trim = int(state["trim"])
    try:
        correction = deck.periodic_dtc(folder, fits.corner_from_environment(), trim, int(state["gain"]),
                                       lambda code: plant.dtc_delay(code, trim))
    except fits.FitError as error:
        raise BenchError(f"the periodic DTC run: {error}") from None
    clock.lap("periodic_dtc")
    return {trim: correction}


def settling_bench(folder, vdd):
    clock = Clock()
    params, state = prepare(folder, clock)
    plant = Plant(params)
    band = int(state["band"])
    correction = periodic_correction(folder, plant, state, clock)
    rise = deck.settle_first_rise(plant.ring_frequency(band, float(state["vctrl"]))[0],
                                  plant.divider_delay, first_refd_delay(plant, state))
    print(f"first_rise_ns = {rise * 1e9:.4f}")
    static = model_static(params, state, correction)
    deck.progress("settling run")
    settle = deck.settle_run(folder, vdd, state, rise, tuning_curve(params, plant, band), plant.divider_delay,
                             float(params["delays"]["fb_stage"]), static)
    print(f"lock_vctrl = {settle['lock_vctrl']:.4f}")
    clock.lap("settling_run")

    deck.progress("model step and pattern")
    error_pct, frequency_error, settled, model = compare(folder, params, state, settle, correction)
    print(f"preset_freq_error_pct = {100 * frequency_error:.4f}")
    print(f"step_error_pct = {error_pct:.2f}")
    print(f"model_settle_cycles = {settled if settled is not None else 'none'}")
    difference, run_means, model_means, residues = pattern(settle["errors"][:, 1], model, settle["pattern_cycles"])
    print(f"pattern_cycles = {settle['pattern_cycles'][0]} {settle['pattern_cycles'][1]}")
    print(f"pattern_residues = {' '.join(str(int(value)) for value in residues)}")
    print(f"pattern_run_ps = {' '.join(f'{value * 1e12:.2f}' for value in run_means)}")
    print(f"pattern_model_ps = {' '.join(f'{value * 1e12:.2f}' for value in model_means)}")
    print(f"pattern_run_pp_ps = {np.ptp(run_means) * 1e12:.2f}")
    print(f"pattern_model_pp_ps = {np.ptp(model_means) * 1e12:.2f}")
    print(f"pattern_difference_ps = {difference * 1e12:.2f}")
    trim = int(state["trim"])
    mismatch, code_delay = code_difference(settle["codes"], int(state["gain"]), settle["pattern_cycles"],
                                           lambda code: plant.dtc_delay(code, trim) + correction[trim][code])
    print(f"pattern_code_mismatch = {mismatch}")
    print(f"pattern_code_delay_ps = {' '.join(f'{value * 1e12:.2f}' for value in code_delay)}")
    clock.lap("step")
    clock.total()


def transistor_start(plant, state, lock, run):
    """The model's start from the ten cycles' own state: presets, first edges, and the ring's frequency error.

    The transistor ring ran at its measured start frequency at the lock
    vctrl, so the model starts as far from its own lock point as that
    frequency error is at the model's Kvco there. The first refd edge is
    placed at its measured delay from the reference edge: the DTC's first
    delay from its start state differed from the fitted one by up to 47 ps.
    """
    kvco = plant.ring_frequency(int(state["band"]), lock)[1]
    offset = (run["start_frequency"] - LOOP_HZ) / kvco
    return step.StepStart(n_int=deck.N_INT, frac=deck.FRAC, band=int(state["band"]), trim=int(state["trim"]),
                          gain=int(state["gain"]), cpcode=int(state["cpcode"]), bbtrim=int(state["bbtrim"]),
                          preset_vctrl=lock, lock_vctrl=lock - offset, initial_error=-run["initial_error"],
                          first_refd=run["first_refd"])


def compare_cycles(folder, params, start, run):
    """step_error_pct of the ten cycles and its parts, the model started from their own state."""
    transistor = -np.asarray(run["errors"], float)
    model, levels = step.trajectory(params, start, transistor.size)
    levels = levels[:transistor.size]
    np.savetxt(folder / "cycles_model.txt",
               np.column_stack([transistor, model, run["vctrl"][:transistor.size], levels]),
               header="transistor_fb_minus_refd_s model_fb_minus_refd_s transistor_vctrl_v model_vctrl_v")
    worst, parts = step.cycles_error_pct(model, levels, transistor, run["vctrl"])
    return worst, parts, model, levels


def transistor_bench(folder, vdd):
    """Ten cycles on transistors, and the model from their own start against them."""
    clock = Clock()
    params, state = prepare(folder, clock)
    plant = Plant(params)
    lock = step.lock_vctrl(plant, int(state["band"]), LOOP_HZ)
    print(f"model_lock_vctrl = {lock:.4f}")
    deck.progress("ten transistor cycles")
    run = deck.transistor_run(folder, vdd, state, lock, reset_refd_delay(plant, state),
                              first_refd_delay(plant, state), ratios(state, deck.TRANSISTOR_CYCLES + 2))
    clock.lap("transistor_run")

    start = transistor_start(plant, state, lock, run)
    worst, parts, model, levels = compare_cycles(folder, params, start, run)
    print(f"tran_freq_error_pct = {100 * (run['start_frequency'] / LOOP_HZ - 1):.4f}")
    print(f"model_errors_ps = {' '.join(f'{-value * 1e12:.1f}' for value in model)}")
    print(f"tran_vctrl_steps_mv = {' '.join(f'{value * 1e3:.3f}' for value in np.diff(run['vctrl']))}")
    print(f"model_vctrl_steps_mv = {' '.join(f'{value * 1e3:.3f}' for value in np.diff(levels))}")
    for name, value in parts.items():
        print(f"step_{name}_pct = {value:.2f}")
    print(f"step_error_pct = {worst:.2f}")
    clock.lap("step")
    clock.total()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=("settling", "transistors"))
    options = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (settling_bench if options.run == "settling" else transistor_bench)(folder, vdd)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bench.BenchError, deck.BenchError, MeasureError, params_module.ParamsError,
            ValueError, KeyError) as error:
        sys.exit(f"loop: {error}")
