# ============================================================================
# loop.py          Closed loop on transistors, fractional mode
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from benches.measure import MeasureError, crossings, lock_decision, phase_errors, read_columns
from tb.sim import RTL

ROOT            = Path(__file__).resolve().parent.parent
REF_PERIOD      = 20e-9
N_INT           = 12
FRAC            = 16384                  # F = 0.25
TARGET_ERROR    = 1e-9                   # refd later than fb at the first comparison
ERROR_TOLERANCE = 0.25e-9
RUN_CYCLES      = 34                     # about 14 to settle, then the lock window
LOCK_CYCLES     = 20
VCO_HZ          = (N_INT + FRAC / 65536) / REF_PERIOD
STEPS_PER_CYCLE = 50                     # time steps per VCO period, at least
BRIDGE_DELAY    = 1e-12                  # XSPICE would take 1 ns
RESET_RELEASE   = 0.6e-9

# ----------------------------------------------------------------------------
# First reference edge
# ----------------------------------------------------------------------------
# The ring starts from its kick at time zero and the divider from its
# operating point with the reset ratio 8 on its pins, which puts its second fb
# edge 5.71 VCO periods plus the divider delay after the kick. The cycle after
# it still counts the reset ratio, so the third fb edge, the one the first
# refd edge is placed against, comes FB_START_PERIODS after the kick. That is
# 0.23 periods more than 5.71 + 8, because the pump runs down from the second
# fb edge until the first refd edge and slows the ring (typical run with pump
# code 14, 26 ns). The source's first falling edge must launch the first code
# after the divider has loaded that 8 and before it loads the next ratio. Its
# first rising edge crosses mid-rail 10.05 ns after its first falling edge,
# and the kit buffer adds about 0.1 ns.

FB_START_PERIODS = 13.94
FIRST_FALL       = (6e-9, 15e-9)
REF_RISE_AFTER   = 10.05e-9
REF_BUFFER_DELAY = 0.1e-9


class BenchError(RuntimeError):
    pass


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def reference_delay(vco_hz, divider_delay, first_refd_delay):
    """The source's first falling edge that puts the first refd edge TARGET_ERROR after fb.

    first_refd_delay is the DTC's delay from ref to refd at the first code.
    """
    fb_edge = FB_START_PERIODS / vco_hz + divider_delay
    delay = fb_edge + TARGET_ERROR - REF_RISE_AFTER - REF_BUFFER_DELAY - first_refd_delay
    if not FIRST_FALL[0] < delay < FIRST_FALL[1]:
        raise BenchError(f"the first reference edge would fall at {delay * 1e9:.3f} ns, "
                         f"outside {FIRST_FALL[0] * 1e9:.0f} to {FIRST_FALL[1] * 1e9:.0f} ns")
    return delay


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
    """gs_core's ports in order, from its .subckt line."""
    text = (ROOT / "spice/gs_core.spice").read_text().replace("\n+", " ")
    match = re.search(r"(?m)^\.subckt gs_core (.*)$", text)
    if not match:
        raise BenchError("spice/gs_core.spice has no .subckt gs_core line")
    return match[1].split()


def reset_levels(state):
    """gs_ctrl's output at reset in the calibrated state, by core pin."""
    levels = {"en": 1, "preset": 0, "bypass": 0} | bits(0, 8, "code") | bits(8, 5, "ratio")
    levels |= bits(int(state["trim"]), 3, "trim") | bits(int(state["bbtrim"]), 4, "bbtrim")
    return levels | bits(int(state["cpcode"]), 6, "cpcode") | bits(int(state["band"]), 4, "band")


def deck(folder, vdd, state, ref_delay, stop, record):
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    vctrl = state["vctrl"]
    levels = reset_levels(state)
    pins = core_ports()
    if missing := [pin for pin in DRIVEN + ["fb", "sign"] if pin not in pins]:
        raise BenchError(f"gs_core has no port {missing[0]}")
    logic_outputs = [f"{name}_d" for name in STATUS + DRIVEN]
    lines = [
        "* gazestrobe closed loop on transistors",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice/gs_core.spice'}",
        "",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* reference: 100 ps edges, 50 ohm source, kit clock buffer",
        f"vref refsrc 0 pulse({vdd} 0 {ref_delay:.6e} 100p 100p 9.9n 20n)",
        "rref refsrc refpad 50",
        "xrefbuf refpad vss vss vdd vdd ref sky130_fd_sc_hd__buf_4",
        "",
        "* gs_ctrl through d_cosim: reference, reset, fb and sign in, every core pin out",
        f"vrst rst_a 0 pwl(0 0 {RESET_RELEASE - 0.1e-9:.3e} 0 {RESET_RELEASE:.3e} {vdd})",
        "aadc [sign rst_a fb ref] [sign_d rst_d fb_d ref_d] bridge_in",
        f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} "
        f"rise_delay={BRIDGE_DELAY:.0e} fall_delay={BRIDGE_DELAY:.0e}",
        "actrl [sign_d fb_d rst_d ref_d] [" + " ".join(logic_outputs) + "] ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{folder / "ctrl.vvp"}"] delay={BRIDGE_DELAY:.0e}',
        "adac [" + " ".join(f"{pin}_d" for pin in DRIVEN) + "] ["
        + " ".join(f"{pin}_n" if levels[pin] else pin for pin in DRIVEN) + "] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "",
        "* inverters that turn back the bits the wrapper flips",
        *(f"xflip_{pin} {pin}_n vss vss vdd vdd {pin} sky130_fd_sc_hd__inv_1" for pin in DRIVEN if levels[pin]),
        "",
        "xcore " + " ".join(pins) + " gs_core",
        "",
        "* filter preset, and a kick that starts the ring from one state every run",
        f".ic v(vctrl)={vctrl} v(xcore.xlpf.nzero)={vctrl}",
        f".ic v(xcore.xring.a1p)={vdd} v(xcore.xring.a1n)=0",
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
        "save v(ref) v(refd) v(fb) v(vctrl) v(en) v(preset)",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "rusage totiter traniter trantime",
        f"wrdata {record} v(ref) v(refd) v(fb) v(vctrl)",
        "wrdata controls.txt v(en) v(preset)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


REVERSAL = re.compile(r"Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!")
REVERSAL_LIMIT = 25e-12


def read_log(output):
    """The d_cosim time reversals of an ngspice log, in seconds, and its other error lines."""
    reversals = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(output)]
    rest = REVERSAL.sub("", output)
    return reversals, re.findall(r"(?m)^.*(?:Error|error:|Timestep too small|aborted|Unable to open).*$", rest)


def simulate(folder, text, name):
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
    if reversals and max(reversals) > REVERSAL_LIMIT:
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


def check_initial_error(error):
    if abs(error - TARGET_ERROR) > ERROR_TOLERANCE:
        raise BenchError(f"the run starts from {error * 1e9:.3f} ns of phase error, "
                         f"not {TARGET_ERROR * 1e9:.1f} ns; its ref_delay preset no longer fits")


def run(folder, vdd, state, ref_delay):
    """The transistor run from the calibrated state; its lock figures, printed and returned."""
    build_ctrl(folder, state)
    stop = ref_delay + RUN_CYCLES * REF_PERIOD
    reversals = simulate(folder, deck(folder, vdd, state, ref_delay, stop, "loop.txt"), "loop")[1]
    print_reversals(reversals)
    check_controls(folder / "controls.txt", vdd)
    return report(folder, folder / "loop.txt", vdd, "Closed loop on transistors, N = 12, F = 0.25", ref_delay)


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


def report(folder, record, vdd, title, start):
    """Print the lock figures of a run's record and plot its lock transient."""
    time, (ref, refd, fb, vctrl) = read_columns(record, 4)
    result = lock_decision(time, ref, refd, fb, vctrl, vdd / 2, REF_PERIOD, LOCK_CYCLES)
    ref_edges, refd_edges = started(time, ref, refd, vdd, start)
    fb_edges = crossings(time, fb, vdd / 2)
    check_edges(ref_edges, refd_edges)
    initial = first_error(refd_edges, fb_edges)
    print(f"initial_error_ps = {initial * 1e12:.1f}")
    errors = phase_errors(refd_edges, fb_edges, REF_PERIOD)
    np.savetxt(folder / "phase_error.txt", errors, header="refd_edge_s fb_minus_refd_s")

    print(f"locked = {result['locked']}")
    print(f"phase_pp_ps = {result['phase_pp'] * 1e12:.2f}")
    print(f"phase_mean_ps = {result['phase_mean'] * 1e12:.2f}")
    print(f"vctrl_move_mv = {result['vctrl_move'] * 1e3:.3f}")
    print(f"count_ref = {result['count_ref']}")
    print(f"count_fb = {result['count_fb']}")
    print(f"sim_us = {time[-1] * 1e6:.3f}")
    print(f"steps = {time.size}")
    plot(folder / "lock_transient.png", time, vctrl, errors, title)
    window = time >= time[-1] - LOCK_CYCLES * REF_PERIOD
    lock_vctrl = float(np.trapezoid(vctrl[window], time[window]) / (time[window][-1] - time[window][0]))
    check_initial_error(initial)
    return dict(result, initial_error=initial, errors=errors, lock_vctrl=lock_vctrl)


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
    upper.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
