# ============================================================================
# loop.py          Loop bench: cold start, transistor loop, step comparison
# ============================================================================

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import loop as deck
from benches.measure import MeasureError
from model import bench, fits, params as params_module, step
from model.accumulator import Accumulator
from model.timedomain import Plant

SETTING   = (deck.N_INT, deck.FRAC)
LOOP_HZ   = (deck.N_INT + deck.FRAC / 65536) / deck.REF_PERIOD

# The model carries the transistor run's step on to show where it settles
# to 10 ps, which the 34 transistor cycles can't.
SETTLE_CYCLES = 300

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

def loop_bands(f_preset):
    """The band nearest the loop's frequency at the preset level and both neighbours."""
    nearest = fits.bands_near(f_preset, LOOP_HZ)
    return [band for band in (nearest - 1, nearest, nearest + 1) if 0 <= band <= 15]


def fit_ring(folder, corner, preset_vctrl):
    started = time.monotonic()
    f_preset = fits.fit_ring_preset(folder, corner, preset_vctrl)
    if any(np.diff([f_preset[band] for band in range(16)]) <= 0):
        raise fits.FitError("the preset frequency does not rise with the band")
    middle = time.monotonic()
    curves = fits.fit_ring_curves(folder, corner, loop_bands(f_preset), preset_vctrl, f_preset)
    return {
        "preset_vctrl": preset_vctrl,
        "f_preset": [f_preset[band] for band in range(16)],
        "curves": {str(band): curve for band, curve in curves.items()},
    }, {"ring_preset": middle - started, "ring_curves": time.monotonic() - middle}


def fit_loop(folder):
    """The block fits that the cold start and the step model read, without noise."""
    fitter = fits.Fitter(folder)
    params = fitter.params
    found = fitter.run("cp", fits.fit_cp)
    preset_vctrl = fitter.corner.vdd / 2
    if found:
        params["cp"], preset_vctrl = found
    params["lpf"] = fitter.run("lpf", fits.fit_lpf)
    ring = fitter.run("ring", fit_ring, preset_vctrl)
    if ring:
        params["ring"], parts = ring
        params["times"] |= {name: round(value, 2) for name, value in parts.items()}
    params["dtc"] = fitter.run("dtc", fits.fit_dtc)
    bbpd = fitter.run("bbpd", fits.fit_bbpd)
    delays = {}
    if bbpd:
        params["bbpd"], delays["pfd_reset"] = bbpd
    delays["divider"] = fitter.run("divider", fits.fit_divider)
    params["delays"] = delays
    params["startup"] = fitter.run("startup", fits.fit_startup)
    if params["startup"] and params["startup"]["bias_settle"] is None:
        fitter.failures["startup"] = params["startup"]["bias_failure"]
    params["noise"] = NOISELESS
    try:
        return fitter.finish()
    except fits.FitError as error:
        raise BenchError(f"a block fit failed: {error}") from None


# ----------------------------------------------------------------------------
# Presets and comparison
# ----------------------------------------------------------------------------

def first_refd_delay(plant, state):
    """DTC delay of the first code that gs_ctrl launches from its calibrated reset."""
    _, code, _ = Accumulator(deck.N_INT, deck.FRAC, int(state["gain"])).step()
    return plant.dtc_delay(code, int(state["trim"]))


def step_start(state, run):
    return step.StepStart(n_int=deck.N_INT, frac=deck.FRAC, band=int(state["band"]), trim=int(state["trim"]),
                          gain=int(state["gain"]), cpcode=int(state["cpcode"]), bbtrim=int(state["bbtrim"]),
                          preset_vctrl=float(state["vctrl"]), lock_vctrl=run["lock_vctrl"],
                          initial_error=-run["initial_error"])


def compare(folder, params, state, run):
    """step_error_pct, the preset's relative frequency error and the model's settling cycles, model started like the run."""
    start = step_start(state, run)
    transistor = run["errors"][:, 1]
    model = step.run(params, start, SETTLE_CYCLES)
    np.savetxt(folder / "step_model.txt", np.column_stack([transistor, model[:transistor.size]]),
               header="transistor_s model_s")
    return (step.step_error_pct(model[:transistor.size], transistor), step.frequency_error(Plant(params), start),
            step.settle_cycles(model))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    clock = {"start": time.monotonic()}

    def lap(name):
        now = time.monotonic()
        print(f"time_{name}_s = {now - clock.get('last', clock['start']):.1f}")
        clock["last"] = now

    # fits
    params = params_module.load(fit_loop(folder))
    params_path = folder / "params.json"
    params_path.write_text(json.dumps(params, indent=1))
    lap("fits")

    # cold start through the RTL
    plant = Plant(params)
    state = bench.cold_starts(params_path, [SETTING], folder, bench.bwcal_target(params))[SETTING]
    if str(int(state["band"])) not in params["ring"]["curves"]:
        raise BenchError(f"the cold start ended in band {state['band']}, which has no fitted curve")
    for key in ("band", "vctrl", "trim", "gain", "cpcode", "bbtrim"):
        print(f"preset_{key} = {state[key]}")
    lap("cold_start")

    # transistor run
    ref_delay = deck.reference_delay(plant.ring_frequency(int(state["band"]), float(state["vctrl"]))[0],
                                     plant.divider_delay, first_refd_delay(plant, state))
    print(f"ref_delay_ns = {ref_delay * 1e9:.4f}")
    run = deck.run(folder, vdd, state, ref_delay)
    print(f"lock_vctrl = {run['lock_vctrl']:.4f}")
    lap("transistors")

    # model step from the run's own start
    error_pct, frequency_error, settle = compare(folder, params, state, run)
    print(f"preset_freq_error_pct = {100 * frequency_error:.4f}")
    print(f"step_error_pct = {error_pct:.2f}")
    print(f"model_settle_cycles = {settle}")
    lap("step")
    clock.pop("last")
    lap("total")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, bench.BenchError, deck.BenchError, MeasureError, params_module.ParamsError,
            ValueError, KeyError) as error:
        sys.exit(f"loop: {error}")
