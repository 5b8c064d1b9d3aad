# ============================================================================
# fits.py          Model parameters fitted to short block runs
# ============================================================================

import json
import os
import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from benches.measure import MeasureError, crossings, read_columns
from benches import fitmeasure as fm
from model import noise as noise_model

ROOT = Path(__file__).resolve().parent.parent

class FitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Plan constants
# ----------------------------------------------------------------------------

NOMINAL_CPCODE = 24                       # 0.5 + 24/48 of nominal, the DAC's centre
CP_CODES       = [0, 8, 16, 24, 32, 40, 48, 56, 63]
VCTRL_WINDOW   = (0.4, 1.3)
CURVE_LEVELS   = [round(0.4 + 0.1125 * k, 4) for k in range(9)]
STEPS_PER_CYCLE = 50

# Case frequencies: the integer settings, fractional ones near them, N = 12 with
# F = 0.25 and N = 15 with F near 1
TARGETS_HZ = {
    "400": [400e6, 400.0008e6, 400.78e6],
    "600": [600e6, 600.5e6, 612.5e6],
    "800": [799.9992e6, 800e6],
}

# Ring estimates that size each run: band 8 at tt against vctrl, normalised
# at 0.9 V, the band ratio, and the speed of each corner against tt
RING_SHAPE_VOLTS = [0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
RING_SHAPE       = [0.638, 0.642, 0.665, 0.740, 0.861, 1.0, 1.138, 1.264, 1.371, 1.460]
RING_BAND8_HZ    = 641.7e6
RING_BAND_RATIO  = 1.068
RING_SPEED       = {"tt": 1.0, "ss_hot": 0.7, "ff_cold": 1.43}


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: str
    netlist: str


def corner_from_environment():
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise FitError(f"the environment has no {missing.args[0]}") from None
    except ValueError as error:
        raise FitError(f"unreadable supply or temperature: {error}") from None


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

TROUBLE = re.compile(r"(?mi)^.*(?:error|timestep too small|aborted|unable to open|singular matrix"
                     r"|could not find|no such|unknown).*$")


def deck(corner, title, body, control):
    lines = [f"gazestrobe fit: {title}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             "",
             f"vdd vdd 0 {corner.vdd}",
             "vss vss 0 0",
             *body,
             "",
             ".control",
             "set num_threads=1",
             *control,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, outputs):
    """Run a deck and return its log, failing on any error line or missing output."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    result = log.read_text(errors="replace")
    trouble = TROUBLE.findall(result)
    if done.returncode != 0 or trouble:
        raise FitError(f"ngspice failed in {name}: {trouble[:2] or done.returncode}; see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise FitError(f"{name} wrote no {missing[0]}; see {log}")
    return result


OP_VALUE = re.compile(r"(?m)^(\S+) = ([-+0-9.eE]+)\s*$")


def nodesets(folder, corner, name, body):
    """.nodeset lines that start a deck's every run at the operating point of body, found once.

    The operating points of runs that differ only after time zero are the
    same, but ngspice finds each anew, and where direct Newton fails its
    gmin stepping can take ten seconds a run.
    """
    log = simulate(folder, name, deck(corner, f"{name}: operating point", body, ["op", "print all"]), [])
    values = [(node, value) for node, value in OP_VALUE.findall(log) if "#" not in node]
    if not values:
        raise FitError(f"{name} printed no node voltages; see {folder / name}.log")
    return [f".nodeset v({node})={value}" for node, value in values]


def pin(name, level, cell="sky130_fd_sc_hd__buf_1"):
    """A static logic pin from a kit cell, its source altered by name.

    With cell None the level comes through 1 kohm, which holds a pin that
    never switches at a quarter of the cost of a kit buffer.
    """
    if cell is None:
        return [f"v{name} {name}_src 0 {level}", f"r{name} {name}_src {name} 1k"]
    return [f"v{name} {name}_src 0 {level}",
            f"x{name} {name}_src vss vss vdd vdd {name} {cell}"]


def bus(prefix, width, value, vdd, cell="sky130_fd_sc_hd__buf_1"):
    lines = []
    for bit in range(width):
        lines += pin(f"{prefix}{bit}", vdd * ((value >> bit) & 1), cell)
    return lines


def set_bus(prefix, width, value, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd * ((value >> bit) & 1)}" for bit in range(width)]


def bias_lines(loads=("dtc", "thr", "cp")):
    """gs_bias from en, each output loaded by the input diode that takes it in the core."""
    lines = ["xbias vdd vss en ib_dtc ib_thr ib_cp gs_bias"]
    diodes = {
        "dtc": "xdio_dtc ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "thr": "xdio_thr ib_thr ib_thr vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.45 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58",
        "cp": "xdio_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=48 ad=6.96 as=6.96 pd=48.58 ps=48.58",
    }
    return lines + [diodes[name] for name in loads]


def table(folder, name, columns):
    try:
        return read_columns(folder / name, columns)
    except MeasureError as error:
        raise FitError(str(error)) from None


def complex_table(folder, name, what):
    """Frequency and one complex vector from an AC run's wrdata file."""
    try:
        raw = np.loadtxt(folder / name, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{name}: {error}") from None
    if raw.shape[1] != 3:
        raise FitError(f"{name} is not frequency with a complex {what}")
    return raw[:, 0], raw[:, 1] + 1j * raw[:, 2]


# ----------------------------------------------------------------------------
# Charge pump and preset level
# ----------------------------------------------------------------------------
# Static legs: with up (or dn) held on, the pump and its replica loop settle
# as a DC circuit, so one DC sweep gives a leg's current over the window.

def fit_cp(folder, corner):
    vdd = corner.vdd
    body = [*pin("en", vdd), *pin("preset", vdd),
            *pin("up", 0), *pin("upb", vdd), *pin("dn", 0), *pin("dnb", vdd),
            *bus("cpcode", 6, NOMINAL_CPCODE, vdd),
            *bias_lines(("dtc", "thr")),
            "xcp vdd vss up upb dn dnb ib_cp cpcode0 cpcode1 cpcode2 cpcode3 cpcode4 cpcode5 en preset vctrl gs_cp",
            "xlpf vctrl vss gs_lpf",
            "vhold vctrl vss 0.85"]
    low, high = VCTRL_WINDOW
    sweep = f"dc vhold {low} {high} 0.05"
    control = [sweep, "wrdata cp_preset.txt i(vhold)", "destroy all",
               "alter vpreset dc = 0"]
    legs = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    outputs = ["cp_preset.txt"]
    for leg, (up, upb, dn, dnb) in legs.items():
        control += [f"alter vup dc = {up}", f"alter vupb dc = {upb}",
                    f"alter vdn dc = {dn}", f"alter vdnb dc = {dnb}"]
        control += set_bus("cpcode", 6, NOMINAL_CPCODE, vdd)
        control += [sweep, f"wrdata cp_{leg}_sweep.txt i(vhold)", "destroy all"]
        outputs.append(f"cp_{leg}_sweep.txt")
        for code in CP_CODES:
            control += set_bus("cpcode", 6, code, vdd)
            control += ["dc vhold 0.85 0.85 0.05", f"wrdata cp_{leg}_{code}.txt i(vhold)", "destroy all"]
            outputs.append(f"cp_{leg}_{code}.txt")
    simulate(folder, "cp", deck(corner, "charge pump legs and preset", body, control), outputs)

    volts, (current,) = table(folder, "cp_preset.txt", 1)
    preset_vctrl = fm.zero_crossing(volts, current)
    _, (up,) = table(folder, "cp_up_sweep.txt", 1)
    sweep_volts, (down,) = table(folder, "cp_dn_sweep.txt", 1)
    down = -down
    if np.any(up <= 0) or np.any(down <= 0):
        raise FitError("a pump leg does not source its current over the whole window")
    mismatch = (up - down) / (0.5 * (up + down))
    currents = []
    for code in CP_CODES:
        i_up = table(folder, f"cp_up_{code}.txt", 1)[1][0][0]
        i_dn = -table(folder, f"cp_dn_{code}.txt", 1)[1][0][0]
        if i_up <= 0 or i_dn <= 0:
            raise FitError(f"pump code {code} gives no current")
        currents.append(float(0.5 * (i_up + i_dn)))
    slope, intercept, residual = fm.line_fit(CP_CODES, currents)
    return {
        "codes": CP_CODES,
        "current": currents,
        "law": {"a_per_code": slope, "a_at_zero": intercept, "worst_residual_a": residual},
        "vctrl": [float(v) for v in sweep_volts],
        "mismatch": [float(m) for m in mismatch],
        "nominal_code": NOMINAL_CPCODE,
        "method": "static legs, DC sweep with up or dn held on (schematic)",
    }, preset_vctrl


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------
# The admittance of R1 in series with C1, with C2 across, is fitted to a small
# AC run of gs_lpf, so the kit's corner values of both devices are in it.

def fit_lpf(folder, corner):
    body = ["xlpf vctrl vss gs_lpf", "vtest vctrl vss dc 0 ac 1"]
    control = ["ac dec 10 1k 10g", "wrdata lpf_ac.txt i(vtest)", "destroy all"]
    simulate(folder, "lpf", deck(corner, "loop filter admittance", body, control), ["lpf_ac.txt"])
    frequency, current = complex_table(folder, "lpf_ac.txt", "current")
    admittance = -current
    return admittance_fit(frequency, admittance)


def admittance_fit(frequency, admittance):
    """R1, C1 and C2 from Y = s C2 + s C1 / (1 + s R1 C1)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if omega.size < 10 or not np.all(np.isfinite(admittance)):
        raise FitError("too few or bad points for the filter fit")
    c_total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    c1 = c_total - c2
    if not (c1 > 0.5 * c2 > 0):
        raise FitError("the filter admittance has no series R1-C1 branch")
    peak = np.argmax(admittance.real)
    r1 = 1.0 / (omega[peak] * c1)

    def residual(x):
        r, a, b = np.exp(x)
        model = 1j * omega * b + 1j * omega * a / (1 + 1j * omega * r * a)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    found = least_squares(residual, np.log([r1, c1, c2]), x_scale=1.0)
    r1, c1, c2 = np.exp(found.x)
    worst = float(np.max(np.abs(residual(found.x))))
    if worst > 0.02 or not (c1 > c2 > 0 and r1 > 0):
        raise FitError(f"the filter admittance does not fit R1, C1 and C2 (worst error {worst:.3f})")
    return {"r1": float(r1), "c1": float(c1), "c2": float(c2), "fit_error": worst,
            "method": "AC admittance of gs_lpf, 1 kHz to 10 GHz (schematic)"}


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
# gs_mmdload stands in for gs_mmd on ph0 as well, since the divider's kit flops
# double the deck's set-up time; the replica is 1.3 fF heavier than gs_mmd.
#
# The plate of every open bank step is tied to its node, so the ring runs at
# its settled frequency within a few periods of the kick or of a band change
# (failure note 2.8). The preset run holds band 15 for RING_SETTLE_PERIODS,
# which gives the start table its rows to 20 ns at every corner, and then
# reads the bands from 15 down. The curve runs and the ten transistor cycles
# start from the ring's state at the end of their band in that run, kept in
# RING_STATES.

RING_SETTLE_PERIODS = 40
RING_STATES         = "ring_states.json"
RING_STATE_NODES    = ["a1p", "a2p", "a3p", "a4p", "a1n", "a2n", "a3n", "a4n"]
START_TABLE_NS      = [2, 5, 10, 20, 40, 80, 120, 200, 300, 400, 500]
START_TABLE_PERIODS = 8


def kick_lines(vdd):
    return ["", "* start kick, the same state every run",
            f".ic v(xring.a1p)={vdd} v(xring.a1n)=0"]


def state_lines(state, band, prefix="xring"):
    """.ic lines that start the ring from a state of the preset run in its band.

    Every open step of a bank takes the plate voltage read on that bank's
    step 1, since all open plates of a node follow it alike.
    """
    lines = [f".ic v({prefix}.{node})={state[node]:.6f}" for node in RING_STATE_NODES]
    for node in RING_STATE_NODES:
        plates = " ".join(f"v({prefix}.xba{node[1:]}.cap{step})={state['plate_' + node]:.6f}"
                          for step in range(1, band + 1))
        if plates:
            lines.append(f".ic {plates}")
    return lines


def state_measures(name, moment):
    """meas lines that read the ring's nodes and each bank's step-1 plate at a moment."""
    lines = []
    for node in RING_STATE_NODES:
        lines.append(f"meas tran {name}_{node} find v(xring.{node}) at={moment:.6e}")
        lines.append(f"meas tran {name}_plate_{node} find v(xring.xba{node[1:]}.cap1) at={moment:.6e}")
    return lines


def read_state(log, name):
    state = {}
    for key in RING_STATE_NODES + [f"plate_{node}" for node in RING_STATE_NODES]:
        match = re.search(rf"(?m)^{name}_{key}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise FitError(f"the preset run printed no {name}_{key}")
        state[key] = float(match[1])
    return state


def load_states(folder):
    """The ring's state at the end of each band of this run's preset fit."""
    path = Path(folder) / RING_STATES
    if not path.is_file():
        raise FitError(f"no {RING_STATES}: the preset fit, which reads the ring's states, has not run here")
    return {int(band): state for band, state in json.loads(path.read_text()).items()}


def ring_body(corner, preset_vctrl, start=None):
    """The ring deck's body, started by the kick, or from start = (state, band)."""
    vdd = corner.vdd
    body = [f"vctl vctrl_src 0 pwl(0 {preset_vctrl} 1 {preset_vctrl})",
            "rctl vctrl_src vctrl 3k",
            "cw_vctrl vctrl vss 40f"]
    for bit in range(4):
        body += [f"vband{bit} band{bit}_src 0 pwl(0 0 1 0)",
                 f"xband{bit} band{bit}_src vss vss vdd vdd band{bit} sky130_fd_sc_hd__buf_1"]
    body += ["xring vdd vss vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 gs_ring",
             "ikick vss xring.a2p pwl(0 0 1 0)"]
    for phase in range(8):
        body += [f"xload{phase} vdd vss ph{phase} gs_mmdload",
                 f"xbuf{phase} vdd vss ph{phase} clk{phase} gs_buf",
                 f"cpad{phase} clk{phase} vss 100f",
                 f"cw_ph{phase} ph{phase} vss 12f"]
    if start is None:
        body += kick_lines(vdd)
    else:
        body += ["", "* the ring's settled state at the end of its band in the preset run", *state_lines(*start)]
    return body + [".option chgtol=1e-13 klu"]


def ring_shape(vctrl):
    return np.interp(vctrl, RING_SHAPE_VOLTS, RING_SHAPE)


def ring_runs(folder, corner, name, runs, extra=((), ()), start=None, after=()):
    """Each run is a staircase of (band, vctrl, hold) steps with its tmax; returns the file of each and the log.

    extra holds further control lines and their outputs, run in the same
    deck; after holds control lines for each run, read before the next.
    start = (state, band) starts every run from that state, else the kick.
    """
    control = []
    outputs = []
    for index, (steps, tmax) in enumerate(runs):
        levels, bands, begin = [], [], 0.0
        for band, level, hold in steps:
            levels += [f"{begin:.6e} {level}", f"{begin + hold - 20e-12:.6e} {level}"]
            bits = [f"{begin:.6e} {corner.vdd * ((band >> bit) & 1)}" for bit in range(4)]
            bits2 = [f"{begin + hold - 20e-12:.6e} {corner.vdd * ((band >> bit) & 1)}" for bit in range(4)]
            bands.append((bits, bits2))
            begin += hold
        for bit in range(4):
            points = " ".join(f"{first[bit]} {second[bit]}" for first, second in bands)
            control.append(f"alter @vband{bit}[pwl] = [ {points} ]")
        control += [f"alter @vctl[pwl] = [ {' '.join(levels)} ]",
                    f"tran {tmax:.4e} {begin:.6e} 0 {tmax:.4e}",
                    f"wrdata {name}_{index}.txt v(xring.a1p) v(xring.a1n) v(vctrl)",
                    *(after[index] if index < len(after) else []),
                    "destroy all"]
        outputs.append(f"{name}_{index}.txt")
    body = ring_body(corner, runs[0][0][0][1], start)
    log = simulate(folder, name, deck(corner, "ring frequency", body, control + list(extra[0])),
                   outputs + list(extra[1]))
    return outputs, log


def staircase_frequencies(folder, corner, name, steps, settles):
    """vctrl and mean frequency of the settled periods in each step of a staircase run.

    settles gives, for each step, the time after its start before which no
    edge is taken. Edges are where ring node a1p crosses a1n, read with cubic
    interpolation, since the sharp tap output ph0 moved by up to one time
    step from edge to edge at 50 steps a cycle.
    """
    time, (positive, negative, vctrl) = table(folder, name, 3)
    edges = fm.smooth_crossings(time, positive - negative, 0.0)
    start, volts, hertz = 0.0, [], []
    for (_, _, hold), settle in zip(steps, settles):
        first, last, count = fm.window_periods(edges, start, start + hold, settle)
        inside = (time >= first) & (time <= last)
        volts.append(float(np.mean(vctrl[inside])))
        hertz.append(count / (last - first))
        start += hold
    return volts, hertz


def start_table(folder, name, stop):
    """The ring's frequency against time from the kick, over START_TABLE_PERIODS from each time."""
    time, (positive, negative, _) = table(folder, name, 3)
    edges = fm.smooth_crossings(time, positive - negative, 0.0)
    rows = []
    for moment in START_TABLE_NS:
        after = edges[edges >= moment * 1e-9]
        if after.size <= START_TABLE_PERIODS or after[START_TABLE_PERIODS] > stop:
            break
        rows.append((moment, START_TABLE_PERIODS / (after[START_TABLE_PERIODS] - after[0])))
    if len(rows) < 3:
        raise FitError("the preset run's settling hold is too short for a start table")
    return rows


def fit_ring_preset(folder, corner, preset_vctrl):
    """Frequency of every band at the preset level, in one run from the start kick.

    Band 15 is held RING_SETTLE_PERIODS of its estimate, then every band
    from 15 down to 0 is held 3.2 periods of its estimate, and the full
    periods that start one estimated period or more after the band change
    are taken. The ring's state at the end of each band goes to
    RING_STATES, and its frequency against time from the kick is printed.
    """
    known = corner.name in RING_SPEED
    speed = RING_SPEED.get(corner.name, 1.0)
    cycles, fast = (3.2, 1.2) if known else (5.0, 1.7)
    estimates = {band: RING_BAND8_HZ * speed * RING_BAND_RATIO ** (band - 8) * ring_shape(preset_vctrl)
                 / ring_shape(0.9) for band in range(16)}
    settle = RING_SETTLE_PERIODS / estimates[15]
    steps, settles, after, moment = [], [], [], 0.0
    for band in range(15, -1, -1):
        hold = cycles / estimates[band] + (settle if band == 15 else 0.0)
        steps.append((band, preset_vctrl, hold))
        settles.append(1.0 / estimates[band] + (settle if band == 15 else 0.0))
        moment += hold
        after += state_measures(f"b{band}", moment - 0.1e-9)
    tmax = 1 / (STEPS_PER_CYCLE * fast * estimates[15])
    files, log = ring_runs(folder, corner, "ring_preset", [(steps, tmax)], after=[after])
    _, hertz = staircase_frequencies(folder, corner, files[0], steps, settles)

    states = {band: read_state(log, f"b{band}") for band in range(16)}
    (Path(folder) / RING_STATES).write_text(json.dumps(states, indent=1))
    for moment, frequency in start_table(folder, files[0], settle):
        print(f"ring_start_mhz_{moment}ns = {frequency / 1e6:.3f}")
    return {band: value for (band, _, _), value in zip(steps, hertz)}


def fit_ring_curves(folder, corner, bands, preset_vctrl, guess, isf_band=None):
    """Frequency against vctrl in the given bands, a deck a band with two staircase runs.

    Each deck starts from the ring's state at the end of its band in the
    preset run. The lower and upper levels run apart, each with the time
    step of its fastest level. Each level is held for 2.8 periods of its
    estimate, the first of a run for two more, and the full periods that
    start 0.6 estimated periods or more after the step are taken.
    """
    if isf_band is not None and isf_band not in bands:
        raise FitError(f"the ISF band {isf_band} is not among the fitted bands {bands}")
    states = load_states(folder)
    split = len(CURVE_LEVELS) // 2
    curves = {band: {"vctrl": [], "freq": []} for band in bands}
    for band in bands:
        runs, plans = [], []
        for levels in (CURVE_LEVELS[:split], CURVE_LEVELS[split:]):
            frequencies = guess[band] * ring_shape(levels) / ring_shape(preset_vctrl)
            holds = [2.8 / f for f in frequencies]
            holds[0] += 2.0 / frequencies[0]
            settles = [0.6 / f for f in frequencies]
            settles[0] += 2.0 / frequencies[0]
            steps = [(band, level, hold) for level, hold in zip(levels, holds)]
            runs.append((steps, 1 / (STEPS_PER_CYCLE * 1.1 * max(frequencies))))
            plans.append((steps, settles))
        extra = isf_lines(corner, isf_band, preset_vctrl, guess[isf_band]) if band == isf_band else ((), ())
        files, _ = ring_runs(folder, corner, f"ring_curves_{band}", runs, extra, start=(states[band], band))
        for (steps, settles), name in zip(plans, files):
            volts, hertz = staircase_frequencies(folder, corner, name, steps, settles)
            curves[band]["vctrl"] += volts
            curves[band]["freq"] += hertz
    for band, curve in curves.items():
        if np.any(np.diff(curve["freq"]) <= 0):
            raise FitError(f"band {band} does not rise with vctrl: {curve['freq']}")
    return curves


def bands_near(f_preset, target):
    frequencies = np.array([f_preset[band] for band in range(16)])
    return int(np.argmin(np.abs(np.log(frequencies / target))))


def used_bands(f_preset):
    """The band nearest each case frequency at the preset level, each band once."""
    bands = set()
    frequencies = np.array([f_preset[band] for band in range(16)])
    for targets in TARGETS_HZ.values():
        for target in targets:
            nearest = int(np.argmin(np.abs(np.log(frequencies / target))))
            bands.add(nearest)
    return sorted(bands)


def fit_ring(folder, corner, preset_vctrl):
    started = clock.time()
    f_preset = fit_ring_preset(folder, corner, preset_vctrl)
    if any(np.diff([f_preset[band] for band in range(16)]) <= 0):
        raise FitError("the preset frequency does not rise with the band")
    middle = clock.time()
    bands = used_bands(f_preset)
    isf_band = bands_near(f_preset, 600e6)
    curves = fit_ring_curves(folder, corner, bands, preset_vctrl, f_preset, isf_band)
    slopes = {}
    for band, curve in curves.items():
        volts, hertz = np.array(curve["vctrl"]), np.array(curve["freq"])
        slopes[band] = [float(s) for s in np.diff(hertz) / np.diff(volts)]
    return {
        "preset_vctrl": preset_vctrl,
        "f_preset": [f_preset[band] for band in range(16)],
        "curves": {str(band): curve for band, curve in curves.items()},
        "kvco_hz_per_v": {str(band): slope for band, slope in slopes.items()},
        "isf_band": isf_band,
        "method": "transient from a start kick, 50 steps a cycle, ring with gs_mmdload and gs_buf "
                  "loads on every phase (schematic)",
    }, {"ring_preset": middle - started, "ring_curves": clock.time() - middle}


# ----------------------------------------------------------------------------
# DTC
# ----------------------------------------------------------------------------
# Each run starts from the operating point with ref low, the DAC's preset
# state, and stops when refd rises, so no code pays for a 20 ns cycle. The
# table covers every trim that a calibration rests on, every 16 codes and
# every 4 below code 16, where the bow is steepest. At the least-squares
# gain and 0.5 % either side it read every spur case within 10 dB of the
# worst within 0.42 dB of the every-code table at tt and 0.16 dB at ss_hot
# (failure note 7.23). The every-code table is a hand run (make dtc-table).
# The static pins come through 1 kohm rather than kit buffers,
# which runs 25 % faster and moved the delays by 0.4 ps or less at tt, alike
# for every code within 0.04 ps. Steps
# of 10 ps are needed at ff_cold, where 20 ps steps put 0.7 LSB of false DNL
# on the carries; at tt 20 ps came within 0.3 ps of 10 ps and 50 ps moved the
# INL by 9 ps. refd drives copies of the gates that take it
# in gs_pfd and gs_bbpd rather than the blocks themselves, since their
# latches took 2000 iterations of gmin stepping at every operating point at
# ff_cold. Every run starts from nodesets of the code-0 operating point,
# found once a fit, since direct Newton fails at ff_cold and gmin stepping
# took a third of a run there; the delays moved by under 1e-4 ps (failure
# note 7.20).

DTC_STEP       = 10e-12
REF_EDGE       = 0.05e-9
BOW_END        = 16                       # codes below it take the steep end of the bow
BOW_STEP       = 4
TABLE_STEP     = 16
TABLE_CODES    = sorted(set(range(0, BOW_END, BOW_STEP)) | set(range(BOW_END, 256, TABLE_STEP)) | {128, 255})
EVERY_CODE     = list(range(256))


def dtc_body(corner, klu=True):
    vdd = corner.vdd
    body = [f".include {ROOT / 'spice/gs_dtc.spice'}",
            *pin("en", vdd, None), *pin("bypass", 0, None),
            *bus("code", 8, 0, vdd, None),
            *bus("trim", 3, 0, vdd, None),
            *bias_lines(("cp",)),
            "",
            "* reference, 100 ps edges through 50 ohm and a kit clock buffer",
            f"vref refsrc 0 pulse(0 {vdd} {REF_EDGE:.3e} 100p 100p 30n 60n)",
            "rref refsrc refpad 50",
            "xrefbuf refpad vss vss vdd vdd ref sky130_fd_sc_hd__buf_4",
            "",
            "xdtc vdd vss ref ib_dtc ib_thr code0 code1 code2 code3 code4 code5 code6 code7",
            "+ trim0 trim1 trim2 bypass en refd gs_dtc",
            "",
            "* refd loads: the gates that take refd in gs_pfd and gs_bbpd, and the core's wire",
            "xlpp vdd refd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "xlpn vss refd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "xlbp vdd refd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xlbn vss refd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            "cw_refd refd vss 30f"]
    return body + ([".option klu"] if klu else [])


# ----------------------------------------------------------------------------
# Slope trim walk
# ----------------------------------------------------------------------------
# gs_lms starts each setting at a trim chosen by N and steps it while the
# calibrated gain, codes per VCO period, lies outside 169 to 241. The fits
# follow the same walk, so that every trim a calibration rests on is fitted,
# at nominal and in a mismatch sample alike. The calibrated gain is the
# least-squares slope over the codes in use, which the DTC's bow put 1.1 %
# from the slope of the end codes at ss_hot. A walk therefore steps on the
# end codes only where they lie more than 3 % outside the window, and
# otherwise rests at the trim until its table gives the least-squares gain.

TRIM_WINDOW = (169, 241)
BOW_MARGIN  = 0.03
REF_HZ      = 50e6


def first_trim(n):
    return 2 if n < 10 else 3 if n < 12 else 4 if n < 14 else 5


def calibration_frequency(n, frac):
    """Frequency at which gs_lms calibrates the gain, M -+ 1/8 near an integer M."""
    one = 65536
    near = 4096
    if frac > one - near:
        return (n + 7 / 8) * REF_HZ
    if frac < near and n > 8:
        return (n - 1 + 7 / 8) * REF_HZ
    if frac < near:
        return (n + 1 / 8) * REF_HZ
    return (n + frac / one) * REF_HZ


def least_squares_gain(frequency, codes, delays):
    """Codes per VCO period from the least-squares slope over the codes that the gain sweeps."""
    every = np.interp(np.arange(256), codes, delays)
    top = min(255, int(np.ceil(255 / (frequency * (every[255] - every[0])))))
    used = np.arange(top + 1)
    return 1 / (frequency * np.polyfit(used, every[used], 1)[0])


def trim_walk(n, frequency, full_scales, tables=None):
    """Trim at which the walk from N's first trim rests, and whether every trim on the way was fitted.

    tables, {trim: (codes, delays)}, gives the least-squares gain where a
    trim has one; without them the walk steps on the end codes alone.
    """
    trim = first_trim(n)
    for _ in range(8):
        if trim not in full_scales:
            return trim, False
        if not full_scales[trim] > 0:
            raise FitError(f"trim {trim} has no full scale: {full_scales[trim]!r}")
        gain = 255 / (frequency * full_scales[trim])
        margin = 1.0
        if tables is not None and trim in tables:
            gain = least_squares_gain(frequency, *tables[trim])
        elif tables is not None:
            margin = 1 + BOW_MARGIN
        if gain < TRIM_WINDOW[0] / margin and trim < 7:
            trim += 1
        elif gain > TRIM_WINDOW[1] * margin and trim > 0:
            trim -= 1
        else:
            return trim, True
    raise FitError(f"the slope trim walk at N = {n}, {frequency / 1e6:.3f} MHz does not settle")


def trims_needed(settings, full_scales, tables=None):
    """Trims still to fit for the walks of the fractional settings, and the trim each rests on.

    Integer settings bypass the DTC and run no walk.
    """
    missing, resting = set(), {}
    for n, frac in settings:
        if frac == 0:
            continue
        trim, done = trim_walk(n, calibration_frequency(n, frac), full_scales, tables)
        if done:
            resting[(n, frac)] = trim
        else:
            missing.add(trim)
    return sorted(missing), resting


GROUP_SETTINGS = [(8, 1), (12, 655), (15, 65535)]          # the first fractional case of each group
FIRST_TRIMS    = {group: first_trim(n) for group, (n, _) in zip(TARGETS_HZ, GROUP_SETTINGS)}
SPUR_SETTINGS  = [(n, frac) for n in (8, 12, 15) for frac in (1, 1024, 4095, 4097, 32768, 65535)]


def nominal_settings():
    """The case frequencies and the model bench's spur cases, whose walks can rest on other trims."""
    targets = [(int(target / REF_HZ), int(round((target / REF_HZ % 1) * 65536)) % 65536)
               for targets in TARGETS_HZ.values() for target in targets]
    return list(dict.fromkeys(targets + SPUR_SETTINGS))


def dtc_runs(folder, corner, name, plan, bypass_trim=None, start=None):
    """Delay of each code of plan, {trim: codes}, and in bypass, one run each from the preset state.

    start holds the nodesets of the deck's operating point. Every round's
    deck has the same body, so an empty list is filled by the first round
    and serves the rounds after it.
    """
    vdd = corner.vdd
    runs = [(f"dtc_t{trim}_c{code}", code, trim, 0) for trim, codes in plan.items() for code in codes]
    if bypass_trim is not None:
        runs.append(("dtc_bypass", 0, bypass_trim, 1))
    body = dtc_body(corner)
    start = [] if start is None else start
    if not start:
        start += nodesets(folder, corner, f"{name}_op", body)
    body += start
    control, outputs = [], []
    for run, code, trim, bypass in runs:
        control += set_bus("code", 8, code, vdd) + set_bus("trim", 3, trim, vdd)
        control += [f"alter vbypass dc = {vdd * bypass}",
                    "save v(ref) v(refd) v(xdtc.xramp.r)",
                    f"stop when v(refd) > {0.6 * vdd}",
                    f"tran 5e-12 30e-9 0 {DTC_STEP:.3e}",
                    f"wrdata {run}.txt v(ref) v(refd) v(xdtc.xramp.r)",
                    "destroy all", "delete all"]
        outputs.append(f"{run}.txt")
    simulate(folder, name, deck(corner, "DTC delay per code", body, control), outputs)

    delays = {}
    for run, code, trim, bypass in runs:
        time, (ref, refd, _) = table(folder, f"{run}.txt", 3)
        try:
            delays[(trim, code) if not bypass else "bypass"] = fm.edge_delay(time, ref, refd, vdd / 2)
        except MeasureError as error:
            raise FitError(f"{run}: {error}") from None
    return delays


def fit_dtc(folder, corner, settings=None, with_bypass=True, probe=True, codes=TABLE_CODES, groups=True):
    """DTC table at every trim that the slope trim walks of the settings rest on.

    The walks start at N's first trim. With probe every round runs only the
    end codes of the trims a walk passes and the table of the trims it rests
    on, so no table is run at a trim that no calibration uses. Without probe
    the first round runs the whole table at every first trim. codes is the
    table; groups adds the first fractional setting of each frequency group,
    whose trims the ramp slope and the summary read.
    """
    codes = sorted(codes)
    settings = list(settings or nominal_settings()) + (GROUP_SETTINGS if groups else [])
    delays, bypass = {}, None
    ends = [codes[0], codes[-1]]
    if ends != [0, 255]:
        raise FitError(f"a DTC table must run from code 0 to 255, not {ends}")
    first = sorted({first_trim(n) for n, frac in settings if frac})
    plan = {trim: ends if probe else codes for trim in first}
    start = []
    for round_ in range(10):
        found = dtc_runs(folder, corner, f"dtc_{round_}", plan,
                         FIRST_TRIMS["600"] if with_bypass and round_ == 0 else None, start)
        bypass = found.pop("bypass", bypass)
        delays |= found
        full_scales = {trim: delays[(trim, ends[1])] - delays[(trim, ends[0])]
                       for trim in range(8) if (trim, ends[0]) in delays}
        tables = {trim: (codes, [delays[(trim, code)] for code in codes])
                  for trim in full_scales if all((trim, code) in delays for code in codes)}
        missing, resting = trims_needed(settings, full_scales, tables)
        plan = {trim: ends for trim in missing}
        plan |= {trim: [code for code in codes if (trim, code) not in delays]
                 for trim in set(resting.values())}
        plan = {trim: wanted for trim, wanted in plan.items() if wanted}
        if not plan:
            break
    else:
        raise FitError("the slope trim walks still ask for new DTC runs after ten rounds")

    result = {}
    for trim in [trim for trim in range(8) if all((trim, code) in delays for code in codes)]:
        values = np.array([delays[(trim, code)] for code in codes])
        lsb, inl, dnl = fm.inl_dnl(codes, values)
        carries = {f"{code}/{code + 1}": float(dnl[codes.index(code)]) for code in codes[:-1]
                   if code + 1 in codes}
        result[str(trim)] = {
            "codes": list(codes),
            "delay": values.tolist(),
            "full_scale": float(values[-1] - values[0]),
            "lsb": lsb,
            "inl_lsb": inl.tolist(),
            "inl_ps_max": float(np.max(np.abs(inl)) * lsb * 1e12),
            "dnl_lsb_carries": carries,
        }
    output = {"trims": result,
              "full_scale_passed": {str(trim): value for trim, value in full_scales.items()
                                    if str(trim) not in result},
              "resting_trims": {f"{n}/{frac}": trim for (n, frac), trim in resting.items()},
              "method": f"one run a code from the preset state to the refd edge, {DTC_STEP * 1e12:.0f} ps "
                        f"steps, {len(codes)} codes, at every trim that the gs_lms slope trim walks "
                        "rest on (extracted DTC core)"}
    if groups:
        output["trim_for_group"] = {group: resting[setting] for group, setting in zip(TARGETS_HZ, GROUP_SETTINGS)}
        output["ramp_slope_v_per_s"], output["ramp_trip_v"] = ramp_slope(folder, corner,
                                                                         output["trim_for_group"]["600"])
    if with_bypass:
        output["bypass_delay"] = bypass
    return output


def ramp_slope(folder, corner, trim):
    """Slope of the ramp node r and its level 0.8 ns before refd, at code 128 and the 600 MHz trim.

    The comparator takes about 0.5 ns from its static trip level to refd at
    tt, and r stops falling when it fires, so the slope is read earlier.
    """
    time, (ref, refd, ramp) = table(folder, f"dtc_t{trim}_c128.txt", 3)
    edge = fm.edge_after(time, refd, corner.vdd / 2, fm.edge_after(time, ref, corner.vdd / 2, 0.0))
    moment = edge - 0.8e-9
    slope = float(np.interp(moment + 0.05e-9, time, ramp) - np.interp(moment - 0.05e-9, time, ramp)) / 0.1e-9
    if slope >= 0:
        raise FitError("the DTC ramp does not fall before refd")
    return -slope, float(np.interp(moment, time, ramp))


# ----------------------------------------------------------------------------
# Sampling flop and pump zero
# ----------------------------------------------------------------------------
# The pump's charge is read per pulse, against the skew of fb behind refd at
# the detector inputs, in runs that prime the PFD with a coincident pair of
# edges first, as a loop cycle would. Its zero and its slope there both move
# with the edges' shapes, so refd comes through the DTC's output gate and fb
# through a drive-4 stage in place of the divider's retiming flop, each with
# its pin and route loads. The flop needs no priming, so its switch point is
# bisected in short runs of gs_bbpd beside gs_pfd's inputs at trim 0 and at
# the single-bit trims, and every trim follows from the binary weights.

PRIME_AT   = 0.3e-9
MEASURE_AT = 3.3e-9                       # the earliest measured edge clears the priming pulse
PUMP_STEP  = 10e-12
PUMP_SKEWS = [-800e-12, -400e-12, -200e-12, -100e-12, -50e-12, -25e-12, 0.0,
              25e-12, 50e-12, 100e-12, 200e-12, 400e-12, 800e-12]
PUMP_VCTRL = 0.9
PUMP_TAIL  = 2.5e-9                       # after the later edge, for the reset and the pump's recovery
FLOP_AT    = 0.6e-9                       # leaves room to launch fb before refd by a stage's delay
FLOP_SETTLE = 2e-9                        # sign rose 0.7 ns after refd at ss_hot, trim 15
FLOP_STEP  = 5e-12
FLOP_RANGE = 250e-12
FLOP_HALVINGS = 8
BBPD_TRIMS = [0, 1, 2, 4, 8, 15]


def skew_pwl(vdd, delay):
    """A rising edge at MEASURE_AT + delay, after one 0.8 ns priming pulse at PRIME_AT."""
    times = [0, PRIME_AT, PRIME_AT + 50e-12, PRIME_AT + 0.8e-9, PRIME_AT + 0.85e-9]
    levels = [0, 0, vdd, vdd, 0]
    times += [MEASURE_AT + delay, MEASURE_AT + delay + 50e-12, 10e-9]
    levels += [0, vdd, vdd]
    return " ".join(f"{t:.5e} {v}" for t, v in zip(times, levels))


def detector_drivers(vdd, refs, fbs):
    """refd and fb as gs_core drives them, from the two sources' waveforms.

    refd leaves gs_dtc through its and2_2 with enable high. fb leaves gs_mmd
    through a dfxtp_4, whose drive-4 output stage a buf_4 stands for, as it
    does in the loop bench's settling run.
    """
    return [f"vrefs refs_src 0 {refs}",
            f"vfbs fbs_src 0 {fbs}",
            "xrefd refs_src vdd vss vss vdd vdd refd sky130_fd_sc_hd__and2_2",
            "xfb fbs_src vss vss vdd vdd fb sky130_fd_sc_hd__buf_4",
            "cw_refd refd vss 35f",
            "cw_fb fb vss 32f"]


def pulse_charge(time, current, refd, fb, level, first):
    """Skew of fb behind refd and the net charge of the pulse pair from first, less the standing current.

    first is the earlier source edge. The standing current is taken over
    0.4 ns ending 0.2 ns before it, and the charge from there to the end.
    """
    before = (time >= first - 0.6e-9) & (time <= first - 0.2e-9)
    if before.sum() < 3:
        raise FitError("too few points before the measured edges to take the pump's standing current")
    inside = time >= first - 0.2e-9
    standing = float(np.mean(current[before]))
    charge = float(np.trapezoid(current[inside] - standing, time[inside]))
    skew = fm.edge_after(time, fb, level, first - 0.3e-9) - fm.edge_after(time, refd, level, first - 0.3e-9)
    return skew, charge


def detector_stages(folder, corner):
    """Delays of the refd and fb stages into the detectors' inputs, from one primed edge pair."""
    vdd = corner.vdd
    body = [*detector_drivers(vdd, f"pwl({skew_pwl(vdd, 0.0)})", f"pwl({skew_pwl(vdd, 0.0)})"),
            "xpfd vdd vss refd fb up upb dn dnb gs_pfd",
            "xbbpd vdd vss refd fb vss vss vss vss sign gs_bbpd",
            "csign sign vss 2f",
            ".option klu"]
    control = [f"tran {PUMP_STEP:.2e} {MEASURE_AT + 1e-9:.4e} 0 {PUMP_STEP:.2e}",
               "wrdata detector_stages.txt v(refs_src) v(fbs_src) v(refd) v(fb)"]
    simulate(folder, "detector_stages", deck(corner, "detector input stages", body, control),
             ["detector_stages.txt"])
    time, (refs, fbs, refd, fb) = table(folder, "detector_stages.txt", 4)
    start = MEASURE_AT - 0.3e-9
    try:
        return (fm.edge_after(time, refd, vdd / 2, start) - fm.edge_after(time, refs, vdd / 2, start),
                fm.edge_after(time, fb, vdd / 2, start) - fm.edge_after(time, fbs, vdd / 2, start))
    except MeasureError as error:
        raise FitError(f"detector_stages: {error}") from None


def fit_pump_pulse(folder, corner, shift):
    """Net charge of one pulse pair at every skew, and the reset pulse.

    shift is the fb stage's delay less the refd stage's, taken off the
    sources' skews so that the skews at the inputs fall near PUMP_SKEWS.
    """
    vdd = corner.vdd
    body = [*pin("en", vdd), *pin("preset", 0),
            *bus("cpcode", 6, NOMINAL_CPCODE, vdd),
            *bias_lines(("dtc", "thr")),
            *detector_drivers(vdd, f"pwl({skew_pwl(vdd, 0.0)})", f"pwl({skew_pwl(vdd, 0.0)})"),
            "xpfd vdd vss refd fb up upb dn dnb gs_pfd",
            "xcp vdd vss up upb dn dnb ib_cp cpcode0 cpcode1 cpcode2 cpcode3 cpcode4 cpcode5 en preset vctrl gs_cp",
            "xlpf vctrl_f vss gs_lpf",
            "vhold vctrl vctrl_f 0",
            "rset vctrl_f vset 1",
            f"vset vset vss {PUMP_VCTRL}",
            "xbbpd vdd vss refd fb vss vss vss vss sign gs_bbpd",
            "csign sign vss 2f",
            ".option klu"]
    body += nodesets(folder, corner, "pump_op", body)
    sources = [round((skew - shift) * 1e15) * 1e-15 for skew in PUMP_SKEWS]
    control = []
    for index, skew in enumerate(sources):
        stop = MEASURE_AT + max(skew, 0.0) + PUMP_TAIL
        control += [f"alter @vfbs[pwl] = [ {skew_pwl(vdd, skew)} ]",
                    f"tran {PUMP_STEP:.2e} {stop:.4e} 0 {PUMP_STEP:.2e}",
                    f"wrdata pump_pulse_{index}.txt i(vhold) v(refd) v(fb) v(up)",
                    "destroy all"]
    outputs = [f"pump_pulse_{index}.txt" for index in range(len(sources))]
    simulate(folder, "pump_pulse", deck(corner, "pump charge per pulse", body, control), outputs)

    skews, charges, reset = [], [], None
    for index, skew in enumerate(sources):
        time, (current, refd, fb, up) = table(folder, f"pump_pulse_{index}.txt", 4)
        first = MEASURE_AT + min(skew, 0.0)
        try:
            found = pulse_charge(time, current, refd, fb, vdd / 2, first)
            if PUMP_SKEWS[index] == 0.0:
                rise = fm.edge_after(time, up, vdd / 2, first - 0.3e-9)
                reset = fm.edge_after(time, up, vdd / 2, rise, rising=False) - rise
        except MeasureError as error:
            raise FitError(f"pump_pulse_{index}: {error}") from None
        skews.append(found[0])
        charges.append(found[1])
    if np.any(np.diff(skews) <= 0) or np.any(np.diff(charges) <= 0):
        raise FitError("the pump's charge does not grow with the skew of fb behind refd")
    zero = fm.zero_crossing(skews, charges)
    return {
        "code": NOMINAL_CPCODE,
        "vctrl": PUMP_VCTRL,
        "skew": [float(value) for value in skews],
        "charge": [float(value) for value in charges],
        "zero": float(zero),
        "method": "net charge of one primed pulse pair at 13 skews, refd and fb through the core's "
                  "output stages, skew read at the detector inputs (schematic)",
    }, reset


def fit_bbpd(folder, corner):
    vdd = corner.vdd
    refd_stage, fb_stage = detector_stages(folder, corner)
    shift = fb_stage - refd_stage
    if abs(shift) > FLOP_AT - FLOP_RANGE - 50e-12:
        raise FitError(f"the fb stage's delay differs from the refd stage's by {shift * 1e12:.0f} ps, "
                       "beyond the flop run's room")
    pulse, reset = fit_pump_pulse(folder, corner, shift)
    step = f"pwl(0 0 {FLOP_AT:.5e} 0 {FLOP_AT + 50e-12:.5e} {vdd} 10e-9 {vdd})"
    body = [*bus("bbtrim", 4, 0, vdd),
            *detector_drivers(vdd, step, step),
            "xpfd vdd vss refd fb up upb dn dnb gs_pfd",
            "xbbpd vdd vss refd fb bbtrim0 bbtrim1 bbtrim2 bbtrim3 sign gs_bbpd",
            "csign sign vss 2f",
            ".option klu"]
    stop = FLOP_AT + FLOP_SETTLE

    # the two stages' delays differ, so the skew is bisected at the inputs
    control = [f"let vdd = {vdd}"]
    for trim in BBPD_TRIMS:
        control += set_bus("bbtrim", 4, trim, vdd)
        control += [f"let low = {-FLOP_RANGE}", f"let high = {FLOP_RANGE}", f"repeat {FLOP_HALVINGS}",
                    "let middle = (low + high) / 2",
                    f"let late = {FLOP_AT - shift:.5e} + middle",
                    "let late2 = late + 50e-12",
                    f"alter @vfbs[pwl] = [ 0 0 $&late 0 $&late2 {vdd} 10e-9 {vdd} ]",
                    f"tran {FLOP_STEP:.2e} {stop:.4e} 0 {FLOP_STEP:.2e}",
                    "let final = v(sign)[length(v(sign)) - 1]",
                    "if final > vdd / 2",
                    "let low = middle",
                    "else",
                    "let high = middle",
                    "end",
                    "destroy all",
                    "end",
                    "let switch = (low + high) / 2",
                    f"echo bbpd_switch {trim} $&switch $&low $&high"]
    log = simulate(folder, "bbpd", deck(corner, "sampling flop switch point", body, control), [])

    found = {}
    for match in re.finditer(r"(?m)^bbpd_switch (\d+) (\S+) (\S+) (\S+)\s*$", log):
        trim, switch = int(match[1]), float(match[2])
        if FLOP_RANGE - abs(switch) < 2 * FLOP_RANGE / 2 ** FLOP_HALVINGS:
            raise FitError(f"the flop's switch point at trim {trim} lies outside +-{FLOP_RANGE * 1e12:.0f} ps")
        found[trim] = switch
    if sorted(found) != sorted(BBPD_TRIMS):
        raise FitError(f"switch points found for trims {sorted(found)}, not {BBPD_TRIMS}")
    pump_zero = pulse["zero"]
    steps = [found[1 << bit] - found[0] for bit in range(4)]
    offsets = [found[0] + sum(steps[bit] for bit in range(4) if (trim >> bit) & 1) - pump_zero
               for trim in range(16)]
    return {
        "trims": list(range(16)),
        "offset": [float(value) for value in offsets],
        "switch_points": {str(trim): value for trim, value in found.items()},
        "pump_zero": float(pump_zero),
        "superposition_error_trim15": float(offsets[15] - (found[15] - pump_zero)),
        "method": "bisection of fb against refd at the detector inputs, gs_bbpd beside gs_pfd, at trims "
                  "0, 1, 2, 4, 8 and 15, less the pump's zero from its charge per pulse (schematic)",
    }, pulse, reset, fb_stage


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------
# gs_mmd at ratio 12 from a 612.5 MHz clock, fb loaded by both detectors. The
# delay is taken from the clock edge just before each fb edge, which is
# unambiguous while it stays under half a clock period.

DIVIDER_CLOCK = 612.5e6
DIVIDER_RATIO = 12


def fit_divider(folder, corner):
    vdd = corner.vdd
    period = 1 / DIVIDER_CLOCK
    body = [*bus("ratio", 5, DIVIDER_RATIO, vdd, "sky130_fd_sc_hd__buf_2"),
            "* clock, 50 ps edges through 50 ohm and a kit buffer, as a ring tap would drive",
            f"vck cksrc 0 pulse(0 {vdd} 0.5n 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})",
            "rck cksrc ckpad 50",
            "xckbuf ckpad vss vss vdd vdd ck sky130_fd_sc_hd__buf_4",
            "cw_ck ck vss 12f",
            "xmmd vdd vss ck ratio0 ratio1 ratio2 ratio3 ratio4 fb gs_mmd",
            "vrefd refd vss 0",
            "xpfd vdd vss refd fb up upb dn dnb gs_pfd",
            "xbbpd vdd vss refd fb vss vss vss vss sign gs_bbpd",
            "cw_fb fb vss 30f",
            ".option klu"]
    stop = 0.5e-9 + (2 * DIVIDER_RATIO + 3) * period
    control = [f"tran 5e-12 {stop:.5e} 0 {period / STEPS_PER_CYCLE:.4e}",
               "wrdata divider.txt v(ck) v(fb)", "destroy all"]
    simulate(folder, "divider", deck(corner, "divider delay", body, control), ["divider.txt"])
    time, (ck, fb) = table(folder, "divider.txt", 2)
    clock_edges = crossings(time, ck, vdd / 2)
    fb_edges = crossings(time, fb, vdd / 2)
    if fb_edges.size < 2:
        raise FitError("the divider gave fewer than two fb edges")
    counts = np.round(np.diff(fb_edges) / period)
    if np.any(counts != DIVIDER_RATIO):
        raise FitError(f"the divider counted {counts.tolist()}, not {DIVIDER_RATIO}")
    delays = []
    for edge in fb_edges[1:]:
        before = clock_edges[clock_edges < edge]
        delays.append(edge - before[-1])
    delay = float(np.mean(delays))
    if delay > 0.5 * period or np.ptp(delays) > 2e-12:
        raise FitError(f"the divider delay {delays} is not one clear value under half a period")
    return delay


# ----------------------------------------------------------------------------
# Start-up: bias from en, filter preset from 0 V
# ----------------------------------------------------------------------------

EN_AT        = 10e-9
STARTUP_STOP = 3e-6                       # both settle within 1 us at every corner
IB_CP_PLAN   = 10e-6


def fit_startup(folder, corner):
    """Bias start-up with the pump running, then the filter preset from 0 V.

    The pump's input diode is open while preset is high, so ib_cp is only
    drawn, and only measured, in the first run with preset low.
    """
    vdd = corner.vdd
    body = [f"ven en_src 0 pwl(0 0 {EN_AT:.3e} 0 {EN_AT + 100e-12:.3e} {vdd})",
            "xen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_1",
            *pin("preset", 0),
            *pin("up", 0), *pin("upb", vdd), *pin("dn", 0), *pin("dnb", vdd),
            *bus("cpcode", 6, NOMINAL_CPCODE, vdd),
            "xbias vdd vss en ib_dtc ib_thr ib_cp gs_bias",
            "xdio_dtc ib_dtc ib_dtc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58",
            "xdio_thr ib_thr ib_thr vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.45 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58",
            "vicp ib_cp_pump ib_cp 0",
            "xcp vdd vss up upb dn dnb ib_cp_pump cpcode0 cpcode1 cpcode2 cpcode3 cpcode4 cpcode5 en preset vctrl gs_cp",
            "xlpf vctrl vss gs_lpf",
            "cw_vctrl vctrl vss 40f",
            ".ic v(vctrl)=0 v(xlpf.nzero)=0"]
    control = [f"tran 1e-9 {STARTUP_STOP:.3e} 0 5e-9", "wrdata startup_bias.txt i(vicp)", "destroy all",
               f"alter vpreset dc = {vdd}",
               f"tran 1e-9 {STARTUP_STOP:.3e} 0 5e-9", "wrdata startup_preset.txt v(vctrl)", "destroy all"]
    simulate(folder, "startup", deck(corner, "bias start-up and filter preset", body, control),
             ["startup_bias.txt", "startup_preset.txt"])
    result = {"method": f"gs_bias, gs_cp and gs_lpf from en rising at 10 ns, {STARTUP_STOP * 1e6:.0f} us runs, "
                        "preset low for ib_cp and high for vctrl from 0 V (schematic)"}

    # filter preset
    time, (vctrl,) = table(folder, "startup_preset.txt", 1)
    tail = time > 0.9 * time[-1]
    final_vctrl = float(np.mean(vctrl[tail]))
    if np.ptp(vctrl[tail]) > 1e-3 * final_vctrl:
        raise FitError(f"vctrl still moves in the last tenth of the preset run, {np.ptp(vctrl[tail]) * 1e3:.2f} mV")
    try:
        result["preset_settle"] = fm.settle_time(time, vctrl, final_vctrl, 0.01)
        result["preset_tau"] = fm.edge_after(time, vctrl, (1 - np.exp(-1)) * final_vctrl, 0.0)
    except MeasureError as error:
        raise FitError(f"preset: {error}") from None
    result["preset_vctrl"] = final_vctrl

    # A bias that has not started is kept as a failure beside the preset figures
    # trap rings on this branch current from step to step, so pairs are averaged
    time, (current,) = table(folder, "startup_bias.txt", 1)
    time, current = 0.5 * (time[1:] + time[:-1]), 0.5 * np.abs(current[1:] + current[:-1])
    tail = time > 0.9 * time[-1]
    final_current = float(np.mean(current[tail]))
    result["ib_cp_final_a"] = final_current
    result["bias_settle"] = None
    if not 0.5 * IB_CP_PLAN < final_current < 2 * IB_CP_PLAN:
        result["bias_failure"] = (f"ib_cp is {final_current * 1e6:.3f} uA {STARTUP_STOP * 1e6:.0f} us after en, "
                                  f"not near the planned {IB_CP_PLAN * 1e6:.0f} uA")
    elif np.ptp(current[tail]) > 1e-3 * final_current:
        result["bias_failure"] = (f"ib_cp has not settled {STARTUP_STOP * 1e6:.0f} us after en, "
                                  f"{np.min(current[tail]) * 1e6:.3f} to {np.max(current[tail]) * 1e6:.3f} uA "
                                  "in the last tenth of the run")
    else:
        result["bias_settle"] = fm.settle_time(time, current, final_current, 0.01, start=EN_AT)
    return result


# ----------------------------------------------------------------------------
# All fits
# ----------------------------------------------------------------------------

class Fitter:
    """Runs fits one after another, keeping each one's wall time and failure."""

    def __init__(self, folder):
        self.corner = corner_from_environment()
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.params = {"corner": self.corner.name, "vdd": self.corner.vdd, "temp": self.corner.temp,
                       "times": {}}
        self.failures = {}

    def run(self, name, function, *args):
        started = clock.time()
        try:
            return function(self.folder, self.corner, *args)
        except (FitError, MeasureError) as error:
            self.failures[name] = str(error)
            return None
        finally:
            self.params["times"][name] = round(clock.time() - started, 2)

    def finish(self):
        if self.failures:
            error = FitError("; ".join(f"{name}: {text}" for name, text in self.failures.items()))
            error.params = self.params
            raise error
        return self.params


def fit_all(folder, ring_fit=None, dtc_options=(), noise=True):
    """Every block fit at the environment's corner.

    ring_fit replaces fit_ring and dtc_options are fit_dtc's arguments after
    the corner, for a bench that needs less; without noise the noise fits
    are left out and the caller supplies that group.
    """
    fitter = Fitter(folder)
    params = fitter.params
    found = fitter.run("cp", fit_cp)
    preset_vctrl = fitter.corner.vdd / 2
    if found:
        params["cp"], preset_vctrl = found
    params["lpf"] = fitter.run("lpf", fit_lpf)
    ring = fitter.run("ring", ring_fit or fit_ring, preset_vctrl)
    if ring:
        params["ring"], parts = ring
        params["times"] |= {name: round(value, 2) for name, value in parts.items()}
    params["dtc"] = fitter.run("dtc", fit_dtc, *dtc_options)
    bbpd = fitter.run("bbpd", fit_bbpd)
    delays = {}
    if bbpd:
        params["bbpd"], params["pump_pulse"], delays["pfd_reset"], delays["fb_stage"] = bbpd
    delays["divider"] = fitter.run("divider", fit_divider)
    params["delays"] = delays
    params["startup"] = fitter.run("startup", fit_startup)
    if params["startup"] and params["startup"]["bias_settle"] is None:
        fitter.failures["startup"] = params["startup"]["bias_failure"]
    if ring and noise:
        params["noise"] = fitter.run("noise", fit_noise, params["ring"], params["ring"]["isf_band"], params["dtc"])
    return fitter.finish()


def fit_dtc_only(folder, settings=None):
    """The DTC fit that a mismatch sample's spur needs, at the trims its own walks need.

    The pump is not fitted here, since the sample's spur does not use it.
    """
    fitter = Fitter(folder)
    fitter.params["dtc"] = fitter.run("dtc", fit_dtc, settings, True, True)
    return fitter.finish()


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summary(params):
    lines = [f"fit_{name}_s = {value:.1f}" for name, value in params["times"].items()]
    ring = params.get("ring")
    if ring:
        lines += [f"ring_preset_band{band}_mhz = {hertz / 1e6:.2f}" for band, hertz in enumerate(ring["f_preset"])]
        for band, curve in ring["curves"].items():
            slope = np.interp(ring["preset_vctrl"], curve["vctrl"][:-1], ring["kvco_hz_per_v"][band])
            lines.append(f"ring_kvco_band{band}_mhz_per_v = {slope / 1e6:.1f}")
    dtc = params.get("dtc")
    if dtc:
        for trim, table_ in dtc["trims"].items():
            lines += [f"dtc_full_scale_trim{trim}_ns = {table_['full_scale'] * 1e9:.4f}",
                      f"dtc_lsb_trim{trim}_ps = {table_['lsb'] * 1e12:.3f}",
                      f"dtc_inl_trim{trim}_ps = {table_['inl_ps_max']:.2f}"]
        if "bypass_delay" in dtc:
            lines.append(f"dtc_bypass_delay_ns = {dtc['bypass_delay'] * 1e9:.4f}")
    cp = params.get("cp")
    if cp:
        lines += [f"cp_current_code{code}_ua = {current * 1e6:.3f}" for code, current in zip(cp["codes"], cp["current"])]
        lines.append(f"cp_mismatch_max_pct = {100 * max(abs(m) for m in cp['mismatch']):.3f}")
    bbpd = params.get("bbpd")
    if bbpd:
        lines += [f"bbpd_offset_trim0_ps = {bbpd['offset'][0] * 1e12:.2f}",
                  f"bbpd_offset_trim15_ps = {bbpd['offset'][15] * 1e12:.2f}"]
    pulse = params.get("pump_pulse")
    if pulse:
        lines.append(f"pump_zero_ps = {pulse['zero'] * 1e12:.2f}")
    lpf = params.get("lpf")
    if lpf:
        lines += [f"lpf_r1_kohm = {lpf['r1'] / 1e3:.4f}", f"lpf_c1_pf = {lpf['c1'] * 1e12:.3f}",
                  f"lpf_c2_pf = {lpf['c2'] * 1e12:.4f}"]
    for name, value in params.get("delays", {}).items():
        if value is not None:
            lines.append(f"delay_{name}_ps = {value * 1e12:.2f}")
    startup = params.get("startup")
    if startup:
        if startup["bias_settle"] is not None:
            lines.append(f"bias_settle_us = {startup['bias_settle'] * 1e6:.4f}")
        lines += [f"preset_tau_us = {startup['preset_tau'] * 1e6:.4f}",
                  f"preset_settle_us = {startup['preset_settle'] * 1e6:.4f}"]
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/fits"))
    try:
        params = fit_all(folder)
        failed = None
    except FitError as error:
        params, failed = getattr(error, "params", None), error
    if params is not None:
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        print("\n".join(summary(params)))
    if failed:
        sys.exit(f"fits: {failed}")



# ----------------------------------------------------------------------------
# Noise estimates
# ----------------------------------------------------------------------------
# Every figure here is an estimate from simulated sensitivities and device
# noise, never a noise transient. The ring's ISF comes from small charge
# kicks into node a2p, one every three periods at a new phase, in the band
# nearest 600 MHz at the preset level, and the device noise of the cell that
# drives a2p from .noise at sixteen bias points of the same cycle. Edges are
# read where a2p crosses a2n, with cubic interpolation, since straight-line
# crossings of ph0 at 50 steps a cycle scatter by 1 to 2 ps.

KICKS        = 20
KICK_CHARGE  = 10e-15
KICK_WIDTH   = 10e-12
KICK_SPACING = 3
NOISE_POINTS = 16
NOISE_OFFSETS = [1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 2.5e7]
RING_NODES   = 8


def kick_times(period):
    return [(5 + KICK_SPACING * k + k / KICKS) * period for k in range(KICKS)]


def isf_lines(corner, band, vctrl, frequency):
    period = 1 / frequency
    kicks = kick_times(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for moment in kicks:
        points += [f"{moment - KICK_WIDTH / 2:.6e} 0", f"{moment:.6e} {peak:.6e}", f"{moment + KICK_WIDTH / 2:.6e} 0"]
    stop = kicks[-1] + 4 * period
    lines = [f"alter @vband{bit}[pwl] = [ 0 {corner.vdd * ((band >> bit) & 1)} 1 {corner.vdd * ((band >> bit) & 1)} ]"
             for bit in range(4)]
    lines += [f"alter @vctl[pwl] = [ 0 {vctrl} 1 {vctrl} ]",
              f"alter @ikick[pwl] = [ {' '.join(points)} ]",
              f"tran {period / STEPS_PER_CYCLE:.4e} {stop:.6e} 0 {period / STEPS_PER_CYCLE:.4e}",
              "wrdata ring_isf.txt v(ph0) v(xring.a1p) v(xring.a1n) v(xring.a2p) v(xring.a2n)",
              "destroy all"]
    return lines, ["ring_isf.txt"]


def read_isf(folder, corner, frequency):
    """ISF terms at node a2p and the cell's bias at NOISE_POINTS phases of one unkicked period."""
    time, (phase, inp, inn, outp, outn) = table(folder, "ring_isf.txt", 5)
    edges = fm.smooth_crossings(time, outp - outn, 0.0)
    kicks = kick_times(1 / frequency)
    try:
        period = float(np.mean(np.diff(edges[(edges > 2 / frequency) & (edges < kicks[0])])))
        shifts = fm.kick_shifts(edges, kicks, period, before=2, after=2)
    except (MeasureError, ValueError) as error:
        raise FitError(f"ISF run: {error}") from None
    phases = []
    for moment in kicks:
        anchor = edges[edges < moment][-1]
        phases.append(((moment - anchor) / period) % 1.0)
    phases = np.array(phases)
    isf = fm.isf_from_shifts(phases, shifts, KICK_CHARGE, 1.0, period)

    # bias points in the period before the first kick
    anchor = edges[edges < kicks[0]][-1] - period
    bias = []
    for m in range(NOISE_POINTS):
        moment = anchor + m * period / NOISE_POINTS
        bias.append([float(np.interp(moment, time, wave)) for wave in (inp, inn, outp, outn)])
    return isf, period, phases, shifts, bias


def gamma_over_qmax(isf, x):
    """Gamma(x) / q_max from the Fourier terms, which were fitted with q_max = 1 C."""
    value = isf["c0"] + sum(a * np.cos((n + 1) * 2 * np.pi * x) + b * np.sin((n + 1) * 2 * np.pi * x)
                            for n, (a, b) in enumerate(zip(isf["cos"], isf["sin"])))
    return value


def cell_noise(folder, corner, vctrl, bias):
    """Short-circuit noise current PSD into the cell's outp at each bias point, by device.

    Both outputs are held by sources and the current into the outp source is
    read through a current-controlled source of 1 V/A, which adds no noise. A
    1 ohm sense resistor had read its own 4kT/R, about 1.7e-20 A^2/Hz, some
    180 times the cell's white noise. Returns the frequencies, {device: PSD
    at each bias point against frequency} and the devices that carry the
    cell's bias current into both outputs.
    """
    devices, shared = fm.cell_devices(Path(corner.netlist).read_text(errors="replace"), "gs_ring_cell",
                                      ("outp", "outn"))
    body = [f"vctl vctrl vss {vctrl}"]
    for m, (inp, inn, outp, outn) in enumerate(bias):
        body += [f"vinp{m} inp{m} vss dc {inp} ac 1", f"vinn{m} inn{m} vss {inn}",
                 f"xcell{m} vdd vss vctrl inp{m} inn{m} outp{m} outn{m} gs_ring_cell",
                 f"vsp{m} outp{m} vss {outp}", f"hsp{m} sensep{m} vss vsp{m} 1",
                 f"vsn{m} outn{m} vss {outn}"]
    names = sorted(devices)
    control = []
    for m in range(len(bias)):
        vectors = " ".join(f"onoise.m.xcell{m}.{name}.m{devices[name][0]}" for name in names)
        control += [f"noise v(sensep{m}) vinp{m} dec 5 1k 1g 1",
                    "setplot noise1", f"wrdata ring_noise_{m}.txt onoise_spectrum {vectors}", "destroy all"]
    outputs = [f"ring_noise_{m}.txt" for m in range(len(bias))]
    simulate(folder, "ring_noise", deck(corner, "ring cell noise at bias points", body, control), outputs)
    spectra = {name: [] for name in names}
    for m in range(len(bias)):
        frequency, (total, *parts) = table(folder, f"ring_noise_{m}.txt", 1 + len(names))
        for name, part in zip(names, parts):
            spectra[name].append(part ** 2)
        if not np.allclose(sum(part ** 2 for part in parts), total ** 2, rtol=1e-3):
            raise FitError(f"the device noise at bias point {m} does not add up to the cell's")
    return frequency, {name: np.array(rows) for name, rows in spectra.items()}, shared


def phase_noise(isf, spectra, frequency, shared):
    """Free-running L(f) in dBc/Hz of the four cells, for the devices that drive the
    outputs and for those that carry the bias current."""
    x = np.arange(NOISE_POINTS) / NOISE_POINTS
    gamma = np.array([gamma_over_qmax(isf, value) for value in x])
    levels = noise_model.ring_phase_noise(gamma, spectra, frequency, NOISE_OFFSETS, shared, RING_NODES // 2)
    groups = {"devices": [level for name, level in levels.items() if name not in shared],
              "bias": [level for name, level in levels.items() if name in shared]}
    return {group: [float(value) for value in noise_model.sum_db(parts)] for group, parts in groups.items()}


def cp_noise(folder, corner):
    """Output current noise of the pump with both legs on, into vctrl held at mid window.

    Both legs conduct together for the reset pulse of every locked cycle,
    so this is the noise while the pump conducts. The current into the
    holding source is read through a current-controlled source of 1 V/A,
    which adds no noise. A 1 ohm sense resistor had read its own 4kT/R,
    1.7e-20 A^2/Hz, about 40 times the pump's noise.
    """
    vdd = corner.vdd
    body = [*pin("en", vdd), *pin("preset", 0),
            *pin("up", vdd), *pin("upb", 0), *pin("dn", vdd), *pin("dnb", 0),
            *bus("cpcode", 6, NOMINAL_CPCODE, vdd),
            *bias_lines(("dtc", "thr")),
            "xcp vdd vss up upb dn dnb ib_cp cpcode0 cpcode1 cpcode2 cpcode3 cpcode4 cpcode5 en preset vctrl gs_cp",
            "cw_vctrl vctrl vss 40f",
            f"vhold vctrl vss dc {sum(VCTRL_WINDOW) / 2} ac 1",
            "hsense sense vss vhold 1"]
    control = ["noise v(sense) vhold dec 5 1k 1g", "setplot noise1",
               "wrdata cp_noise.txt onoise_spectrum", "destroy all"]
    simulate(folder, "cp_noise", deck(corner, "pump current noise", body, control), ["cp_noise.txt"])
    frequency, (voltage,) = table(folder, "cp_noise.txt", 1)
    return fm.white_and_corner(frequency, voltage ** 2, (1e7, 1e8))


def buffer_jitter(folder, corner):
    """Edge jitter of the reference buffer from its input-referred noise at the trip point.

    The buffer is the kit's buf_4 behind 50 ohm, loaded by the three kit
    gates that take ref inside gs_dtc. The flat part of the input-referred
    noise, 10 MHz to 1 GHz, is taken over the bandwidth of the input edge,
    1 / (2 x its 10-90 % rise time), and divided by that edge's slope. The
    output noise at a frozen trip point carries the whole small-signal gain
    and gave several ps, which no passing edge collects.
    """
    vdd = corner.vdd
    body = ["vin insrc 0 dc 0 ac 1 pulse(0 {0} 1n 100p 100p 4n 10n)".format(vdd),
            "rin insrc pad 50",
            "xbuf pad vss vss vdd vdd ref sky130_fd_sc_hd__buf_4",
            "xl1 ref vdd vdd vss vss vdd vdd l1 sky130_fd_sc_hd__o21ai_4",
            "xl2 ref vdd vss vss vdd vdd l2 sky130_fd_sc_hd__and2_4",
            "xl3 ref vss vss vdd vdd l3 sky130_fd_sc_hd__buf_2",
            "cw_ref ref vss 10f"]
    control = [f"dc vin 0 {vdd} 0.002", "wrdata buffer_dc.txt v(ref)", "destroy all",
               "tran 2e-12 3e-9 0 2e-12", "wrdata buffer_edge.txt v(pad)", "destroy all"]
    simulate(folder, "buffer", deck(corner, "reference buffer transfer and edge", body, control),
             ["buffer_dc.txt", "buffer_edge.txt"])
    volts, (out,) = table(folder, "buffer_dc.txt", 1)
    trip = fm.zero_crossing(volts, out - vdd / 2)
    time, (edge,) = table(folder, "buffer_edge.txt", 1)
    middle = fm.edge_after(time, edge, vdd / 2, 0.0)
    rise = fm.edge_after(time, edge, 0.9 * vdd, 0.0) - fm.edge_after(time, edge, 0.1 * vdd, 0.0)
    slope = float(np.interp(middle, time[1:], np.diff(edge) / np.diff(time)))
    control = [f"alter vin dc = {trip}", "noise v(ref) vin dec 10 1k 10g", "setplot noise1",
               "wrdata buffer_noise.txt inoise_spectrum", "destroy all"]
    simulate(folder, "buffer_noise", deck(corner, "reference buffer noise", body, control), ["buffer_noise.txt"])
    frequency, (density,) = table(folder, "buffer_noise.txt", 1)
    flat = (frequency >= 1e7) & (frequency <= 1e9)
    if rise <= 0 or slope <= 0 or not flat.any():
        raise FitError("the buffer's edge or noise spectrum is unusable")
    return float(np.sqrt(np.median(density[flat] ** 2) / (2 * rise)) / slope)


def dtc_jitter(folder, corner, dtc):
    """rms delay jitter of one DTC edge from its comparator, at code 128 and the 600 MHz trim.

    r is held at its static trip level by a source, with ref high, so the
    DC point is the comparator at its decision. Its input-referred noise at
    r, integrated up to the -3 dB frequency of its gain from r to cmp, is
    divided by the ramp slope. The ramp current's own noise is not in this
    figure, since at that DC point the comparator has half fired and steers
    the ramp current into its dump.
    """
    vdd = corner.vdd
    trim = dtc["trim_for_group"]["600"]
    body = [line for line in dtc_body(corner, klu=False) if not line.startswith("vref ")]
    body += [f"vref refsrc 0 {vdd}",
             "vforce xdtc.xramp.r 0 dc 0.7 ac 1"]
    control = [*set_bus("code", 8, 128, vdd), *set_bus("trim", 3, trim, vdd),
               f"dc vforce {dtc['ramp_trip_v'] - 0.2:.4f} {dtc['ramp_trip_v'] + 0.3:.4f} 0.005",
               "wrdata dtc_trip.txt v(xdtc.xramp.cmp)", "destroy all"]
    simulate(folder, "dtc_trip", deck(corner, "DTC comparator trip level", body, control), ["dtc_trip.txt"])
    volts, (compare,) = table(folder, "dtc_trip.txt", 1)
    trip = fm.zero_crossing(volts, compare - vdd / 2)
    control = [*set_bus("code", 8, 128, vdd), *set_bus("trim", 3, trim, vdd),
               f"alter vforce dc = {trip}",
               "ac dec 10 1k 10g", "wrdata dtc_gain.txt v(xdtc.xramp.cmp)", "destroy all",
               "noise v(xdtc.xramp.cmp) vforce dec 10 1k 10g", "setplot noise1",
               "wrdata dtc_comparator_noise.txt inoise_spectrum", "destroy all"]
    outputs = ["dtc_gain.txt", "dtc_comparator_noise.txt"]
    simulate(folder, "dtc_noise", deck(corner, "DTC comparator noise at the trip level", body, control), outputs)
    frequency, gain = complex_table(folder, "dtc_gain.txt", "gain")
    bandwidth = fm.corner_frequency(frequency, np.abs(gain))
    frequency, (density,) = table(folder, "dtc_comparator_noise.txt", 1)
    comparator = fm.integrated_rms(frequency, density ** 2, bandwidth) / dtc["ramp_slope_v_per_s"]
    return {"total_s": float(comparator), "comparator_s": float(comparator), "ramp_s": None,
            "trip_v": float(trip), "comparator_bandwidth_hz": bandwidth,
            "ramp_slope_v_per_s": dtc["ramp_slope_v_per_s"], "trim": trim, "code": 128}


def fit_noise(folder, corner, ring, isf_band, dtc):
    frequency = ring["f_preset"][isf_band]
    isf, period, phases, shifts, bias = read_isf(folder, corner, frequency)
    spectrum_hz, spectra, shared = cell_noise(folder, corner, ring["preset_vctrl"], bias)
    groups = phase_noise(isf, spectra, spectrum_hz, shared)
    groups["total"] = [float(value) for value in noise_model.sum_db(groups.values())]
    if dtc is None:
        raise FitError("the DTC's jitter needs the DTC fit")
    jitter = dtc_jitter(folder, corner, dtc)
    tables = {group: {} for group in groups}
    for key, f0 in (("400", 400e6), ("600", 600e6), ("800", 800e6)):
        shift = 20 * np.log10(f0 / frequency)
        for group, base in groups.items():
            tables[group][key] = {"offset_hz": NOISE_OFFSETS, "dbc_hz": [level + shift for level in base]}
    return {
        "ring": tables.pop("total"),
        "ring_parts": tables,
        "ring_shared_devices": shared,
        "isf": {"band": isf_band, "f0": frequency, "node": "a2p", "gamma_over_qmax_per_c": isf,
                "phases": phases.tolist(), "shifts_s": shifts.tolist()},
        "cp_current_a2_hz": cp_noise(folder, corner),
        "ref_buffer_jitter_s": buffer_jitter(folder, corner),
        "dtc_jitter_s": jitter["total_s"],
        "dtc_jitter_parts": jitter,
        "method": "estimates from simulated sensitivities and device noise: ISF from 20 charge kicks of "
                  "10 fC in one transient, .noise of gs_ring_cell by device at 16 bias points of the cycle, "
                  "read through a noiseless 1 V/A source, L(f) of 8 equal nodes with the tail devices "
                  "coherent on both outputs of a cell, at the ISF band and scaled by (f / f0)^2 to 400, 600 and "
                  "800 MHz; pump noise from .noise with both legs on into a held vctrl, the current read through a noiseless 1 V/A source, to be scaled by the pump's duty; buffer jitter as its output noise "
                  "at the trip point over one edge's bandwidth and slope; DTC jitter from the comparator's input-referred "
                  "noise over its bandwidth over the ramp slope, at code 128, without the ramp current's noise (schematic)",
    }



# ----------------------------------------------------------------------------
# Ring supply current
# ----------------------------------------------------------------------------
# gs_ring's own supply pin is fed through a 0 V source, so the loads and
# buffers on its phases draw from vdd apart. Each case is held for the
# settling periods and four more, and the current is averaged over the whole
# periods that start after the settling.

SUPPLY_SETTLE  = 3
SUPPLY_PERIODS = 4


def ring_supply(folder, corner, cases):
    """Mean supply current and frequency of gs_ring at each case, (band, vctrl, estimated frequency), in one run."""
    if not cases:
        raise FitError("no ring supply case to run")
    body = ring_body(corner, cases[0][1])
    sensed = [line.replace("xring vdd ", "xring vdd_ring ", 1) if line.startswith("xring vdd ") else line
              for line in body]
    if sensed == body:
        raise FitError("the ring deck has no gs_ring instance on vdd to sense")
    sensed += ["vring_sense vdd vdd_ring 0"]

    # staircase of the cases, the first held two periods longer for the start kick
    levels, bits, windows, start = [], [[] for _ in range(4)], [], 0.0
    for index, (band, vctrl, estimate) in enumerate(cases):
        settle = (SUPPLY_SETTLE + (2 if index == 0 else 0)) / estimate
        hold = settle + (SUPPLY_PERIODS + 0.5) / estimate
        levels += [f"{start:.6e} {vctrl}", f"{start + hold - 20e-12:.6e} {vctrl}"]
        for bit in range(4):
            level = corner.vdd * ((band >> bit) & 1)
            bits[bit] += [f"{start:.6e} {level}", f"{start + hold - 20e-12:.6e} {level}"]
        windows.append((start, start + hold, settle))
        start += hold
    step = 1 / (STEPS_PER_CYCLE * 1.1 * max(case[2] for case in cases))
    control = [f"alter @vband{bit}[pwl] = [ {' '.join(points)} ]" for bit, points in enumerate(bits)]
    control += [f"alter @vctl[pwl] = [ {' '.join(levels)} ]",
                f"tran {step:.4e} {start:.6e} 0 {step:.4e}",
                "wrdata ring_supply.txt v(xring.a1p) v(xring.a1n) i(vring_sense)",
                "destroy all"]
    simulate(folder, "ring_supply", deck(corner, "ring supply current", sensed, control), ["ring_supply.txt"])

    time, (positive, negative, current) = table(folder, "ring_supply.txt", 3)
    edges = fm.smooth_crossings(time, positive - negative, 0.0)
    found = []
    for (band, vctrl, _), (begin, end, settle) in zip(cases, windows):
        try:
            mean, count = fm.mean_current(time, current, edges, begin, end, settle)
            first, last, _ = fm.window_periods(edges, begin, end, settle)
        except MeasureError as error:
            raise FitError(f"ring supply at band {band}, {vctrl:.3f} V: {error}") from None
        if mean <= 0:
            raise FitError(f"gs_ring draws no current at band {band}, {vctrl:.3f} V: {mean:.4g} A")
        found.append({"current_a": mean, "power_w": mean * corner.vdd, "frequency_hz": count / (last - first)})
    return found


if __name__ == "__main__":
    main()


# ----------------------------------------------------------------------------
# Mismatch sample
# ----------------------------------------------------------------------------

def fit_sample(folder, settings):
    """Every fit that a mismatch sample's cold start and spur need.

    The DTC is fitted at the trims that the sample's own walks need, and the
    blocks around it as in the nominal run, since the sample runs the RTL's
    cold start and reads its spur at the gain that tracking holds.
    """
    return fit_all(folder, dtc_options=(settings, True, True))
