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

from benches.measure import MeasureError, crossings, read_columns
from model import fitmeasure as fm

ROOT = Path(__file__).resolve().parent.parent


class FitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Plan constants
# ----------------------------------------------------------------------------

REF_PERIOD     = 20e-9
NOMINAL_CPCODE = 24                       # 0.5 + 24/48 of nominal, the DAC's centre
CP_CODES       = [0, 8, 16, 24, 32, 40, 48, 56, 63]
VCTRL_WINDOW   = (0.4, 1.3)
CURVE_LEVELS   = [round(0.4 + 0.1125 * k, 4) for k in range(9)]
STEPS_PER_CYCLE = 50

# Case frequencies of the model bench (integer, fractional and across bands)
TARGETS_HZ = {
    "400": [400e6, 400.0008e6, 403.125e6, 412.5e6, 425e6],
    "600": [600e6, 600.0008e6, 612.5e6, 625e6, 650e6],
    "800": [750.78e6, 775e6, 799.99e6, 800e6],
}

# One VCO period should fill most of the DTC range, 160 to 250 codes
GAIN_AIM = 215.0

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


def pin(name, level, cell="sky130_fd_sc_hd__buf_1"):
    """A static logic pin from a kit cell, its source altered by name."""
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
    raw = np.loadtxt(folder / "lpf_ac.txt", ndmin=2)
    if raw.shape[1] != 3:
        raise FitError("lpf_ac.txt is not frequency with a complex current")
    frequency = raw[:, 0]
    admittance = -(raw[:, 1] + 1j * raw[:, 2])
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
    from scipy.optimize import least_squares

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

def ring_body(corner, preset_vctrl):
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
    body += ["", "* start kick, the same state every run",
             f".ic v(xring.a1p)={vdd} v(xring.a1n)=0",
             ".option chgtol=1e-13"]
    return body


def ring_shape(vctrl):
    return np.interp(vctrl, RING_SHAPE_VOLTS, RING_SHAPE)


def ring_runs(folder, corner, name, runs, extra=((), ())):
    """Each run is a staircase of (band, vctrl, hold) steps with its tmax; returns the file of each.

    extra holds further control lines and their outputs, run in the same deck.
    """
    control = []
    outputs = []
    for index, (steps, tmax) in enumerate(runs):
        levels, bands, start = [], [], 0.0
        for band, level, hold in steps:
            levels += [f"{start:.6e} {level}", f"{start + hold - 20e-12:.6e} {level}"]
            bits = [f"{start:.6e} {corner.vdd * ((band >> bit) & 1)}" for bit in range(4)]
            bits2 = [f"{start + hold - 20e-12:.6e} {corner.vdd * ((band >> bit) & 1)}" for bit in range(4)]
            bands.append((bits, bits2))
            start += hold
        for bit in range(4):
            points = " ".join(f"{first[bit]} {second[bit]}" for first, second in bands)
            control.append(f"alter @vband{bit}[pwl] = [ {points} ]")
        control += [f"alter @vctl[pwl] = [ {' '.join(levels)} ]",
                    f"tran {tmax:.4e} {start:.6e} 0 {tmax:.4e}",
                    f"wrdata {name}_{index}.txt v(ph0) v(vctrl)",
                    "destroy all"]
        outputs.append(f"{name}_{index}.txt")
    simulate(folder, name, deck(corner, "ring frequency", ring_body(corner, runs[0][0][0][1]), control + list(extra[0])),
             outputs + list(extra[1]))
    return outputs


def staircase_frequencies(folder, corner, name, steps, settles):
    """vctrl and frequency of the last full period in each step of a staircase run.

    settles gives, for each step, the time after its start before which no
    edge is taken.
    """
    time, (phase, vctrl) = table(folder, name, 2)
    edges = crossings(time, phase, corner.vdd / 2)
    start, volts, hertz = 0.0, [], []
    for (_, _, hold), settle in zip(steps, settles):
        first, second = fm.window_period(edges, start, start + hold, settle)
        inside = (time >= first) & (time <= second)
        volts.append(float(np.mean(vctrl[inside])))
        hertz.append(1.0 / (second - first))
        start += hold
    return volts, hertz


def fit_ring_preset(folder, corner, preset_vctrl):
    """Frequency of every band at the preset level, four bands a run.

    Each band is held for 3.5 periods of its estimate and its last full period
    is taken if it starts one estimated period or more after the band change,
    since the first period after a change is off by about 2 %.
    """
    known = corner.name in RING_SPEED
    speed = RING_SPEED.get(corner.name, 1.0)
    cycles, fast = (3.5, 1.2) if known else (5.0, 1.7)
    runs, plans = [], []
    for first in range(0, 16, 4):
        steps, settles = [], []
        for band in range(first, first + 4):
            estimate = RING_BAND8_HZ * speed * RING_BAND_RATIO ** (band - 8) * ring_shape(preset_vctrl) / ring_shape(0.9)
            hold = (cycles + (2.0 if band == first else 0.0)) / estimate
            steps.append((band, preset_vctrl, hold))
            settles.append((3.0 if band == first else 1.0) / estimate)
        runs.append((steps, 1 / (STEPS_PER_CYCLE * fast * estimate)))
        plans.append((steps, settles))
    files = ring_runs(folder, corner, "ring_preset", runs)
    result = {}
    for (steps, settles), name in zip(plans, files):
        _, hertz = staircase_frequencies(folder, corner, name, steps, settles)
        result |= {band: value for (band, _, _), value in zip(steps, hertz)}
    return result


def fit_ring_curves(folder, corner, bands, preset_vctrl, guess, isf_band=None):
    """Frequency against vctrl in the given bands, one staircase run a band.

    Each level is held for three periods of its estimate, the first for two
    more, and the last full period that starts 0.6 estimated periods or more
    after the step is taken.
    """
    runs, plans = [], []
    for band in bands:
        frequencies = guess[band] * ring_shape(CURVE_LEVELS) / ring_shape(preset_vctrl)
        holds = [3.0 / f for f in frequencies]
        holds[0] += 2.0 / frequencies[0]
        settles = [0.6 / f for f in frequencies]
        settles[0] += 2.0 / frequencies[0]
        steps = [(band, level, hold) for level, hold in zip(CURVE_LEVELS, holds)]
        runs.append((steps, 1 / (STEPS_PER_CYCLE * 1.1 * max(frequencies))))
        plans.append((band, steps, settles))
    extra = isf_lines(corner, isf_band, preset_vctrl, guess[isf_band]) if isf_band is not None else ((), ())
    files = ring_runs(folder, corner, "ring_curves", runs, extra)
    curves = {}
    for (band, steps, settles), name in zip(plans, files):
        volts, hertz = staircase_frequencies(folder, corner, name, steps, settles)
        if np.any(np.diff(hertz) <= 0):
            raise FitError(f"band {band} does not rise with vctrl: {hertz}")
        curves[band] = {"vctrl": volts, "freq": hertz}
    return curves


def bands_near(f_preset, target):
    frequencies = np.array([f_preset[band] for band in range(16)])
    return int(np.argmin(np.abs(np.log(frequencies / target))))


def used_bands(f_preset):
    """For each case frequency, the band nearest it at the preset level and the one beyond."""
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
# state, and stops when refd rises, so no code pays for a 20 ns cycle. Steps
# of 20 ps give the INL within 0.3 ps of 10 ps steps at tt and trim 4, while
# 50 ps steps moved it by 9 ps.

DTC_STEP       = 20e-12
REF_EDGE       = 0.2e-9
FULL_SCALE_GUESS = 4.2e-9
TRIM_RATIO     = 1.22
TABLE_CODES    = sorted(set(range(0, 256, 8)) | {31, 63, 95, 127, 159, 191, 223, 255})
CHECK_CODES    = [0, 64, 127, 128, 192, 255]


def dtc_body(corner):
    vdd = corner.vdd
    body = [*pin("en", vdd), *pin("bypass", 0),
            *bus("code", 8, 0, vdd, "sky130_fd_sc_hd__buf_2"),
            *bus("trim", 3, 0, vdd),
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
            "* refd loads as in the core, fb held low",
            "vfb fb vss 0",
            "xpfd vdd vss refd fb up upb dn dnb gs_pfd",
            "xbbpd vdd vss refd fb vss vss vss vss sign gs_bbpd",
            "cw_refd refd vss 30f",
            ".option klu"]
    return body


def trims_in_use(full_scale0=FULL_SCALE_GUESS):
    """The slope trim that puts one VCO period nearest GAIN_AIM codes, for each case group."""
    chosen = {}
    for group, targets in TARGETS_HZ.items():
        period = 1.0 / np.mean(targets)
        lsb = period / GAIN_AIM
        trim = int(np.clip(np.round(np.log(full_scale0 / (255 * lsb)) / np.log(TRIM_RATIO)), 0, 7))
        chosen[group] = trim
    return chosen


def dtc_plan(trims, table_trim):
    """(name, code, trim, bypass) of every run, the whole table at table_trim."""
    plan = []
    for trim in trims:
        codes = TABLE_CODES if trim == table_trim else CHECK_CODES
        plan += [(f"dtc_t{trim}_c{code}", code, trim, 0) for code in codes]
    return plan


def fit_dtc(folder, corner, with_bypass=True):
    vdd = corner.vdd
    groups = trims_in_use()
    trims = sorted(set(groups.values()))
    table_trim = groups["600"]
    plan = dtc_plan(trims, table_trim)
    if with_bypass:
        plan.append(("dtc_bypass", 0, table_trim, 1))
    control, outputs = [], []
    for name, code, trim, bypass in plan:
        control += set_bus("code", 8, code, vdd) + set_bus("trim", 3, trim, vdd)
        control += [f"alter vbypass dc = {vdd * bypass}",
                    f"stop when v(refd) > {0.95 * vdd}",
                    f"tran 5e-12 30e-9 0 {DTC_STEP:.3e}",
                    f"wrdata {name}.txt v(ref) v(refd)",
                    "destroy all", "delete all"]
        outputs.append(f"{name}.txt")
    simulate(folder, "dtc", deck(corner, "DTC delay per code", dtc_body(corner), control), outputs)

    delays = {}
    for name, code, trim, bypass in plan:
        time, (ref, refd) = table(folder, f"{name}.txt", 2)
        try:
            delays[name] = fm.edge_delay(time, ref, refd, vdd / 2)
        except MeasureError as error:
            raise FitError(f"{name}: {error}") from None

    result = {}
    for trim in trims:
        codes = TABLE_CODES if trim == table_trim else CHECK_CODES
        values = np.array([delays[f"dtc_t{trim}_c{code}"] for code in codes])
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
    output = {"trims": result, "trim_for_group": groups, "table_trim": table_trim,
              "method": "one run a code from the preset state to the refd edge, 20 ps steps (schematic)"}
    if with_bypass:
        output["bypass_delay"] = delays["dtc_bypass"]
    return output


# ----------------------------------------------------------------------------
# Sampling flop and pump zero
# ----------------------------------------------------------------------------
# Each run primes the detectors with a coincident pair of edges 2 ns before
# the measured pair, as a cycle of the loop would, and starts from the
# operating point. The flop's switch point is bisected in ngspice at trim 0
# and at the single-bit trims, so every trim follows from the binary weights.
# The pump's zero is where the net charge of the measured cycle changes sign.

PRIME_AT   = 0.3e-9
MEASURE_AT = 2.3e-9
FLOP_STEP  = 2e-12
BBPD_TRIMS = [0, 1, 2, 4, 8, 15]
PUMP_SKEWS = [-30e-12, 0.0, 30e-12]


def edge_pulse(name, node, vdd, delay):
    """Two rising edges, PRIME_AT and MEASURE_AT + delay, each 0.8 ns wide, 50 ps edges."""
    return (f"v{name} {name}_src 0 pwl(0 0 {PRIME_AT:.4e} 0 {PRIME_AT + 50e-12:.4e} {vdd} "
            f"{PRIME_AT + 0.8e-9:.4e} {vdd} {PRIME_AT + 0.85e-9:.4e} 0 "
            f"{MEASURE_AT + delay:.4e} 0 {MEASURE_AT + delay + 50e-12:.4e} {vdd} 10n {vdd})")


def skew_pwl(vdd, delay):
    times = [0, PRIME_AT, PRIME_AT + 50e-12, PRIME_AT + 0.8e-9, PRIME_AT + 0.85e-9,
             MEASURE_AT + delay, MEASURE_AT + delay + 50e-12, 10e-9]
    levels = [0, 0, vdd, vdd, 0, 0, vdd, vdd]
    return " ".join(f"{t:.5e} {v}" for t, v in zip(times, levels))


def fit_bbpd(folder, corner):
    vdd = corner.vdd
    body = [*pin("en", vdd), *pin("preset", 0),
            *bus("cpcode", 6, NOMINAL_CPCODE, vdd),
            *bus("bbtrim", 4, 0, vdd),
            *bias_lines(("dtc", "thr")),
            "",
            "* detector edges through kit buffers, as from gs_dtc and gs_mmd",
            edge_pulse("refs", "refs", vdd, 0.0),
            edge_pulse("fbs", "fbs", vdd, 0.0),
            "xrefd refs_src vss vss vdd vdd refd sky130_fd_sc_hd__buf_2",
            "xfb fbs_src vss vss vdd vdd fb sky130_fd_sc_hd__buf_2",
            "cw_refd refd vss 30f",
            "cw_fb fb vss 30f",
            "",
            "xpfd vdd vss refd fb up upb dn dnb gs_pfd",
            "xcp vdd vss up upb dn dnb ib_cp cpcode0 cpcode1 cpcode2 cpcode3 cpcode4 cpcode5 en preset vctrl gs_cp",
            "xlpf vctrl_f vss gs_lpf",
            "vhold vctrl vctrl_f 0",
            "rpreset vctrl_f vset 1",
            "vset vset vss 0.9",
            "xbbpd vdd vss refd fb bbtrim0 bbtrim1 bbtrim2 bbtrim3 sign gs_bbpd",
            "csign sign vss 2f",
            ".option klu"]
    stop = MEASURE_AT + 1.2e-9
    control = ["let vdd = " + str(vdd)]

    # pump charge at three skews, fb lagging positive
    for index, skew in enumerate(PUMP_SKEWS):
        control += [f"alter @vfbs[pwl] = [ {skew_pwl(vdd, skew)} ]",
                    f"tran {FLOP_STEP:.2e} {MEASURE_AT + 3e-9:.4e} 0 {FLOP_STEP * 2.5:.2e}",
                    f"wrdata bbpd_pump_{index}.txt i(vhold) v(up) v(dn)",
                    "destroy all"]
    control.append(f"alter @vfbs[pwl] = [ {skew_pwl(vdd, 0.0)} ]")

    # flop switch point by bisection, fb lagging positive
    for trim in BBPD_TRIMS:
        control += set_bus("bbtrim", 4, trim, vdd)
        control += ["let low = -120e-12", "let high = 120e-12", "repeat 8",
                    "let middle = (low + high) / 2",
                    "let late = " + f"{MEASURE_AT:.5e}" + " + middle",
                    "let late2 = late + 50e-12",
                    f"alter @vfbs[pwl] = [ 0 0 {PRIME_AT:.5e} 0 {PRIME_AT + 50e-12:.5e} {vdd} "
                    f"{PRIME_AT + 0.8e-9:.5e} {vdd} {PRIME_AT + 0.85e-9:.5e} 0 $&late 0 $&late2 {vdd} 10e-9 {vdd} ]",
                    f"tran {FLOP_STEP:.2e} {stop:.4e} 0 {FLOP_STEP * 2.5:.2e}",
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
    outputs = [f"bbpd_pump_{index}.txt" for index in range(len(PUMP_SKEWS))]
    log = simulate(folder, "bbpd", deck(corner, "sampling flop and pump zero", body, control), outputs)

    # pump zero from the net charge of the measured cycle
    charges, pulses = [], []
    for index, skew in enumerate(PUMP_SKEWS):
        time, (current, up, down) = table(folder, f"bbpd_pump_{index}.txt", 3)
        inside = time >= MEASURE_AT - 0.2e-9
        charges.append(float(np.trapezoid(current[inside], time[inside])))
        if skew == 0.0:
            rise = fm.edge_after(time, up, vdd / 2, MEASURE_AT - 0.2e-9)
            fall = fm.edge_after(time, up, vdd / 2, rise, rising=False)
            pulses.append(fall - rise)
    slope, intercept, residual = fm.line_fit(PUMP_SKEWS, charges)
    if slope >= 0:
        raise FitError("the pump charge does not fall as fb lags")
    pump_zero = -intercept / slope

    # switch points
    found = {}
    for match in re.finditer(r"(?m)^bbpd_switch (\d+) (\S+) (\S+) (\S+)\s*$", log):
        trim, switch, low, high = int(match[1]), float(match[2]), float(match[3]), float(match[4])
        if min(switch - (-120e-12), 120e-12 - switch) < 2e-12:
            raise FitError(f"the flop's switch point at trim {trim} lies outside +-120 ps")
        found[trim] = switch
    if sorted(found) != sorted(BBPD_TRIMS):
        raise FitError(f"switch points found for trims {sorted(found)}, not {BBPD_TRIMS}")
    steps = [found[1 << bit] - found[0] for bit in range(4)]
    offsets = [found[0] + sum(steps[bit] for bit in range(4) if (trim >> bit) & 1) - pump_zero
               for trim in range(16)]
    check15 = offsets[15] - (found[15] - pump_zero)
    return {
        "trims": list(range(16)),
        "offset": [float(value) for value in offsets],
        "switch_points": {str(trim): value for trim, value in found.items()},
        "pump_zero": float(pump_zero),
        "pump_charge_residual_c": residual,
        "superposition_error_trim15": float(check15),
        "method": "bisection of fb against refd at trims 0, 1, 2, 4, 8, 15 and the pump's net charge at "
                  "three skews, primed by one coincident pair of edges (schematic)",
    }, (pulses[0] if pulses else None)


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
    stop = 0.5e-9 + (3 * DIVIDER_RATIO + 2) * period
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
STARTUP_STOP = 20e-6


def fit_startup(folder, corner):
    vdd = corner.vdd
    body = [f"ven en_src 0 pwl(0 0 {EN_AT:.3e} 0 {EN_AT + 100e-12:.3e} {vdd})",
            "xen en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_1",
            *pin("preset", vdd),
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
    control = [f"tran 1e-9 {STARTUP_STOP:.3e} 0 5e-9",
               "wrdata startup.txt i(vicp) v(vctrl)", "destroy all"]
    simulate(folder, "startup", deck(corner, "bias start-up and filter preset", body, control), ["startup.txt"])
    time, (current, vctrl) = table(folder, "startup.txt", 2)
    current = np.abs(current)
    tail = time > 0.9 * time[-1]
    final_current, final_vctrl = float(np.mean(current[tail])), float(np.mean(vctrl[tail]))
    if np.ptp(current[tail]) > 1e-3 * final_current or np.ptp(vctrl[tail]) > 1e-3 * final_vctrl:
        raise FitError("ib_cp or vctrl still moves in the last tenth of the start-up run")
    try:
        bias_settle = fm.settle_time(time, current, final_current, 0.01, start=EN_AT)
        preset_settle = fm.settle_time(time, vctrl, final_vctrl, 0.01)
        preset_tau = fm.edge_after(time, vctrl, (1 - np.exp(-1)) * final_vctrl, 0.0)
    except MeasureError as error:
        raise FitError(f"start-up: {error}") from None
    return {"bias_settle": bias_settle, "ib_cp_final_a": final_current,
            "preset_tau": preset_tau, "preset_settle": preset_settle, "preset_vctrl": final_vctrl,
            "method": "gs_bias, gs_cp and gs_lpf from en rising at 10 ns, vctrl from 0 V with preset high "
                      "(schematic)"}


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


def fit_all(folder):
    fitter = Fitter(folder)
    params = fitter.params
    found = fitter.run("cp", fit_cp)
    preset_vctrl = fitter.corner.vdd / 2
    if found:
        params["cp"], preset_vctrl = found
    params["lpf"] = fitter.run("lpf", fit_lpf)
    ring = fitter.run("ring", fit_ring, preset_vctrl)
    if ring:
        params["ring"], parts = ring
        params["times"] |= {name: round(value, 2) for name, value in parts.items()}
    params["dtc"] = fitter.run("dtc", fit_dtc)
    bbpd = fitter.run("bbpd", fit_bbpd)
    delays = {}
    if bbpd:
        params["bbpd"], delays["pfd_reset"] = bbpd
    delays["divider"] = fitter.run("divider", fit_divider)
    params["delays"] = delays
    params["startup"] = fitter.run("startup", fit_startup)
    if ring:
        params["noise"] = fitter.run("noise", fit_noise, params["ring"], params["ring"]["isf_band"])
    return fitter.finish()


def fit_dtc_only(folder):
    """The fits a mismatch sample needs for the DTC and the spur."""
    fitter = Fitter(folder)
    found = fitter.run("cp", fit_cp)
    if found:
        fitter.params["cp"] = found[0]
    fitter.params["dtc"] = fitter.run("dtc", fit_dtc)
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
    lpf = params.get("lpf")
    if lpf:
        lines += [f"lpf_r1_kohm = {lpf['r1'] / 1e3:.4f}", f"lpf_c1_pf = {lpf['c1'] * 1e12:.3f}",
                  f"lpf_c2_pf = {lpf['c2'] * 1e12:.4f}"]
    for name, value in params.get("delays", {}).items():
        if value is not None:
            lines.append(f"delay_{name}_ps = {value * 1e12:.2f}")
    startup = params.get("startup")
    if startup:
        lines += [f"bias_settle_us = {startup['bias_settle'] * 1e6:.4f}",
                  f"preset_tau_us = {startup['preset_tau'] * 1e6:.4f}",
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


if __name__ == "__main__":
    main()


# ----------------------------------------------------------------------------
# Noise estimates
# ----------------------------------------------------------------------------
# Every figure here is an estimate from simulated sensitivities and device
# noise, never a noise transient. The ring's ISF comes from small charge
# kicks into node a2p, one every three periods at a new phase, in the band
# nearest 600 MHz at the preset level, and the device noise of the cell that
# drives a2p from .noise at eight bias points of the same cycle.

KICKS        = 20
KICK_CHARGE  = 3e-15
KICK_WIDTH   = 10e-12
KICK_SPACING = 3
NOISE_POINTS = 8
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
    edges = crossings(time, phase, corner.vdd / 2)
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
    """Short-circuit noise current PSD of the cell's outp at each bias point, A^2/Hz against frequency."""
    body = [f"vctl vctrl vss {vctrl}"]
    for m, (inp, inn, outp, outn) in enumerate(bias):
        body += [f"vinp{m} inp{m} vss {inp}", f"vinn{m} inn{m} vss {inn}",
                 f"xcell{m} vdd vss vctrl inp{m} inn{m} outp{m} outn{m} gs_ring_cell",
                 f"rsp{m} outp{m} setp{m} 1", f"vsp{m} setp{m} vss {outp}",
                 f"rsn{m} outn{m} setn{m} 1", f"vsn{m} setn{m} vss {outn}"]
    control = []
    for m in range(len(bias)):
        control += [f"noise v(outp{m},setp{m}) vinp{m} dec 5 1k 1g",
                    "setplot noise1", f"wrdata ring_noise_{m}.txt onoise_spectrum", "destroy all"]
    outputs = [f"ring_noise_{m}.txt" for m in range(len(bias))]
    simulate(folder, "ring_noise", deck(corner, "ring cell noise at bias points", body, control), outputs)
    spectra = []
    for m in range(len(bias)):
        frequency, (voltage,) = table(folder, f"ring_noise_{m}.txt", 1)
        spectra.append(voltage ** 2)
    return frequency, np.array(spectra)


def phase_noise(isf, spectra, frequency, f0):
    """Free-running L(f) in dBc/Hz of RING_NODES equal nodes, white and flicker parts."""
    x = np.arange(NOISE_POINTS) / NOISE_POINTS
    gamma = np.array([gamma_over_qmax(isf, value) for value in x])
    white = spectra[:, -1]
    result = []
    for offset in NOISE_OFFSETS:
        total = np.array([np.interp(np.log(offset), np.log(frequency), np.log(spectrum)) for spectrum in spectra])
        flicker = np.clip(np.exp(total) - white, 0, None)
        upconverted = np.mean(gamma * np.sqrt(flicker)) ** 2
        level = RING_NODES * (np.mean(gamma ** 2 * white) + upconverted) / (2 * (2 * np.pi * offset) ** 2)
        result.append(float(10 * np.log10(level)))
    return result


def cp_noise(folder, corner):
    """Output current noise of the up leg at the nominal code and mid vctrl, white level and 1/f corner."""
    vdd = corner.vdd
    body = [*pin("en", vdd), *pin("preset", 0),
            *pin("up", vdd), *pin("upb", 0), *pin("dn", 0), *pin("dnb", vdd),
            *bus("cpcode", 6, NOMINAL_CPCODE, vdd),
            *bias_lines(("dtc", "thr")),
            "xcp vdd vss up upb dn dnb ib_cp cpcode0 cpcode1 cpcode2 cpcode3 cpcode4 cpcode5 en preset vctrl gs_cp",
            "xlpf vctrl vss gs_lpf",
            "rsense vctrl hold 1",
            "vhold hold vss 0.85"]
    control = ["noise v(vctrl,hold) vhold dec 5 1k 1g", "setplot noise1",
               "wrdata cp_noise.txt onoise_spectrum", "destroy all"]
    simulate(folder, "cp_noise", deck(corner, "pump current noise", body, control), ["cp_noise.txt"])
    frequency, (voltage,) = table(folder, "cp_noise.txt", 1)
    density = voltage ** 2
    white = float(np.median(density[(frequency > 1e7) & (frequency < 1e8)]))
    low = float(density[0])
    corner_hz = float(frequency[0] * (low / white - 1)) if low > white else 0.0
    return {"white": white, "flicker_corner_hz": corner_hz}


def fit_noise(folder, corner, ring, isf_band):
    frequency = ring["f_preset"][isf_band]
    isf, period, phases, shifts, bias = read_isf(folder, corner, frequency)
    spectrum_hz, spectra = cell_noise(folder, corner, ring["preset_vctrl"], bias)
    base = phase_noise(isf, spectra, spectrum_hz, frequency)
    ring_noise = {}
    for key, f0 in (("400", 400e6), ("600", 600e6), ("800", 800e6)):
        shift = 20 * np.log10(f0 / frequency)
        ring_noise[key] = {"offset_hz": NOISE_OFFSETS, "dbc_hz": [level + shift for level in base]}
    return {
        "ring": ring_noise,
        "isf": {"band": isf_band, "f0": frequency, "node": "a2p", "gamma_over_qmax_per_c": isf,
                "phases": phases.tolist(), "shifts_s": shifts.tolist()},
        "cp_current_a2_hz": cp_noise(folder, corner),
        "method": "estimates from simulated sensitivities and device noise: ISF from 20 charge kicks of "
                  "3 fC in one transient, .noise of gs_ring_cell at 8 bias points of the cycle, "
                  "L(f) of 8 equal nodes at the ISF band and scaled by (f / f0)^2 to 400, 600 and "
                  "800 MHz; pump noise from .noise with the up leg on (schematic)",
    }
