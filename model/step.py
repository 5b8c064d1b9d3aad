# ============================================================================
# step.py          Model phase-step response against the transistor loop
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from model.accumulator import Accumulator
from model.timedomain import REF_PERIOD, Controls, Plant


@dataclass
class StepStart:
    """The transistor run's own start: its presets and where it locked."""
    n_int: int
    frac: int
    band: int
    trim: int
    gain: int                    # codes per VCO period, 8 fraction bits
    cpcode: int
    bbtrim: int
    preset_vctrl: float          # vctrl at the start of the transistor run (V)
    lock_vctrl: float            # vctrl where the transistor run settled (V)
    initial_error: float = -1e-9  # fb minus refd at the first refd edge (s)
    first_refd: float = None     # the first refd edge's delay from its reference edge, if measured (s)


def lock_vctrl(plant, band, target):
    """vctrl at which the model's ring runs at the target frequency."""
    low, high = 0.0, plant.vdd
    if not plant.ring_frequency(band, low)[0] < target < plant.ring_frequency(band, high)[0]:
        raise ValueError(f"band {band} does not reach {target / 1e6:.3f} MHz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if plant.ring_frequency(band, middle)[0] < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def frequency_error(plant, start):
    """Relative frequency error that the transistor run's preset leaves, (lock - preset) x Kvco / f."""
    target = (start.n_int + start.frac / 65536) / REF_PERIOD
    model_lock = lock_vctrl(plant, start.band, target)
    kvco = plant.ring_frequency(start.band, model_lock)[1]
    return (start.preset_vctrl - start.lock_vctrl) * kvco / target


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def run(params, start, cycles, **plant_options):
    """fb minus refd at each refd edge of the model started like the transistor run."""
    return trajectory(params, start, cycles, **plant_options)[0]


def trajectory(params, start, cycles, **plant_options):
    """fb minus refd at each refd edge, and vctrl at the start and after each cycle.

    The model's vctrl starts as far from its own lock point as the
    transistor's preset was from its lock point, so both rings start with
    the same frequency error. vctrl is taken at each reference edge, just
    before that cycle's refd edge.
    """
    plant = Plant(params, **plant_options)
    target = (start.n_int + start.frac / 65536) / REF_PERIOD
    vctrl = lock_vctrl(plant, start.band, target) + start.preset_vctrl - start.lock_vctrl
    plant.v1 = plant.v2 = vctrl
    plant.band = start.band
    plant.en, plant.en_time = 1, -1.0

    # first edges: refd at its code, fb initial_error from it
    accumulator = Accumulator(start.n_int, start.frac, start.gain)
    ratio, code, _ = accumulator.step()
    controls = Controls(en=1, preset=0, bypass=0, code=code, trim=start.trim, bbtrim=start.bbtrim,
                        cpcode=start.cpcode, band=start.band, ratio=ratio)
    frequency = plant.ring_frequency(start.band, vctrl)[0]
    fb = plant.dtc_delay(code, start.trim) + start.initial_error
    if start.first_refd is not None:
        # the first refd edge where the transistor run had it, through the
        # bypass path, whose delay is the plant's to set
        plant.bypass_delay = start.first_refd
        controls.bypass = 1
        fb = start.first_refd + start.initial_error
    vco_edge = fb - plant.divider_delay
    if fb < 0:
        raise ValueError("the first fb edge would fall before the first reference edge")
    if vco_edge >= 0:
        plant.to_edge = vco_edge * frequency
    else:
        plant.queue = [fb]
        plant.to_edge = ratio + vco_edge * frequency

    errors, levels = [], [plant.v2]
    for _ in range(cycles):
        result = plant.cycle(controls)
        errors.append(math.nan if result.phase_error is None else result.phase_error)
        levels.append(plant.v2)
        ratio, code, _ = accumulator.step()
        controls = Controls(en=1, preset=0, bypass=0, code=code, trim=start.trim, bbtrim=start.bbtrim,
                            cpcode=start.cpcode, band=start.band, ratio=ratio)
    return np.array(errors), np.array(levels)


def static_error(errors, tail=50, drift=5e-12):
    """The settled phase error at the end of a model run: the mean of its last tail cycles.

    The two halves of the tail must agree within drift, or the run has not
    settled and raises.
    """
    errors = np.asarray(errors, float)
    if errors.size < 2 * tail or not np.all(np.isfinite(errors[-tail:])):
        raise ValueError(f"a static error needs at least {2 * tail} errors, the last {tail} finite")
    final = errors[-tail:]
    if abs(np.mean(final[:tail // 2]) - np.mean(final[tail // 2:])) > drift:
        raise ValueError("the error still drifts at the end of the run")
    return float(np.mean(final))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def step_error_pct(model, transistor):
    """rms difference of the two phase-error trajectories, in % of the transistor's own rms.

    Both are fb minus refd at successive refd edges from the first one after
    the step, over the whole settling run; the shorter sets the length. The
    transistor's rms over the same edges, not the step alone, is the
    reference, so a long settled tail does not dilute a wrong loop gain.
    """
    model = np.asarray(model, float)
    transistor = np.asarray(transistor, float)
    length = min(model.size, transistor.size)
    if length < 10:
        raise ValueError("fewer than ten refd edges to compare")
    model, transistor = model[:length], transistor[:length]
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("a trajectory has a refd edge without an fb edge")
    reference = math.sqrt(float(np.mean(transistor ** 2)))
    if reference == 0:
        raise ValueError("the transistor trajectory never leaves zero")
    return 100.0 * math.sqrt(float(np.mean((model - transistor) ** 2))) / reference


def cycles_error_pct(model_errors, model_vctrl, transistor_errors, transistor_vctrl):
    """Model against a few transistor cycles after a phase step, in %, with its three parts.

    errors are fb minus refd at successive refd edges, from the first one
    after the step, and vctrl is the control voltage at the reference edge
    before each of them; the shorter run sets the length. The parts are:
    moves, the rms difference of the error's change from one refd edge to
    the next over the rms of the transistor's changes (that change is the
    ring's frequency error over the cycle, which follows Kvco while the
    pump's charges do not); steps, the rms difference of the vctrl steps
    from one reference edge to the next over the rms of the transistor's
    steps; and final, the difference of the last errors over the
    transistor's first error, the step. The figure is the worst part.
    """
    model_errors, transistor_errors = np.asarray(model_errors, float), np.asarray(transistor_errors, float)
    model_vctrl, transistor_vctrl = np.asarray(model_vctrl, float), np.asarray(transistor_vctrl, float)
    length = min(model_errors.size, transistor_errors.size, model_vctrl.size, transistor_vctrl.size)
    if length < 4:
        raise ValueError("fewer than four refd edges with vctrl to compare")
    traces = [trace[:length] for trace in (model_errors, transistor_errors, model_vctrl, transistor_vctrl)]
    if not all(np.all(np.isfinite(trace)) for trace in traces):
        raise ValueError("a trajectory has a refd edge without an fb edge or vctrl")
    model_errors, transistor_errors, model_vctrl, transistor_vctrl = traces

    def rms(values):
        return math.sqrt(float(np.mean(np.square(values))))

    moves, steps = np.diff(transistor_errors), np.diff(transistor_vctrl)
    if rms(moves) == 0 or rms(steps) == 0 or transistor_errors[0] == 0:
        raise ValueError("the transistor run neither moves its error nor steps vctrl")
    parts = {
        "moves": 100.0 * rms(np.diff(model_errors) - moves) / rms(moves),
        "steps": 100.0 * rms(np.diff(model_vctrl) - steps) / rms(steps),
        "final": 100.0 * float(abs(model_errors[-1] - transistor_errors[-1]) / abs(transistor_errors[0])),
    }
    return max(parts.values()), parts


# ----------------------------------------------------------------------------
# Loop-gain calibration target
# ----------------------------------------------------------------------------

def step_correction(params, n_int, band, trim, cycles=1, step_codes=128, code=64, settle=400):
    """Codes by which fb has followed a single-cycle DTC step of step_codes, cycles after it.

    The loop runs in lock at integer N with the DTC active at a constant
    code, the code steps for one cycle, and the change of fb minus refd from
    the cycle before the step to the given cycle after it is the correction.
    """
    plant = Plant(params)
    target = n_int / REF_PERIOD
    vctrl = lock_vctrl(plant, band, target)
    plant.v1 = plant.v2 = vctrl
    plant.band = band
    plant.en, plant.en_time = 1, -1.0
    controls = Controls(en=1, code=code, trim=trim, bbtrim=0, cpcode=24, band=band, ratio=n_int)
    plant.to_edge = (plant.dtc_delay(code, trim) - plant.divider_delay) * plant.ring_frequency(band, vctrl)[0]
    if plant.to_edge <= 0:
        raise ValueError("the DTC delay at the resting code is shorter than the divider delay")
    for _ in range(settle):
        plant.cycle(controls)
    before = plant.cycle(controls).phase_error
    plant.cycle(Controls(**{**controls.__dict__, "code": code + step_codes}))
    for _ in range(cycles):
        after = plant.cycle(controls).phase_error
    return (after - before) / plant.dtc_lsb(trim)


def first_cycle_correction(params, n_int, band, trim, step_codes=128, code=64, settle=400):
    """Codes by which fb follows a DTC step of step_codes in the cycle after it."""
    return step_correction(params, n_int, band, trim, 1, step_codes, code, settle)


def pump_for_bandwidth(params, n, band, vctrl, bandwidth=2e6):
    """Detector gain (A per cycle of 2 pi) that gives the linear loop the wanted bandwidth at this Kvco.

    It is the static current times the slope of the charge per pulse pair.
    """
    from scipy.optimize import brentq

    from model.linear import Loop

    plant = Plant(params)
    kvco = plant.ring_frequency(band, vctrl)[1]

    def miss(current):
        return Loop(icp=current, kvco=kvco, n=n, r1=plant.r1, c1=plant.c1, c2=plant.c2).bandwidth_hz() - bandwidth

    return brentq(miss, 1e-6, 1e-3, xtol=1e-9)


def bwcal_target(params, n_int, band, trim, bandwidth=2e6, step_codes=128, cycles=4):
    """Correction, in codes of a step_codes step and cycles after it, of a loop whose pump gives the wanted bandwidth.

    gs_bwcal judges the sign four cycles after each step, once C2 has passed
    the proportional charge on, so that one target serves every corner.
    """
    plant = Plant(params)
    vctrl = lock_vctrl(plant, band, n_int / REF_PERIOD)
    current = pump_for_bandwidth(params, n_int, band, vctrl, bandwidth)
    scaled = dict(params)
    scaled["cp"] = dict(params["cp"])
    scaled["pump_pulse"] = dict(params["pump_pulse"])
    scale = current / (plant.pump_current(24) * plant.pump_gain)
    scaled["cp"]["current"] = [value * scale for value in params["cp"]["current"]]
    scaled["pump_pulse"]["charge"] = [value * scale for value in params["pump_pulse"]["charge"]]
    return step_correction(scaled, n_int, band, trim, cycles, step_codes), current
