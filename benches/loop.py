# ============================================================================
# loop.py          Closed-loop decks: settling run and ten transistor cycles
# ============================================================================
# N = 12 and F = 1/4 from gs_ctrl's calibrated tracking state. The settling
# run has the oscillator and divider behavioural; the ten cycles are on
# transistors alone. benches/loop_bench.py runs them as the loop and loop_tran benches.

import math
import os
import re
import subprocess
import time as wall
from pathlib import Path

import numpy as np

from benches.measure import (SETTLE_WINDOW, MeasureError, crossings, cycle_errors, held_window, phase_errors,
                             read_columns, settled_window, window_counts)
from tb.sim import RTL
from benches import fits
from model.accumulator import run as accumulate

ROOT            = Path(__file__).resolve().parent.parent
REF_PERIOD      = 20e-9
N_INT           = 12
FRAC            = 16384                  # F = 0.25
TARGET_ERROR    = 1e-9                   # refd later than fb at the first comparison
ERROR_TOLERANCE = 0.25e-9
VCO_HZ          = (N_INT + FRAC / 65536) / REF_PERIOD
FRACTION_CYCLES = 65536 // math.gcd(FRAC, 65536)   # the residue's period, 4 at F = 1/4
BRIDGE_DELAY    = 1e-12                  # XSPICE would take 1 ns
RESET_RELEASE   = 0.6e-9

# ----------------------------------------------------------------------------
# Transistor run: ten cycles started in lock
# ----------------------------------------------------------------------------
# The run starts at the model's lock vctrl with the ring in the state it
# reached at the end of its band in the ring fit's preset run, since from a
# kick its open bank plates take hundreds of nanoseconds to settle, and on
# the chip the band is set microseconds before the loop closes. A probe of
# the same deck, its reference held low, finds the divider's first fb edge
# and the ring's frequency before it.
#
# That first edge comes 7 to 9.5 ns in, too early for a measured first
# code: a refd edge after it would need the reference to rise under 2 ns
# after the code's launch at ss_hot, and the DTC then fired early (failure
# note 1.28). So the run opens with a reset cycle. The reference starts
# low, with the DTC preset at gs_ctrl's reset code from the operating
# point, and its first rise brings refd onto the first fb edge, so that
# the detector's first comparison is nearly balanced. Its fall launches
# the first ratio and code, which the divider takes at the load before its
# second fb edge, RESET_RATIO VCO periods after the first. The first
# measured rise puts refd TRANSISTOR_ERROR after that second edge, the DTC
# having sat in its preset for over 5 ns, and every later cycle runs at the
# reference period. The figures are the divider's count against the
# accumulator's ratios, the sign of the correction, and the ring's own
# frequency before the first fb edge, from which the model starts.

TRANSISTOR_CYCLES = 10
TRANSISTOR_ERROR  = 0.5e-9               # refd later than fb at the first comparison
RESET_RATIO       = 8                    # gs_accum's ratio and code out of reset
RESET_CODE        = 0
RESET_HIGH        = 1.5e-9               # reset cycle's ref high past its refd edge
RESET_TOLERANCE   = 0.1e-9               # reset cycle's refd from the first fb edge
PRESET_MIN        = 5e-9                 # DTC low phase before the first measured rise
START_SKIP        = 0.5e-9               # the ring runs steadily from its .ic state at once
START_PERIODS     = 2                    # ring periods, at least, before the first fb edge
VCTRL_WINDOW      = 4e-9                 # vctrl's mean before each reference edge
FIRST_FALL        = 1.2e-9               # after the reset release at RESET_RELEASE
PROBE_STOP        = 30e-9                # the first fb rise comes up to 17 VCO periods in
SOURCE_EDGE       = 100e-12
REF_BUFFER_DELAY  = 0.1e-9
CODE_SETTLE       = 2e-9                 # code and ratio through the core's drivers
CLOCK_LOAD        = 100e-15              # each clock output's load, as gs_buf is sized for
STEPS_PER_CYCLE   = 50                   # time steps per VCO period, at least


class BenchError(RuntimeError):
    pass


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def reference_source(vdd, first_rise, cycles):
    """PWL reference of the settling run: high, a fall at FIRST_FALL, the first rise, then cycles periods of 20 ns.

    Each edge takes SOURCE_EDGE, centred on its time.
    """
    half = SOURCE_EDGE / 2
    points = [(0.0, vdd), (FIRST_FALL - half, vdd), (FIRST_FALL + half, 0.0)]
    if first_rise - FIRST_FALL < CODE_SETTLE:
        raise BenchError(f"the first reference rise at {first_rise * 1e9:.3f} ns leaves the first code "
                         f"less than {CODE_SETTLE * 1e9:.0f} ns to settle")
    for cycle in range(cycles + 1):
        rise = first_rise + cycle * REF_PERIOD
        points += [(rise - half, 0.0), (rise + half, vdd),
                   (rise + REF_PERIOD / 2 - half, vdd), (rise + REF_PERIOD / 2 + half, 0.0)]
    return "vref refsrc 0 pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


def first_rise(fb_edge, first_refd_delay, error=TRANSISTOR_ERROR):
    """The source's first rise that puts the first refd edge error after fb_edge.

    first_refd_delay is the DTC's delay from ref to refd at the first code.
    """
    return fb_edge + error - REF_BUFFER_DELAY - first_refd_delay


def reference_start(fb_edge, ring_hz, reset_delay, first_delay):
    """The transistor run's reset cycle and first measured rise, from the probe's first fb edge.

    reset_delay and first_delay are the DTC's delays at the reset code and
    at the first code. Fails unless the reset rise follows gs_ctrl's reset
    release, the first ratio reaches the divider CODE_SETTLE before its
    load, and the DTC gets PRESET_MIN of low phase before the first
    measured rise.
    """
    if not all(math.isfinite(value) for value in (fb_edge, ring_hz, reset_delay, first_delay)) or ring_hz <= 0:
        raise BenchError("the reference start needs a finite fb edge, DTC delays and a positive ring frequency")
    period = 1 / ring_hz
    second = fb_edge + RESET_RATIO * period
    start = {"first_fb": fb_edge, "reset_rise": first_rise(fb_edge, reset_delay, 0.0),
             "reset_fall": fb_edge + RESET_HIGH, "second_fb": second, "first_rise": first_rise(second, first_delay)}
    if start["reset_rise"] < RESET_RELEASE + SOURCE_EDGE:
        raise BenchError(f"the reset cycle's rise at {start['reset_rise'] * 1e9:.3f} ns comes before "
                         f"gs_ctrl's reset release")
    load = second - RATIO_LEAD * period
    if load - start["reset_fall"] < CODE_SETTLE:
        raise BenchError(f"the first ratio reaches the divider {(load - start['reset_fall']) * 1e9:.3f} ns "
                         f"before its load, less than {CODE_SETTLE * 1e9:.0f} ns")
    if start["first_rise"] - start["reset_fall"] < PRESET_MIN:
        raise BenchError(f"the DTC has {(start['first_rise'] - start['reset_fall']) * 1e9:.3f} ns of preset "
                         f"before the first measured rise, less than {PRESET_MIN * 1e9:.0f} ns")
    return start


def transistor_source(vdd, start, cycles):
    """PWL reference of the transistor run: low, the reset cycle, then cycles periods from the first measured rise.

    start None holds the source low, for the probe. Each edge takes
    SOURCE_EDGE, centred on its time.
    """
    half = SOURCE_EDGE / 2
    points = [(0.0, 0.0), (SOURCE_EDGE, 0.0)]
    if start is not None:
        points += [(start["reset_rise"] - half, 0.0), (start["reset_rise"] + half, vdd),
                   (start["reset_fall"] - half, vdd), (start["reset_fall"] + half, 0.0)]
        for cycle in range(cycles + 1):
            rise = start["first_rise"] + cycle * REF_PERIOD
            points += [(rise - half, 0.0), (rise + half, vdd),
                       (rise + REF_PERIOD / 2 - half, vdd), (rise + REF_PERIOD / 2 + half, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("the reference start's edges are out of order")
    return "vref refsrc 0 pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


# ----------------------------------------------------------------------------
# Control logic build
# ----------------------------------------------------------------------------
# gs_ctrl starts in tracking with the calibrated state as its reset values,
# since a run of 34 cycles has no room for the start-up sequence.

def wrapper_parameters(state):
    levels = reset_levels(state)
    flip = sum(1 << index for index, pin in enumerate(reversed(DRIVEN)) if levels[pin])
    return {"N_INT": N_INT, "FRAC": FRAC, "FRAC_MODE": 1, "TRACKING": 1, "BAND": int(state["band"]),
            "TRIM": int(state["trim"]), "GAIN": int(state["gain"]), "CPCODE": int(state["cpcode"]),
            "BBTRIM": int(state["bbtrim"]), "FLIP": flip}


def build_ctrl(folder, state):
    target = folder / "ctrl.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)]
    command += [f"-Pgs_ctrl_cosim.{name}={value}" for name, value in wrapper_parameters(state).items()]
    command += [str(path) for path in RTL] + [str(ROOT / "tb/gs_ctrl_cosim.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return target


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# gs_ctrl_cosim's two output vectors in order, most significant bit first
STATUS  = ["ready", "locked", "band_fail", "cal_fail"]
DRIVEN  = (["en", "preset", "bypass"] + [f"trim{bit}" for bit in range(2, -1, -1)]
           + [f"bbtrim{bit}" for bit in range(3, -1, -1)] + [f"cpcode{bit}" for bit in range(5, -1, -1)]
           + [f"band{bit}" for bit in range(3, -1, -1)] + [f"code{bit}" for bit in range(7, -1, -1)]
           + [f"ratio{bit}" for bit in range(4, -1, -1)])


def core_ports():
    """gs_core's ports in order, from its .subckt line; every pin the decks drive or read must be one."""
    text = (ROOT / "spice/gs_core.spice").read_text().replace("\n+", " ")
    match = re.search(r"(?m)^\.subckt gs_core (.*)$", text)
    if not match:
        raise BenchError("spice/gs_core.spice has no .subckt gs_core line")
    pins = match[1].split()
    if missing := [pin for pin in DRIVEN + ["fb", "sign"] if pin not in pins]:
        raise BenchError(f"gs_core has no port {missing[0]}")
    return pins


def reset_levels(state):
    """gs_ctrl's output at reset in the calibrated state, by core pin."""
    levels = {"en": 1, "preset": 0, "bypass": 0} | bits(RESET_CODE, 8, "code") | bits(RESET_RATIO, 5, "ratio")
    levels |= bits(int(state["trim"]), 3, "trim") | bits(int(state["bbtrim"]), 4, "bbtrim")
    return levels | bits(int(state["cpcode"]), 6, "cpcode") | bits(int(state["band"]), 4, "band")


def ctrl_lines(folder, vdd, levels, bridged):
    """gs_ctrl through d_cosim, its analog inputs bridged in and every core pin out.

    bridged names the analog nets that come in through adc bridges, in the
    wrapper's input order; fb_d comes from the deck's divider where fb is
    not among them. The bits that the wrapper flips are turned back by kit
    inverters. ngspice lowercases the deck, so its files are named from the
    run folder, where ngspice runs, and a path with capitals still works.
    """
    logic_outputs = [f"{name}_d" for name in STATUS + DRIVEN]
    digital = ["rst_d" if net == "rst_a" else f"{net}_d" for net in bridged]
    return [
        "* gs_ctrl through d_cosim: reference, reset, fb and sign in, every core pin out",
        f"vrst rst_a 0 pwl(0 0 {RESET_RELEASE - 0.1e-9:.3e} 0 {RESET_RELEASE:.3e} {vdd})",
        f"aadc [{' '.join(bridged)}] [{' '.join(digital)}] bridge_in",
        f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={BRIDGE_DELAY:.0e} fall_delay={BRIDGE_DELAY:.0e}",
        "actrl [sign_d fb_d rst_d ref_d] [" + " ".join(logic_outputs) + "] ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay={BRIDGE_DELAY:.0e}',
        "adac [" + " ".join(f"{pin}_d" for pin in DRIVEN) + "] ["
        + " ".join(f"{pin}_n" if levels[pin] else pin for pin in DRIVEN) + "] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "",
        "* inverters that turn back the bits the wrapper flips",
        *(f"xflip_{pin} {pin}_n vss vss vdd vdd {pin} sky130_fd_sc_hd__inv_1" for pin in DRIVEN if levels[pin]),
    ]


def deck(folder, vdd, state, reference, stop, record, ring_start, controls=True):
    """The transistor deck, its ring started by ring_start's .ic lines."""
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    vctrl = state["vctrl"]
    levels = reset_levels(state)
    pins = core_ports()
    lines = [
        "* gazestrobe closed loop on transistors",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice/gs_core.spice'}",
        f".include {ROOT / 'spice/gs_dtc.spice'}",
        "",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* reference: 100 ps edges, 50 ohm source, kit clock buffer",
        reference,
        "rref refsrc refpad 50",
        "xrefbuf refpad vss vss vdd vdd ref sky130_fd_sc_hd__buf_4",
        "",
        *ctrl_lines(folder, vdd, levels, ["sign", "rst_a", "fb", "ref"]),
        "",
        "xcore " + " ".join(pins) + " gs_core",
        "",
        "* the PHY's clock inputs and wire on each phase output, as in the phases",
        "* bench; an unloaded gs_buf slowed the run threefold at ff_cold (failure note 1.16)",
        *(f"cout{phase} clk{phase} vss {CLOCK_LOAD:.0e}" for phase in range(8)),
        "",
        "* filter at the lock level, both detector halves idle, and the ring in",
        "* its settled state from the ring fit's preset run",
        f".ic v(vctrl)={vctrl} v(xcore.xlpf.nzero)={vctrl}",
        *pfd_idle(vdd),
        *ring_start,
        "",
        "* KLU and a charge tolerance of 0.1 fC each halve the run time; the",
        "* ring bench found the looser tolerance within 0.3 % in frequency.",
        "* Device bypass is left off: it froze the DTC's ramp comparator.",
        ".option klu chgtol=1e-13",
        "",
        ".control",
        "set num_threads=1",
        "* any XSPICE device makes ngspice drop trtol from 7 to 1, which",
        "* rejects a quarter of the steps; xtrtol keeps the analog default",
        "set xtrtol=7",
        "save v(ref) v(refd) v(fb) v(vctrl) v(en) v(preset) v(xcore.ph0) v(xcore.xring.a1p) v(xcore.xring.a1n)",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "rusage totiter traniter trantime",
        f"wrdata {record} v(ref) v(refd) v(fb) v(vctrl) v(xcore.ph0)",
        f"wrdata ring_{record} v(xcore.xring.a1p) v(xcore.xring.a1n)",
        *(["wrdata controls.txt v(en) v(preset)"] if controls else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Settling run: behavioural oscillator and divider
# ----------------------------------------------------------------------------
# A settling run on transistors alone takes over 30 minutes a corner, so it
# runs with the oscillator as a d_osc on the ring's fitted tuning curve and
# the divider as an XSPICE state machine with the divider bench's delay,
# both at the run's corner. Bias, DTC, detectors, pump and filter stay
# transistors, and gs_ctrl acts through d_cosim as in the transistor run.
# The divider is native XSPICE because ngspice takes back a rejected time
# step in its own event queue but not in Icarus: a divider in d_cosim took
# VCO edges up to 83 ps late at 100 ps steps (failure note 1.17). The
# divider's first fb edge comes at its FIRST_COUNT-th VCO edge, so the
# reference is placed from the fitted frequency without a probe run.

# The run goes on by SETTLE_CHECK cycles at a time until a window of
# SETTLE_WINDOW cycles holds settled and the window after it holds too, or
# to SETTLE_CAP cycles. On the error averaged over four cycles the ss_hot run
# of failure note 1.32 held over its last window, cycles 110 to 129, so the
# cap leaves room for the second window of a first one there.
SETTLE_CAP       = 150
SETTLE_CHECK     = 5
# At 66 ps the step grid moved the DTC's refd delay by up to 41 ps with the
# code, which held the tt run unsettled (failure note 1.31). 33 ps costs 1.6
# times as much a cycle. At 200 ps the trapezoidal rule rang on the PFD's
# dynamic nodes and set UP with no edge (failure note 1.18). On the fast
# process the 33 ps grid moved the DTC's delay by about 6.5 ps from cycle to
# cycle and the pattern read 6.9 to 11.2 ps off the model's, against 2.2 ps
# at 22 ps (failure notes 1.36 and 1.39), so the fast corners take 22 ps.
SETTLE_STEP      = 33e-12
SETTLE_STEP_FAST = 22e-12
FIRST_COUNT      = N_INT
RATIO_LEAD       = 3                    # gs_mmd takes the ratio three VCO edges before fb
FB_HIGH          = 2                    # fb stays high for two VCO periods
FB_RISE          = 50e-12               # fb bridge edge, as gs_mmd's output stage
CURVE_STEP       = 0.05                 # d_osc tuning points, volts apart
OSC_ONLY_BLOCKS  = ("xring ", "xmmd ", "xload", "xbuf", "cw_ph")
LOGIC_REVERSAL_LIMIT = 1e-9             # d_cosim inputs that only the logic samples

# the ring's vctrl input: four tail gates of 10.5 x 0.3 um at about 8.5 fF/um2
# plus overlap, and its 12 fF of wire; the estimate of the load d_osc lacks
RING_VCTRL_LOAD  = 120e-15


def divider_states(first_count, first_length, flip=0):
    """d_state table of the divider: one state per (count, length), five ratio bits in.

    The count falls by one at each VCO edge; at count 1 the next edge
    reloads it with the length, and fb is high in the first FB_HIGH states
    after a reload. The length takes the ratio at count RATIO_LEAD + 1.
    flip holds the ratio bits that gs_ctrl's wrapper sends inverted.
    Returns the table's text and the reset state's number.
    """
    lengths = range(FB_HIGH + RATIO_LEAD + 1, 32)
    states = [(count, length) for length in lengths for count in range(1, length + 1)]
    if (first_count, first_length) not in states:
        raise BenchError(f"the divider has no state with count {first_count} and length {first_length}")
    number = {state: index for index, state in enumerate(states)}
    lines = ["* generated by benches/loop.py: the settling run's divider, count and length",
             "* [state] [fb] [ratio4 .. ratio0] -> [next state]"]
    for count, length in states:
        fb = "1s" if count > length - FB_HIGH else "0s"
        for ratio in range(32):
            if count == 1:
                following = (length, length)
            elif count == RATIO_LEAD + 1:
                following = (count - 1, ratio if ratio in lengths else length)
            else:
                following = (count - 1, length)
            if following[0] > following[1]:
                following = (following[1], following[1])
            bits = " ".join(str((ratio ^ flip) >> bit & 1) for bit in range(4, -1, -1))
            lines.append(f"{number[(count, length)]} {fb} {bits} -> {number[following]}")
    return "\n".join(lines) + "\n", number[(first_count, first_length)]


def settle_core(folder):
    """gs_core without the ring, the divider and the phase loads, as gs_core_settle."""
    lines = (ROOT / "spice/gs_core.spice").read_text().splitlines()
    kept, dropped = [], {prefix: 0 for prefix in OSC_ONLY_BLOCKS}
    for line in lines:
        prefix = next((prefix for prefix in OSC_ONLY_BLOCKS if line.startswith(prefix)), None)
        if prefix:
            dropped[prefix] += 1
            continue
        kept.append(line.replace(".subckt gs_core ", ".subckt gs_core_settle ")
                    .replace(".ends gs_core", ".ends gs_core_settle"))
    if missing := [prefix.strip() for prefix, count in dropped.items() if count == 0]:
        raise BenchError(f"spice/gs_core.spice has no {missing[0]} line to leave out of the settling run")
    if not any(line.startswith(".subckt gs_core_settle ") for line in kept):
        raise BenchError("spice/gs_core.spice has no .subckt gs_core line")
    path = folder / "gs_core_settle.spice"
    path.write_text("* generated by benches/loop.py from spice/gs_core.spice: the ring, divider,\n"
                    "* phase loads and buffers left out for the behavioural oscillator and divider\n"
                    + "\n".join(kept) + "\n")
    return path


def tuning_points(frequency_of, low, high):
    """d_osc's control and frequency arrays from a frequency(vctrl) function, low to high volts.

    The span is the fitted curve's, 0.4 to 1.3 V, which the settling runs
    stay well inside: vctrl moves by under 100 mV from its preset.
    """
    volts = np.round(np.arange(low, high + CURVE_STEP / 2, CURVE_STEP), 4)
    hertz = np.array([frequency_of(volt) for volt in volts])
    if np.any(np.diff(hertz) <= 0):
        raise BenchError("the fitted tuning curve does not rise with vctrl")
    return volts, hertz


def settle_first_rise(vco_hz, divider_delay, first_refd_delay):
    """The source's first rise that puts the first refd edge TARGET_ERROR after fb.

    The behavioural divider's first fb edge comes at its FIRST_COUNT-th VCO
    edge plus the divider delay; d_osc gives its first rising edge half a
    period after time zero.
    """
    fb_edge = (FIRST_COUNT - 0.5) / vco_hz + divider_delay
    return first_rise(fb_edge, first_refd_delay, TARGET_ERROR)


def settle_record(record):
    return f"wrdata {record} v(ref) v(refd) v(fb) v(vctrl)"


def settle_step(corner):
    """The settling run's time step at a corner, finer on the fast process."""
    return SETTLE_STEP_FAST if corner.startswith("ff") else SETTLE_STEP


def settle_deck(folder, vdd, state, rise, stop, curve, divider_delay, stage_delay, record, pause):
    """The settling deck to stop, paused at pause with its record written; settle_run resumes it."""
    vctrl = state["vctrl"]
    levels = reset_levels(state)
    pins = core_ports()
    volts, hertz = curve
    launch = divider_delay - FB_RISE / 2 - stage_delay
    if launch <= 0:
        raise BenchError(f"the fb stage's {stage_delay * 1e12:.0f} ps leave no launch delay within the divider's")
    table, first = divider_states(FIRST_COUNT, N_INT, wrapper_parameters(state)["FLIP"] & 0x1f)
    (folder / "divider.states").write_text(table)
    if "SIGNOFF_CORNER" not in os.environ:
        raise BenchError("the environment has no SIGNOFF_CORNER for the settling run's step")
    step = settle_step(os.environ["SIGNOFF_CORNER"])
    lines = [
        "* gazestrobe settling run: behavioural oscillator and divider, transistors elsewhere",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {settle_core(folder)}",
        f".include {ROOT / 'spice/gs_dtc.spice'}",
        "",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* reference: 100 ps edges, 50 ohm source, kit clock buffer; an early fall",
        "* launches the first ratio and code, as in the transistor run",
        reference_source(vdd, rise, SETTLE_CAP),
        "rref refsrc refpad 50",
        "xrefbuf refpad vss vss vdd vdd ref sky130_fd_sc_hd__buf_4",
        "",
        "* oscillator: the ring's fitted tuning curve in its band at this corner",
        "avco vctrl vco_d vco",
        ".model vco d_osc cntl_array=[" + " ".join(f"{volt:.4f}" for volt in volts) + "]",
        "+ freq_array=[" + " ".join(f"{value:.6e}" for value in hertz) + "]",
        f"+ duty_cycle=0.5 init_phase=0 rise_delay={BRIDGE_DELAY:.0e} fall_delay={BRIDGE_DELAY:.0e}",
        f"cring_vctrl vctrl vss {RING_VCTRL_LOAD:.3e}",
        "",
        "* divider: counts VCO edges, takes gs_ctrl's ratio three edges before fb,",
        "* and drives fb with gs_mmd's delay through a bridge and a drive-4 kit",
        "* stage, whose output impedance moves the pump's zero as gs_mmd's flop does",
        "adiv [" + " ".join(f"ratio{bit}_d" for bit in range(4, -1, -1)) + "] vco_d one_d [fb_d] divider",
        f'.model divider d_state(state_file="divider.states" reset_state={first} '
        f"clk_delay={launch:.4e} reset_delay=1e-12)",
        "aone one_d zero",
        ".model zero d_pulldown(load=1e-15)",
        "afb [fb_d] [fb_bridge] bridge_fb",
        f".model bridge_fb dac_bridge out_low=0 out_high={vdd} t_rise={FB_RISE:.0e} t_fall={FB_RISE:.0e}",
        "xfbstage fb_bridge vss vss vdd vdd fb sky130_fd_sc_hd__buf_4",
        "cw_fbpin fb vss 2f",
        "",
        *ctrl_lines(folder, vdd, levels, ["sign", "rst_a", "ref"]),
        "",
        "xcore " + " ".join(pins) + " gs_core_settle",
        "",
        "* filter preset, and both detector halves idle",
        f".ic v(vctrl)={vctrl} v(xcore.xlpf.nzero)={vctrl}",
        *pfd_idle(vdd),
        "",
        ".option klu chgtol=1e-13",
        "",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        "save v(ref) v(refd) v(fb) v(vctrl) v(en) v(preset) " + " ".join(f"v(code{bit})" for bit in range(8)),
        f"stop when time > {pause:.6e}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        settle_record(record),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pfd_idle(vdd):
    return [f".ic v(xcore.xpfd.{half}.a)=0 v(xcore.xpfd.{half}.b)={vdd}" for half in ("xup", "xdn")]


def settle_run(folder, vdd, state, rise, curve, divider_delay, stage_delay, static):
    """The settling run from the calibrated state until it holds settled; its figures, printed and returned.

    static is the model's static error for the same start, which the
    settled window's mean must meet.
    """
    build_ctrl(folder, state)
    pauses = [rise + (cycles - 0.5) * REF_PERIOD
              for cycles in range(SETTLE_WINDOW + SETTLE_CHECK, SETTLE_CAP, SETTLE_CHECK)]
    stop = rise + (SETTLE_CAP - 0.5) * REF_PERIOD
    record = folder / "settle.txt"
    text = settle_deck(folder, vdd, state, rise, stop, curve, divider_delay, stage_delay, record.name, pauses[0])

    reached = []

    def settled():
        time, (ref, refd, fb, _) = read_columns(record, 4)
        cycle = settle_window(time, ref, refd, fb, vdd, static, hold=True)[0]
        ref_edges = started(time, ref, refd, vdd, FIRST_FALL)[0]
        reached.append((ref_edges.size, wall.monotonic()))
        progress(f"settling run at cycle {ref_edges.size}, "
                 + ("held" if cycle is not None else "not yet held"))
        return cycle is not None

    reversals = simulate_in_chunks(folder, text, "settle", pauses[1:], settle_record(record.name), settled,
                                   LOGIC_REVERSAL_LIMIT, [CODE_RECORD])
    print_reversals(reversals)
    check_controls(folder / "controls.txt", vdd)
    run = report(folder, record, vdd, static, "Settling run, behavioural oscillator and divider, N = 12, F = 1/4",
                 hold=True)
    if run["settled_cycle"] is not None:
        first = run["settled_cycle"] + SETTLE_WINDOW
        print(f"time_second_window_s = {reached[-1][1] - min(moment for count, moment in reached if count >= first):.1f}")
    time, (ref, refd, *_) = read_columns(record, 4)
    return run | {"codes": launched_codes(folder / "codes.txt", started(time, ref, refd, vdd, FIRST_FALL)[0], vdd)}


CODE_RECORD = "wrdata codes.txt " + " ".join(f"v(code{bit})" for bit in range(8))


def launched_codes(record, ref_edges, vdd):
    """The code at gs_core's pins at each reference rise, from a record of code0 to code7."""
    time, levels = read_columns(record, 8)
    codes = np.zeros(len(ref_edges), int)
    for bit, level in enumerate(levels):
        sampled = np.interp(ref_edges, time, level)
        if np.any(np.abs(sampled - vdd / 2) < 0.3 * vdd):
            raise BenchError(f"code{bit} is between levels at a reference rise")
        codes += (sampled > vdd / 2).astype(int) << bit
    return codes


def progress(text):
    """A line for whoever follows the bench's log; signoff reads no figure from it."""
    print(f"progress: {text}", flush=True)


def settle_window(time, ref, refd, fb, vdd, static, start=FIRST_FALL, hold=False):
    """The first settled window of a record, and its figures, from the run's first reference edge.

    start is the reference source's first falling edge. With hold the
    errors are averaged over the fractional period and the window must be
    followed by a second that holds; the figures of that second window
    come third.
    """
    ref_edges, refd_edges = started(time, ref, refd, vdd, start)
    fb_edges = crossings(time, fb, vdd / 2)
    errors = cycle_errors(refd_edges, fb_edges, REF_PERIOD)
    counts = window_counts(ref_edges, refd_edges, fb_edges, REF_PERIOD, SETTLE_WINDOW)
    if errors.size < SETTLE_WINDOW:
        return None, {}, None
    if hold:
        return held_window(errors, static, counts, period=FRACTION_CYCLES)
    return (*settled_window(errors, static, counts), None)


def simulate_in_chunks(folder, text, name, pauses, record, settled, reversal_limit, final=()):
    """Run a deck through ngspice's pipe mode, paused at each of pauses, until settled() holds.

    The deck's control section runs to its own first pause and writes its
    record; each later pause is set, the run resumed and the record line
    sent again. Past the last pause the run goes to its stop, and final
    commands follow the controls' record. The log and its checks are
    simulate()'s. Returns the time reversals.
    """
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    transcript = []
    process = subprocess.Popen(["ngspice", "-p", path.name], cwd=folder, stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")

    def send(*commands):
        marker = f"chunk_{len(transcript)}_done"
        process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
        process.stdin.flush()
        lines = []
        for line in process.stdout:
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            transcript.append("".join(lines))
            raise BenchError(f"ngspice ended during {name}; see {log}")
        transcript.append("".join(lines))
        trouble = read_log(transcript[-1])[1]
        if trouble:
            raise BenchError(f"ngspice failed in {name}: {trouble[:2]}; see {log}")

    try:
        send()
        remaining = [*pauses, None]
        while remaining and not settled():
            pause = remaining.pop(0)
            more = [f"stop when time > {pause:.6e}"] if pause is not None else []
            send("delete all", *more, "resume", record)
        send("wrdata controls.txt v(en) v(preset)", *final, "rusage totiter traniter trantime")
        process.stdin.write("quit\n")
        process.stdin.close()
        transcript.append(process.stdout.read())
        code = process.wait()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
        log.write_text("".join(transcript))
    reversals, trouble = read_log("".join(transcript))
    if code != 0 or trouble:
        raise BenchError(f"ngspice failed in {name}: {trouble[:2] or code}; see {log}")
    if reversals and max(reversals) > reversal_limit:
        raise BenchError(f"d_cosim fell {max(reversals) * 1e12:.1f} ps behind in {name}; see {log}")
    return reversals


REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT = 25e-12


def read_log(output):
    """The d_cosim time reversals of an ngspice log, in seconds, and its other error lines."""
    reversals = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(output)]
    rest = REVERSAL.sub("", output)
    return reversals, re.findall(r"(?m)^.*(?:Error|error:|Timestep too small|aborted|Unable to open).*$", rest)


def simulate(folder, text, name, reversal_limit=REVERSAL_LIMIT):
    """Run a deck in the folder and return its log.

    ngspice can reject a time step after Icarus has moved on, and d_cosim then
    reports a time reversal and carries on, so a digital input is taken late by
    the rejected step. That is tolerated up to REVERSAL_LIMIT and counted;
    every other error fails the run.
    """
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    reversals, trouble = read_log(output)
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed in {name}: {trouble[:2] or done.returncode}; see {log}")
    if reversals and max(reversals) > reversal_limit:
        raise BenchError(f"d_cosim fell {max(reversals) * 1e12:.1f} ps behind in {name}; see {log}")
    return output, reversals


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def started(time, ref, refd, vdd, start):
    """ref and refd rising edges from the first reference edge after start.

    start is the reference source's first falling edge. The start-up state
    can give edges on ref and refd before it, and a refd edge just after it
    that belongs to none of the run's reference cycles.
    """
    ref_edges = crossings(time, ref, vdd / 2)
    ref_edges = ref_edges[ref_edges > start]
    if ref_edges.size == 0:
        raise BenchError("no reference edge after the source started")
    refd_edges = crossings(time, refd, vdd / 2)
    return ref_edges, refd_edges[refd_edges > ref_edges[0]]


def first_error(refd_edges, fb_edges):
    """refd minus fb at the first refd edge, paired with the nearest fb edge."""
    if refd_edges.size == 0 or fb_edges.size == 0:
        raise BenchError("no refd or fb edge after the reference started")
    nearest = fb_edges[np.argmin(np.abs(fb_edges - refd_edges[0]))]
    error = refd_edges[0] - nearest
    if abs(error) >= REF_PERIOD / 2:
        raise BenchError(f"the first refd edge has no fb edge within half a period (nearest {error * 1e9:.2f} ns)")
    return error


def check_edges(ref_edges, refd_edges):
    """Fail unless every reference cycle after the start gave one refd edge."""
    if refd_edges.size != ref_edges.size:
        raise BenchError(f"{refd_edges.size} refd edges for {ref_edges.size} reference cycles")


def check_initial_error(error, target=TARGET_ERROR):
    if abs(error - target) > ERROR_TOLERANCE:
        raise BenchError(f"the run starts from {error * 1e9:.3f} ns of phase error, "
                         f"not {target * 1e9:.1f} ns; its first reference edge no longer fits")


def reset_cycle(time, ref, refd, fb, vdd, start):
    """The reset cycle's refd edge less the first fb edge, and the fb edges from that edge on.

    Fails unless the reference's only edge before the reset fall is the
    reset rise, and refd has one edge from then to the first measured rise.
    """
    ref_edges = crossings(time, ref, vdd / 2)
    reset = ref_edges[ref_edges < start["reset_fall"]]
    if reset.size != 1:
        raise BenchError(f"{reset.size} reference edges before the reset cycle's fall, not one")
    later = ref_edges[ref_edges > start["reset_fall"]]
    if later.size == 0:
        raise BenchError("no reference edge after the reset cycle")
    refd_edges = crossings(time, refd, vdd / 2)
    refd_edges = refd_edges[refd_edges < later[0]]
    if refd_edges.size != 1 or refd_edges[0] < reset[0]:
        raise BenchError(f"{refd_edges.size} refd edges before the first measured reference edge, "
                         f"not one after the reset rise")
    fb_edges = crossings(time, fb, vdd / 2)
    fb_edges = fb_edges[fb_edges > start["first_fb"] - 0.1e-9]
    if fb_edges.size < 2:
        raise BenchError(f"{fb_edges.size} fb edges from the reset cycle on, fewer than two")
    return float(refd_edges[0] - fb_edges[0]), fb_edges


def check_reset_error(error):
    if not abs(error) <= RESET_TOLERANCE:
        raise BenchError(f"the reset cycle's refd edge comes {error * 1e12:.0f} ps from the first fb edge, "
                         f"more than {RESET_TOLERANCE * 1e12:.0f} ps")


def first_fb_edge(record, vdd):
    """The divider's first rising fb edge in the probe's record."""
    time, (_, _, fb, _, _) = read_columns(record, 5)
    edges = crossings(time, fb, vdd / 2)
    if edges.size == 0:
        raise BenchError(f"the probe saw no fb edge in {PROBE_STOP * 1e9:.0f} ns")
    return float(edges[0])


def ratio_counts(time, ph0, fb_edges, vdd):
    """VCO rising edges between successive fb rising edges: the divider's count of each cycle."""
    vco = crossings(time, ph0, vdd / 2)
    return [int(np.count_nonzero((vco > low) & (vco <= high))) for low, high in zip(fb_edges[:-1], fb_edges[1:])]


def correction(time, vctrl, errors, fb_edge):
    """vctrl's step over the first comparison, and the last three errors' mean over the first.

    errors are refd minus fb at successive refd edges. A correction of the
    right sign pulls vctrl down for a positive first error (fb early) and up
    for a negative one, and leaves a smaller error. How
    fast it shrinks is the settling run's and the model's to show: the
    start vctrl comes from the fitted curve, which can leave the ring a
    fraction of a percent off in frequency.
    """
    before = float(np.interp(fb_edge - 0.2e-9, time, vctrl))
    after = float(np.interp(errors[0, 0] + 1e-9, time, vctrl))
    shrink = float(np.mean(errors[-3:, 1]) / errors[0, 1])
    return after - before, shrink


def correction_right(step, initial, left):
    """vctrl stepped against the first error, and the error shrank, overshoot or not."""
    return step * initial < 0 and abs(left) < 1


def start_frequency(record, fb_edge):
    """The ring's mean frequency from START_SKIP to the first fb edge, before the pump has acted."""
    time, (positive, negative) = read_columns(record, 2)
    edges = fits.fm.smooth_crossings(time, positive - negative, 0.0)
    edges = edges[(edges >= START_SKIP) & (edges <= fb_edge)]
    if edges.size < START_PERIODS + 1:
        raise BenchError(f"{edges.size} ring edges before the first fb edge, fewer than {START_PERIODS + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def vctrl_at(time, vctrl, edges):
    """vctrl at each reference edge, before that cycle's refd edge: its mean over VCTRL_WINDOW up to the edge.

    The mean takes out the ring's ripple on vctrl, about 0.1 mV peak to
    peak, which is a fifth of a late vctrl step.
    """
    means = []
    for edge in edges:
        inside = (time >= edge - VCTRL_WINDOW) & (time <= edge)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"no vctrl samples in the {VCTRL_WINDOW * 1e9:.0f} ns before {edge * 1e9:.3f} ns")
        means.append(np.trapezoid(vctrl[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def transistor_run(folder, vdd, state, lock_vctrl, reset_delay, first_delay, expected_ratios):
    """Ten cycles on transistors from the lock vctrl, the ring settled; figures printed, the run's trajectory returned."""
    build_ctrl(folder, state)
    band = int(state["band"])
    try:
        ring_state = fits.load_states(folder)[band]
    except (fits.FitError, KeyError):
        raise BenchError(f"the ring fit left no settled state of band {band}") from None
    ring_start = fits.state_lines(ring_state, band, "xcore.xring")
    started_state = dict(state, vctrl=lock_vctrl)
    probe = deck(folder, vdd, started_state, transistor_source(vdd, None, 0), PROBE_STOP, "probe.txt", ring_start,
                 False)
    simulate(folder, probe, "probe")
    fb_edge = first_fb_edge(folder / "probe.txt", vdd)
    start = reference_start(fb_edge, start_frequency(folder / "ring_probe.txt", fb_edge), reset_delay, first_delay)
    print(f"tran_reset_fb_ns = {fb_edge * 1e9:.4f}")
    print(f"tran_reset_rise_ns = {start['reset_rise'] * 1e9:.4f}")
    print(f"tran_reset_fall_ns = {start['reset_fall'] * 1e9:.4f}")
    print(f"tran_first_rise_ns = {start['first_rise'] * 1e9:.4f}")
    print(f"tran_preset_ns = {(start['first_rise'] - start['reset_fall']) * 1e9:.4f}")
    stop = start["first_rise"] + (TRANSISTOR_CYCLES - 0.5) * REF_PERIOD
    text = deck(folder, vdd, started_state, transistor_source(vdd, start, TRANSISTOR_CYCLES), stop,
                "transistor.txt", ring_start)
    reversals = simulate(folder, text, "transistor")[1]
    print_reversals(reversals)
    check_controls(folder / "controls.txt", vdd)

    time, (ref, refd, fb, vctrl, ph0) = read_columns(folder / "transistor.txt", 5)
    reset_error, reset_fb = reset_cycle(time, ref, refd, fb, vdd, start)
    ref_edges, refd_edges = started(time, ref, refd, vdd, start["reset_fall"])
    check_edges(ref_edges, refd_edges)
    fb_edges = reset_fb[1:]
    initial = first_error(refd_edges, fb_edges)
    pairs = phase_errors(refd_edges, fb_edges, REF_PERIOD)
    errors = np.column_stack([pairs[:, 0], -pairs[:, 1]])
    np.savetxt(folder / "transistor_error.txt", errors, header="refd_edge_s refd_minus_fb_s")
    reset_count, *counts = ratio_counts(time, ph0, reset_fb, vdd)
    step, shrink = correction(time, vctrl, errors, fb_edges[0])
    count_ok = (reset_count == RESET_RATIO and len(counts) >= TRANSISTOR_CYCLES - 1
                and pairs.shape[0] == refd_edges.size and counts == list(expected_ratios[:len(counts)]))
    sign_ok = correction_right(step, initial, shrink)
    frequency = start_frequency(folder / "ring_transistor.txt", reset_fb[0])
    print(f"tran_reset_error_ps = {reset_error * 1e12:.1f}")
    print(f"tran_reset_count = {reset_count}")
    print(f"tran_first_fb_ns = {fb_edges[0] * 1e9:.4f}")
    print(f"tran_first_refd_edge_ns = {refd_edges[0] * 1e9:.4f}")
    print(f"tran_initial_error_ps = {initial * 1e12:.1f}")
    print(f"tran_cycles = {refd_edges.size}")
    print(f"tran_counts = {' '.join(str(count) for count in counts)}")
    print(f"tran_count_ok = {int(count_ok)}")
    print(f"tran_first_step_mv = {step * 1e3:.3f}")
    print(f"tran_error_left = {shrink:.3f}")
    print(f"tran_correction_ok = {int(sign_ok)}")
    print(f"tran_errors_ps = {' '.join(f'{value * 1e12:.1f}' for value in errors[:, 1])}")
    print(f"tran_start_mhz = {frequency / 1e6:.4f}")
    print(f"tran_first_refd_ns = {(refd_edges[0] - ref_edges[0]) * 1e9:.4f}")
    check_reset_error(reset_error)
    check_initial_error(initial, TRANSISTOR_ERROR)
    return {"count_ok": count_ok, "correction_ok": sign_ok, "counts": counts, "initial_error": initial,
            "errors": errors[:, 1], "vctrl": vctrl_at(time, vctrl, ref_edges[:refd_edges.size]),
            "start_frequency": frequency, "first_refd": float(refd_edges[0] - ref_edges[0])}


def check_controls(record, vdd):
    """Fail unless en stayed high and preset low from the reset release on."""
    time, (en, preset) = read_columns(record, 2)
    after = time >= RESET_RELEASE + 0.5e-9
    if not np.any(after):
        raise BenchError("the run ended before the reset released")
    if np.min(en[after]) < 0.9 * vdd or np.max(preset[after]) > 0.1 * vdd:
        raise BenchError("gs_ctrl left tracking: en fell or preset rose during the run")


def print_reversals(reversals):
    print(f"cosim_reversals = {len(reversals)}")
    print(f"cosim_reversal_max_ps = {max(reversals, default=0.0) * 1e12:.2f}")


def report(folder, record, vdd, static, title, start=FIRST_FALL, hold=False):
    """Print the settling figures of a run's record and plot its lock transient.

    static is the loop's static error, start the reference source's first
    falling edge. With hold the settled window is judged on the errors
    averaged over the fractional period and must be followed by a second
    that holds, and the pattern's cycles are the two windows, or the
    run's last two windows where none held.
    """
    time, (ref, refd, fb, vctrl) = read_columns(record, 4)
    ref_edges, refd_edges = started(time, ref, refd, vdd, start)
    fb_edges = crossings(time, fb, vdd / 2)
    check_edges(ref_edges, refd_edges)
    initial = first_error(refd_edges, fb_edges)
    print(f"initial_error_ps = {initial * 1e12:.1f}")
    errors = np.column_stack([refd_edges, cycle_errors(refd_edges, fb_edges, REF_PERIOD)])
    np.savetxt(folder / "phase_error.txt", errors, header="refd_edge_s fb_minus_refd_s")
    cycle, figures, second = settle_window(time, ref, refd, fb, vdd, static, start, hold)
    if not figures:
        raise BenchError(f"the run holds {refd_edges.size} refd edges, fewer than the {SETTLE_WINDOW}-cycle window")

    print(f"locked = {int(cycle is not None)}")
    print(f"settled_cycle = {cycle if cycle is not None else 'none'}")
    print(f"phase_pp_ps = {figures['phase_pp'] * 1e12:.2f}")
    print(f"phase_mean_ps = {figures['phase_mean'] * 1e12:.2f}")
    print(f"phase_trend_ps = {figures['trend'] * 1e12:.2f}")
    if hold:
        print(f"phase_raw_pp_ps = {figures['raw_pp'] * 1e12:.2f}")
        for name, key in (("pp", "phase_pp"), ("mean", "phase_mean"), ("trend", "trend")):
            print(f"hold_{name}_ps = {second[key] * 1e12:.2f}" if second else f"hold_{name}_ps = none")
    print(f"model_static_ps = {static * 1e12:.2f}")
    print(f"count_ref = {figures['count_ref']}")
    print(f"count_fb = {figures['count_fb']}")
    print(f"run_cycles = {refd_edges.size}")
    print(f"sim_us = {time[-1] * 1e6:.3f}")
    print(f"steps = {time.size}")
    plot(folder / "lock_transient.png", time, vctrl, errors, title)
    first = refd_edges[cycle if cycle is not None else -SETTLE_WINDOW] - REF_PERIOD / 2
    window = time >= first
    lock_vctrl = float(np.trapezoid(vctrl[window], time[window]) / (time[window][-1] - time[window][0]))
    check_initial_error(initial)
    pattern_first = cycle if cycle is not None else max(refd_edges.size - 2 * SETTLE_WINDOW, 0)
    return dict(figures, locked=int(cycle is not None), settled_cycle=cycle, initial_error=initial,
                errors=errors, lock_vctrl=lock_vctrl,
                pattern_cycles=(pattern_first, min(pattern_first + 2 * SETTLE_WINDOW, refd_edges.size)))


def plot(path, time, vctrl, errors, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(time * 1e6, vctrl, linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    lower.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e12, ".", markersize=2)
    lower.set_ylabel("fb - refd (ps)")
    lower.set_xlabel("time (us)")
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# ----------------------------------------------------------------------------
# DTC in periodic running
# ----------------------------------------------------------------------------
# The DTC fit runs each code once from the operating point and stops at its
# refd edge. In the loop the codes follow one another every reference
# cycle, and nt and vcas start each cycle a few millivolts low (failure
# note 1.33), so the model takes a correction per code from one run of the
# DTC alone in the loop's own code order. The deck is the fit's, with the
# reference at 20 ns and the code driven through gs_core's buf_2 stages,
# changing at each reference fall as gs_ctrl launches it. After the loop's
# order the last period's codes run once in reverse, so that every code is
# read after another predecessor. At tt every code repeated its delay
# within 0.01 ps from the second cycle on, and the run costs 0.5 to 1.3 s a
# nanosecond, so one period warms it up and two are read.

PERIODIC_WARM  = 4                       # loop-order cycles before the read
PERIODIC_READ  = 8                       # loop-order cycles read, whole fractional periods
PERIODIC_FIRST = 3e-9                    # first reference rise
PERIODIC_DRIFT = 1e-12                   # a code's mean over the read's two halves


def periodic_sequence(gain, warm=PERIODIC_WARM, read=PERIODIC_READ):
    """Codes in the loop's order from gs_accum's reset, then the last period's in reverse.

    Returns the codes and the number of loop-order cycles.
    """
    if read % FRACTION_CYCLES or read < 2 * FRACTION_CYCLES:
        raise BenchError(f"the periodic read of {read} cycles is not two whole fractional periods or more")
    codes = [int(code) for code in accumulate(N_INT, FRAC, int(gain), warm + read)[1]]
    last = codes[-FRACTION_CYCLES:]
    return codes + last[::-1], warm + read


def code_sources(vdd, codes, first):
    """PWL source of each code bit: the first code from time zero, the next at each reference fall.

    Each edge takes SOURCE_EDGE, REF_BUFFER_DELAY after the source's fall,
    as gs_ctrl launches the code off the buffered reference.
    """
    half = SOURCE_EDGE / 2
    lines = []
    for bit in range(8):
        level = [vdd * ((code >> bit) & 1) for code in codes]
        points = [(0.0, level[0])]
        for cycle in range(1, len(codes)):
            if level[cycle] != level[cycle - 1]:
                change = first + (cycle - 0.5) * REF_PERIOD + REF_BUFFER_DELAY
                points += [(change - half, level[cycle - 1]), (change + half, level[cycle])]
        lines.append(f"vcode{bit} code{bit}_src 0 pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points)
                     + ")")
    return lines


def periodic_deck(corner, trim, codes):
    """The DTC fit's deck with a 20 ns reference and the code sequence through buf_2 drivers."""
    vdd = corner.vdd
    body = fits.dtc_body(corner)
    kept = [line for line in body if not re.match(r"(vref|vcode\d|rcode\d|vtrim\d|rtrim\d) ", line)]
    if len(body) - len(kept) != 1 + 16 + 6:
        raise BenchError("the DTC fit's deck no longer holds one reference source and 1 kohm code and trim pins")
    half = REF_PERIOD / 2
    stop = PERIODIC_FIRST + (len(codes) - 0.5) * REF_PERIOD
    reference = (f"vref refsrc 0 pulse(0 {vdd} {PERIODIC_FIRST - SOURCE_EDGE / 2:.4e} {SOURCE_EDGE:.0e} "
                 f"{SOURCE_EDGE:.0e} {half - SOURCE_EDGE:.4e} {REF_PERIOD:.0e})")
    body = kept + [
        "",
        "* 20 ns reference, and the code through gs_core's drivers from each reference fall",
        reference,
        *code_sources(vdd, codes, PERIODIC_FIRST),
        *(f"xdrv_code{bit} code{bit}_src vss vss vdd vdd code{bit} sky130_fd_sc_hd__buf_2" for bit in range(8)),
        *fits.bus("trim", 3, trim, vdd, None),
    ]
    control = ["save v(ref) v(refd)",
               f"tran 5e-12 {stop:.6e} 0 {fits.DTC_STEP:.3e}",
               "rusage totiter traniter trantime",
               "wrdata periodic_dtc.txt v(ref) v(refd)"]
    return fits.deck(corner, "DTC in periodic running", body, control)


def periodic_delays(time, ref, refd, vdd, cycles):
    """refd less ref at each of cycles reference rises; fails unless each has one refd edge before the next."""
    rises = crossings(time, ref, vdd / 2)
    rises = rises[rises > PERIODIC_FIRST / 2]
    edges = crossings(time, refd, vdd / 2)
    if rises.size != cycles:
        raise BenchError(f"the periodic DTC run has {rises.size} reference rises, not {cycles}")
    bounds = np.append(rises[1:], np.inf)
    delays = []
    for rise, bound in zip(rises, bounds):
        inside = edges[(edges > rise) & (edges < bound)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} refd edges after the reference rise at {rise * 1e9:.3f} ns, not one")
        delays.append(inside[0] - rise)
    return np.array(delays)


def periodic_correction(codes, delays, ordered, table, read=PERIODIC_READ):
    """The correction of every code against table, from the loop-order cycles read, and each code's readings.

    table gives the model's delay of a code. The correction of a code read
    is its mean delay less the table's, and codes between or beyond them
    take it by straight lines or the nearest end. Fails unless each code's
    mean over the read's two halves agrees within PERIODIC_DRIFT, the
    mark of steady periodic running.
    """
    codes, delays = np.asarray(codes), np.asarray(delays, float)
    if codes.size != delays.size or ordered > codes.size or read > ordered:
        raise BenchError(f"{delays.size} delays for {codes.size} codes, {ordered} of them in the loop's order")
    read_codes, read_delays = codes[ordered - read:ordered], delays[ordered - read:ordered]
    half = read // 2
    found = {}
    for code in sorted(set(read_codes.tolist())):
        early = read_delays[:half][read_codes[:half] == code]
        late = read_delays[half:][read_codes[half:] == code]
        drift = float(late.mean() - early.mean()) if early.size and late.size else 0.0
        if abs(drift) > PERIODIC_DRIFT:
            raise BenchError(f"code {code} moves {drift * 1e12:.2f} ps between the read's halves: "
                             f"the DTC is not yet in steady periodic running")
        mean = float(read_delays[read_codes == code].mean())
        found[code] = dict(delay=mean, table=float(table(code)), correction=mean - float(table(code)), drift=drift)
    known = sorted(found)
    correction = np.interp(np.arange(256), known, [found[code]["correction"] for code in known])
    return correction, found


def predecessors(codes, delays, first):
    """Each code's mean delay after each predecessor, from cycle first on: {(code, before): delay}."""
    groups = {}
    for cycle in range(max(first, 1), len(codes)):
        groups.setdefault((int(codes[cycle]), int(codes[cycle - 1])), []).append(delays[cycle])
    return {key: float(np.mean(values)) for key, values in sorted(groups.items())}


def periodic_dtc(folder, corner, trim, gain, table):
    """The DTC run in the loop's code order at the trim and gain; the per-code correction against table, printed."""
    codes, ordered = periodic_sequence(gain)
    text = periodic_deck(corner, trim, codes)
    fits.simulate(folder, "periodic_dtc", text, ["periodic_dtc.txt"])
    time, (ref, refd) = read_columns(folder / "periodic_dtc.txt", 2)
    delays = periodic_delays(time, ref, refd, corner.vdd, len(codes))
    np.savetxt(folder / "periodic_dtc_delays.txt", np.column_stack([codes, delays]), fmt=["%d", "%.6e"],
               header="code refd_minus_ref_s")
    correction, found = periodic_correction(codes, delays, ordered, table)
    print(f"periodic_codes = {' '.join(str(code) for code in codes[ordered - FRACTION_CYCLES:ordered])}")
    for code, reading in found.items():
        print(f"periodic_c{code}_delay_ns = {reading['delay'] * 1e9:.5f}")
        print(f"periodic_c{code}_table_ns = {reading['table'] * 1e9:.5f}")
        print(f"periodic_c{code}_correction_ps = {reading['correction'] * 1e12:.2f}")
        print(f"periodic_c{code}_drift_ps = {reading['drift'] * 1e12:.2f}")
    for (code, before), delay in predecessors(codes, delays, PERIODIC_WARM).items():
        print(f"periodic_c{code}_after_c{before}_ns = {delay * 1e9:.5f}")
    return correction
