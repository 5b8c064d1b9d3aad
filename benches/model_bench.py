# ============================================================================
# model_bench.py          Model bench: lock, bandwidth, LMS, spur and jitter
# ============================================================================

import argparse
import copy
import importlib
import json
import math
import os
import pickle
import sys
import time
from pathlib import Path

import numpy as np

from benches import fitmeasure as fm
from benches.measure import MeasureError
from model import lms, noise, params as params_module, spur, step
from model.linear import Loop
from model.timedomain import INL_CODES, REF_PERIOD, Plant

ROOT = Path(__file__).resolve().parent.parent
ONE = 65536

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Settings are (N, F word). N = 16 takes F = 0 only, and F = 0 runs as
# integer mode with the DTC bypassed.

LOCK_CASES      = [(8, 0), (12, 16384), (16, 0), (15, 65535), (12, 655)]
BANDWIDTH_CASES = [(8, 0), (12, 16384), (16, 0)]
SPUR_N          = (8, 12, 15)
SPUR_FRACS      = (1, 1024, 4095, 4097, 32768, 65535)
SPUR_INTEGER    = [(16, 0)]
SAMPLE_SPUR     = [(n, frac) for n in (8, 12, 15) for frac in (1, 1024, 4095, 4097, 32768, 65535)]
JITTER_CASES    = [(8, 0), (12, 0), (16, 0), (8, 1024), (12, 1024), (15, 65535)]

BANDWIDTH_LIMITS = (1.5e6, 2.5e6)
PEAKING_LIMIT_DB = 2.0
GAIN_RANGE       = (160, 250)          # codes per VCO period that the slope trim keeps
OFFSETS          = np.geomspace(1e3, 25e6, 400)
PLOT_CORNER      = "tt"
FOM_OFFSETS      = (1e6, 10e6)
EVERY_CODE_VARIABLE = "GAZESTROBE_DTC_EVERY_CODE"   # set by make dtc-table, never in sign-off
RING_FREQUENCY_TOLERANCE = 0.03   # supply run's frequency against the case's


class BenchError(RuntimeError):
    pass


def label(setting):
    n, frac = setting
    return f"n{n}_f{frac}"


def frequency(setting):
    n, frac = setting
    return (n + frac / ONE) / REF_PERIOD


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def fitted_params(folder, sample=False, every_code=False):
    """Parameters fitted to this corner's block runs; any fit failure fails the bench.

    A mismatch sample fits the DTC at every trim that the slope trim walks of
    its spur settings need, and the blocks around it that its cold start
    needs. every_code fits the DTC at every code.
    """
    try:
        fits = importlib.import_module("benches.fits")
    except ImportError as error:
        raise BenchError(f"the block fits are not available ({error})") from None
    try:
        if sample:
            values = fits.fit_sample(folder, SAMPLE_SPUR)
        elif every_code:
            values = fits.fit_all(folder, dtc_options=(None, True, False, fits.EVERY_CODE))
        else:
            values = fits.fit_all(folder)
    except Exception as error:
        partial = getattr(error, "params", None)
        if isinstance(partial, dict):
            (Path(folder) / "params_partial.json").write_text(json.dumps(partial, indent=1))
        raise BenchError(f"a block fit failed: {type(error).__name__}: {error}") from None
    return values


def boundary_case(params):
    """R4's case: a target 2 % below the preset frequency of the band nearest 600 MHz."""
    presets = params["ring"]["f_preset"]
    band = min(range(1, 16), key=lambda b: abs(presets[b] - 600e6))
    target = 0.98 * presets[band]
    ratio = target * REF_PERIOD
    n = int(ratio)
    frac = int(round((ratio - n) * ONE))
    if not 8 <= n <= 15:
        raise BenchError(f"the band boundary target {target / 1e6:.1f} MHz is outside 400 to 800 MHz")
    return n, frac


# ----------------------------------------------------------------------------
# Cold starts through the RTL
# ----------------------------------------------------------------------------

STATE_KEYS = ("lock_time_us", "band", "vctrl", "trim", "gain", "cpcode", "bbtrim")


# gs_regs' reset TARGET, chosen from the three corners' fits
BWCAL_TARGET = 13


def bwcal_target(params):
    """This corner's own target: codes of a 128-code step four cycles after it, in a 2 MHz loop near 600 MHz."""
    presets = params["ring"]["f_preset"]
    band = min(range(16), key=lambda b: abs(presets[b] - 600e6))
    try:
        correction, _ = step.bwcal_target(params, 12, band, 4, bandwidth=2e6)
    except ValueError as error:
        raise BenchError(f"no loop-gain calibration target: {error}") from None
    return float(correction)


COLD_SEED = 1            # the plant's jitter in every cold start


def cold_starts(params_path, settings, folder, target):
    """Calibrated state of each setting from the RTL's cold start around the plant, in one run.

    The plant draws the fitted jitter. Each state keeps where its run left
    the plant and its per-cycle trace, for the tracking that follows."""
    if not settings:
        return {}
    try:
        harness = importlib.import_module("tb.harness")
    except ImportError as error:
        raise BenchError(f"the RTL cold-start harness is not available ({error})") from None
    cases = [{"n": n, "frac": frac, "target": target} for n, frac in settings]
    try:
        found = harness.cold_start(str(params_path), cases=cases, work=str(folder / "cold"), noise=True,
                                   seed=COLD_SEED)
    except Exception as error:
        raise BenchError(f"the cold starts failed: {type(error).__name__}: {error}") from None
    if not isinstance(found, list) or len(found) != len(settings):
        raise BenchError(f"the cold starts gave {type(found).__name__} for {len(settings)} cases")
    results = folder / "cold" / "results"
    states = {}
    for index, (setting, state) in enumerate(zip(settings, found)):
        states[setting] = check_state(state, setting)
        states[setting]["plant_file"] = results / f"plant_{index}.pickle"
        states[setting]["trace_file"] = results / f"trace_{index}.npz"
    return states


# ----------------------------------------------------------------------------
# Tracking after the cold start
# ----------------------------------------------------------------------------

def tracked_gain(setting, state):
    """Gain (8 fraction bits) that tracking holds after the cold start.

    Near an integer gs_lms moves the gain only at residue wraps, so its
    NumPy form runs lms.WRAPS wraps around the cold start's plant; elsewhere
    the cold start already ends in tracking, which moves on every cycle.
    """
    n, frac = setting
    if not frac or not lms.near_integer(frac) or not state.get("lock_reached", 1):
        return int(state["gain"])
    try:
        plant = pickle.loads(Path(state["plant_file"]).read_bytes())
        return int(lms.track(plant, state, n, frac)[-1])
    except (OSError, pickle.UnpicklingError, KeyError, ValueError) as error:
        raise BenchError(f"no tracked gain at {label(setting)}: {type(error).__name__}: {error}") from None


def settle_to_tracked(setting, state):
    """LMS settling from the lock flag to within 2 % of the tracked gain."""
    try:
        measure = importlib.import_module("tb.logic_measure")
    except ImportError as error:
        raise BenchError(f"the settling measure is not available ({error})") from None
    try:
        trace = np.load(state["trace_file"])
        settle = measure.settle_time(trace["time_us"], trace["gain"], float(state["locked_at_us"]),
                                     final=float(state["tracked_gain"]))
        state["lms_settled"] = 1
        state.pop("lms_note", None)
        return settle
    except (OSError, KeyError) as error:
        raise BenchError(f"no gain trace at {label(setting)}: {type(error).__name__}: {error}") from None
    except measure.MeasureError as error:
        state["lms_settled"] = 0
        state["lms_note"] = str(error)
        return float(trace["time_us"][-1] - float(state["locked_at_us"]))


def check_state(state, setting):
    """The state must hold every key; integer mode runs no LMS, so only a fractional one needs its time."""
    if not isinstance(state, dict):
        raise BenchError(f"cold start at {label(setting)} returned no mapping")
    for key in STATE_KEYS + (("lms_settle_us",) if setting[1] else ()):
        value = state.get(key)
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"cold start at {label(setting)} gave no usable {key}: {value!r}")
    # a case that ends uncalibrated counts as never locked, at the run length
    for flag, wanted in (("ready", 1), ("band_fail", 0), ("cal_fail", 0)):
        if flag in state and state[flag] != wanted:
            state["lock_reached"] = 0
            state["lock_note"] = f"ended with {flag} = {state[flag]}"
            state["lock_time_us"] = max(float(state["lock_time_us"]), float(state.get("cycles", 0)) * REF_PERIOD * 1e6)
    return state


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def loop_of(plant, setting, state):
    """Linear loop at a calibrated state, Kvco from the fitted curve at the lock vctrl."""
    n, frac = setting
    kvco = plant.ring_frequency(int(state["band"]), float(state["vctrl"]))[1]
    if kvco <= 0:
        raise BenchError(f"the ring has no gain at band {state['band']}, {state['vctrl']:.3f} V ({label(setting)})")
    return Loop(icp=plant.pump_current(int(state["cpcode"])) * plant.pump_gain, kvco=kvco, n=n + frac / ONE,
                r1=plant.r1, c1=plant.c1, c2=plant.c2)


def margin_to(value, limits):
    """Least distance to either limit, negative outside."""
    return min(value - limits[0], limits[1] - value)


def worst_bandwidth(figures):
    """The (setting, bandwidth) with least margin to the 1.5 to 2.5 MHz window."""
    return min(figures.items(), key=lambda item: margin_to(item[1], BANDWIDTH_LIMITS))


def pump_margin_pct(plant, code):
    """Current margin of a pump code to the nearer end of the DAC, in % of its current."""
    current = plant.pump_current(code)
    low, high = plant.pump_current(0), plant.pump_current(63)
    return 100.0 * min(1.0 - low / current, high / current - 1.0)


# ----------------------------------------------------------------------------
# Spur and jitter
# ----------------------------------------------------------------------------

def dtc_table(plant, trim):
    return [plant.dtc_delay(code, trim) for code in range(256)]


def case_spur(plant, setting, state):
    n, frac = setting
    if frac == 0:
        return spur.FLOOR_DBC, 0.0
    loop = loop_of(plant, setting, state)
    error = spur.time_error(dtc_table(plant, int(state["trim"])), n, frac, int(state["tracked_gain"]))
    return spur.worst_spur(error, loop.closed_loop, frequency(setting))


def spur_gain_error(plant, setting, state):
    n, frac = setting
    try:
        return lms.gain_error_pct(dtc_table(plant, int(state["trim"])), n, frac, int(state["tracked_gain"]))
    except ValueError as error:
        raise BenchError(f"no gain error at {label(setting)}: {error}") from None


def table_subset(params, codes):
    """A copy of params whose DTC tables hold only the given codes, read off the same runs."""
    reduced = copy.deepcopy(params)
    for trim, table in reduced["dtc"]["trims"].items():
        delays = dict(zip(table["codes"], table["delay"]))
        missing = [code for code in codes if code not in delays]
        if missing:
            raise BenchError(f"DTC trim {trim} has no run at codes {missing[:4]}")
        table["codes"] = list(codes)
        table["delay"] = [delays[code] for code in codes]
    return reduced


def table_spur_difference(params, states, settings, spurs, codes):
    """Spur of each setting on the table of the given codes less that on the full table, at the same states."""
    plant = Plant(table_subset(params, codes))
    return {setting: case_spur(plant, setting, states[setting])[0] - spurs[setting][0] for setting in settings}


def case_jitter(plant, params, setting, state):
    n, frac = setting
    loop = loop_of(plant, setting, state)
    f_out = frequency(setting)
    active = frac != 0
    residue, spread = 0.0, 0.0
    if active:
        error = spur.time_error(dtc_table(plant, int(state["trim"])), n, frac, int(state["gain"]), cycles=1 << 17)
        residue = noise.residue_jitter(error, loop, f_out)
        spread = float(np.mean(np.abs(error - error.mean())))
    duty = noise.conducting_fraction(plant.pfd_reset, plant.pump_zero(float(state["vctrl"])), spread)
    levels = noise.by_source(loop, params, f_out, OFFSETS, plant.pump_current(int(state["cpcode"])), loop.kvco,
                             active, duty, gain=loop.icp)
    parts = {name: noise.integrate_jitter(OFFSETS, level, f_out) for name, level in levels.items()}
    parts["residue"] = residue
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return total, parts, levels, duty


def ring_supply(folder, plant, settings, states):
    """gs_ring's supply current, power and frequency at each setting's calibrated band and vctrl, one transistor run."""
    try:
        fits = importlib.import_module("benches.fits")
    except ImportError as error:
        raise BenchError(f"the ring supply run is not available ({error})") from None
    cases = []
    for setting in settings:
        band, vctrl = int(states[setting]["band"]), float(states[setting]["vctrl"])
        cases.append((band, vctrl, plant.ring_frequency(band, vctrl)[0]))
    try:
        found = fits.ring_supply(folder, fits.corner_from_environment(), cases)
    except Exception as error:
        raise BenchError(f"the ring supply run failed: {type(error).__name__}: {error}") from None
    if not isinstance(found, list) or len(found) != len(settings):
        raise BenchError(f"the ring supply run gave {type(found).__name__} for {len(settings)} cases")
    for setting, result in zip(settings, found):
        miss = result["frequency_hz"] / frequency(setting) - 1
        if abs(miss) > RING_FREQUENCY_TOLERANCE:
            raise BenchError(f"the ring supply run at {label(setting)} ran at {result['frequency_hz'] / 1e6:.1f} MHz, "
                             f"{100 * miss:+.1f} % from the setting")
    return dict(zip(settings, found))


def ring_merit(params, setting, power):
    """The ring's figure of merit at each of FOM_OFFSETS, from the model's free-running L(f) at the setting."""
    f_out = frequency(setting)
    levels = noise.ring_free_running(params["noise"]["ring"], f_out, np.array(FOM_OFFSETS))
    try:
        return [fm.figure_of_merit(float(level), offset, f_out, power) for level, offset in zip(levels, FOM_OFFSETS)]
    except MeasureError as error:
        raise BenchError(f"no ring figure of merit at {label(setting)}: {error}") from None


def plot_noise(path, levels, parts, setting, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, level in levels.items():
        axes.semilogx(OFFSETS, level, linewidth=0.9, label=f"{name}, {parts[name] * 1e12:.2f} ps")
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    axes.semilogx(OFFSETS, noise.total_db(levels), "k", linewidth=1.4, label=f"total, {total * 1e12:.2f} ps")
    axes.plot([], [], " ", label=f"fractional residue, {parts['residue'] * 1e12:.2f} ps (tones)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Phase noise by source, N = {setting[0]}, F = {setting[1]}/65536, {corner} "
                   "(model estimate)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.model_bench")
    parser.add_argument("--params", help="a parameter file in place of the block fits (hand runs only)")
    options = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    every_code = bool(os.environ.get(EVERY_CODE_VARIABLE)) and not sample
    clock = {"start": time.monotonic()}

    def lap(name):
        now = time.monotonic()
        print(f"time_{name}_s = {now - clock.get('last', clock['start']):.1f}")
        clock["last"] = now

    # parameters
    if options.params:
        params = params_module.load(options.params)
    else:
        fitted = fitted_params(folder, sample, every_code)
        (folder / "params_fitted.json").write_text(json.dumps(fitted, indent=1))
        params = params_module.load(fitted)
    params_path = folder / "params.json"
    params_path.write_text(json.dumps(params, indent=1))
    lap("fits")
    plant = Plant(params)
    print(f"pump_zero_ps = {plant.zero_at_fit * 1e12:.2f}")
    print(f"pump_gain = {plant.pump_gain:.4f}")

    # cold starts; a mismatch sample runs its spur cases alone
    spur_cases = SAMPLE_SPUR if sample else [(n, frac) for n in SPUR_N for frac in SPUR_FRACS]
    lock_cases = [] if sample else LOCK_CASES + [boundary_case(params)]
    extra = [] if sample else BANDWIDTH_CASES + JITTER_CASES
    settings = list(dict.fromkeys(lock_cases + spur_cases + extra))
    print(f"cold_start_cases = {len(settings)}")
    print(f"bwcal_target_codes = {bwcal_target(params):.2f}")
    print(f"bwcal_target_design = {BWCAL_TARGET}")
    states = cold_starts(params_path, settings, folder, BWCAL_TARGET)
    lap("cold_starts")

    # tracking, and LMS settling against the gain it holds
    for setting in settings:
        states[setting]["tracked_gain"] = tracked_gain(setting, states[setting])
        if setting[1] and states[setting].get("lock_reached", 1):
            states[setting]["lms_settle_us"] = settle_to_tracked(setting, states[setting])
    print(f"tracking_wraps = {lms.WRAPS}")
    print(f"tracking_learn_jumps = {lms.LEARN_JUMPS}")
    lap("tracking")

    # spur; integer mode has no fractional spur
    spurs = {setting: case_spur(plant, setting, states[setting]) for setting in spur_cases}
    if not sample:
        spurs |= {setting: (spur.FLOOR_DBC, 0.0) for setting in SPUR_INTEGER}
    worst = max(spurs, key=lambda setting: spurs[setting][0])
    if sample:
        print("spur_dbc below is the sample's, from its own cold start and the gain that tracking holds")
    print(f"spur_dbc = {spurs[worst][0]:.2f}")
    print(f"spur_offset_hz = {spurs[worst][1]:.0f}")
    print(f"spur_n = {worst[0]}")
    print(f"spur_frac = {worst[1]}")
    if worst[1]:
        trim = int(states[worst]["trim"])
        print(f"spur_trim = {trim}")
        table = params["dtc"]["trims"].get(str(trim))
        print("spur_trim_inl_own is 0 where the trim in use borrows the bow of a densely fitted trim")
        print(f"spur_trim_inl_own = {int(bool(table) and len(table['codes']) >= INL_CODES)}")
        print(f"spur_gain_codes = {states[worst]['tracked_gain'] / 256:.2f}")
        print(f"spur_cold_gain_codes = {states[worst]['gain'] / 256:.2f}")
        print("spur_gain_error_pct below is the tracked gain against the least-squares slope of the DTC "
              "over the codes that it uses at the worst spur case")
        print(f"spur_gain_error_pct = {spur_gain_error(plant, worst, states[worst]):.3f}")

    # every-code table against the sign-off table read off the same runs
    if every_code:
        fits = importlib.import_module("benches.fits")
        fractional = [setting for setting in spur_cases if setting[1]]
        differences = table_spur_difference(params, states, fractional, spurs, fits.TABLE_CODES)
        print(f"spur_every_code_dbc below is from the table of all 256 codes, spur_table_* from its "
              f"{len(fits.TABLE_CODES)} sign-off codes at the same calibrated states")
        for setting in fractional:
            print(f"spur_table_diff_{label(setting)}_db = {differences[setting]:+.2f}")
        table_worst = max(fractional, key=lambda setting: spurs[setting][0] + differences[setting])
        widest = max(fractional, key=lambda setting: abs(differences[setting]))
        print(f"spur_every_code_dbc = {spurs[worst][0]:.2f}")
        print(f"spur_table_dbc = {spurs[table_worst][0] + differences[table_worst]:.2f}")
        print(f"spur_table_worst_n = {table_worst[0]}")
        print(f"spur_table_worst_frac = {table_worst[1]}")
        print(f"spur_table_diff_max_db = {differences[widest]:+.2f}")
        print(f"spur_table_diff_max_n = {widest[0]}")
        print(f"spur_table_diff_max_frac = {widest[1]}")
    lap("spur")
    if sample:
        clock.pop("last")
        lap("total")
        return

    # lock and LMS
    # a case that never locked or settled carries its run length and fails the row
    unlocked = [setting for setting in settings if not states[setting].get("lock_reached", 1)]
    unsettled = [setting for setting in settings if setting[1] and not states[setting].get("lms_settled", 1)]
    print(f"lock_missed = {len(unlocked)}")
    print(f"lms_unsettled = {len(unsettled)}")
    for setting in unlocked + unsettled:
        print(f"note: {label(setting)}: {states[setting].get('lock_note') or states[setting].get('lms_note')}")
    lock = max(lock_cases + unlocked, key=lambda setting: states[setting]["lock_time_us"])
    print(f"lock_time_us = {states[lock]['lock_time_us']:.3f}")
    print(f"lock_n = {lock[0]}")
    print(f"lock_frac = {lock[1]}")
    slowest = max((setting for setting in settings if setting[1]), key=lambda setting: states[setting]["lms_settle_us"])
    print("lms_settle_us below is from the lock flag until the gain stays within 2 % of the gain that tracking holds")
    print(f"lms_settle_us = {states[slowest]['lms_settle_us']:.3f}")
    print(f"lms_n = {slowest[0]}")
    print(f"lms_frac = {slowest[1]}")

    # bandwidth, peaking and the pump code after calibration
    bandwidth, peaking, margins = {}, {}, {}
    for setting in BANDWIDTH_CASES:
        loop = loop_of(plant, setting, states[setting])
        bandwidth[setting] = loop.bandwidth_hz()
        peaking[setting] = loop.peaking_db()
        margins[setting] = pump_margin_pct(plant, int(states[setting]["cpcode"]))
        print(f"bandwidth_{label(setting)}_mhz = {bandwidth[setting] / 1e6:.3f}")
        print(f"peaking_{label(setting)}_db = {peaking[setting]:.3f}")
        print(f"cp_code_{label(setting)} = {int(states[setting]['cpcode'])}")
    narrow = worst_bandwidth(bandwidth)
    print("bandwidth_mhz below is the case with the least margin to either end of 1.5 to 2.5 MHz")
    print(f"bandwidth_mhz = {narrow[1] / 1e6:.3f}")
    print(f"peaking_db = {max(peaking.values()):.3f}")
    tight = min(margins, key=margins.get)
    print("cp_code below is the calibrated pump code with the least current margin to either end of the DAC")
    print(f"cp_code = {int(states[tight]['cpcode'])}")
    print(f"cp_margin_pct = {margins[tight]:.1f}")
    lap("loop")

    # jitter
    jitters = {setting: case_jitter(plant, params, setting, states[setting]) for setting in JITTER_CASES}
    rough = max(jitters, key=lambda setting: jitters[setting][0])
    total, parts, levels, duty = jitters[rough]
    print("jitter below is a model estimate from the fitted device noise, the ring's L(f) and the loop")
    print(f"jitter_ps = {total * 1e12:.3f}")
    print(f"jitter_n = {rough[0]}")
    print(f"jitter_frac = {rough[1]}")
    for name, value in parts.items():
        print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    print(f"pump_duty_pct = {duty * 100:.3f}")
    if corner == PLOT_CORNER:
        plot_noise(folder / "phase_noise.png", levels, parts, rough, corner)
    lap("jitter")

    # ring power and figure of merit at each jitter case
    supplies = ring_supply(folder, plant, JITTER_CASES, states)
    print("ring figures below: supply current and power of gs_ring alone from a transistor run at each jitter "
          "case's band and vctrl, figure of merit from the model's L(f) at the case")
    merits = {}
    for setting in JITTER_CASES:
        supply = supplies[setting]
        merits[setting] = ring_merit(params, setting, supply["power_w"])
        print(f"ring_current_{label(setting)}_ma = {supply['current_a'] * 1e3:.4f}")
        print(f"ring_power_{label(setting)}_mw = {supply['power_w'] * 1e3:.4f}")
        print(f"ring_supply_freq_{label(setting)}_mhz = {supply['frequency_hz'] / 1e6:.2f}")
        for offset, merit in zip(FOM_OFFSETS, merits[setting]):
            print(f"ring_fom_{offset / 1e6:.0f}mhz_{label(setting)}_db = {merit:.2f}")
    print("ring_fom_*mhz_db below is the lowest figure of merit of the jitter cases, the one an underestimated "
          "ring noise would show first")
    for index, offset in enumerate(FOM_OFFSETS):
        best = min(merits, key=lambda setting: merits[setting][index])
        print(f"ring_fom_{offset / 1e6:.0f}mhz_db = {merits[best][index]:.2f}")
        print(f"ring_fom_{offset / 1e6:.0f}mhz_n = {best[0]}")
        print(f"ring_fom_{offset / 1e6:.0f}mhz_frac = {best[1]}")
    lap("ring_supply")
    clock.pop("last")
    lap("total")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, params_module.ParamsError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
