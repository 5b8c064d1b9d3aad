# ============================================================================
# loop.py          Closed loop on transistors, fractional mode
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.measure import MeasureError, crossings, lock_decision, phase_errors, read_columns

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

# ----------------------------------------------------------------------------
# Presets by corner
# ----------------------------------------------------------------------------
# The calibrations are not in the loop yet, so the bench sets what they would
# find: band and vctrl for 612.5 MHz, DTC slope trim and gain (codes per VCO
# period), sampling-flop trim and charge-pump code. ref_delay places the
# first refd edge about TARGET_ERROR after its fb edge. The run measures the
# error it starts from and fails if that is more than ERROR_TOLERANCE away.

PRESETS = {
    "tt": dict(band=8, vctrl=0.868, trim=4, gain=213.0, bbtrim=6, cpcode=14, ref_delay=3.458e-9),
}


class BenchError(RuntimeError):
    pass


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


# ----------------------------------------------------------------------------
# Accumulator build
# ----------------------------------------------------------------------------

def build_accumulator(folder, gain):
    target = folder / "accum.vvp"
    command = ["iverilog", "-g2012", "-o", str(target),
               f"-Pgs_accum_cosim.N_INT={N_INT}", f"-Pgs_accum_cosim.FRAC={FRAC}",
               f"-Pgs_accum_cosim.GAIN={int(round(gain * 256))}",
               str(ROOT / "rtl/gs_accum.sv"), str(ROOT / "tb/gs_accum_cosim.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return target


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def core_ports():
    """gs_core's ports in order, from its .subckt line."""
    text = (ROOT / "spice/gs_core.spice").read_text().replace("\n+", " ")
    match = re.search(r"(?m)^\.subckt gs_core (.*)$", text)
    if not match:
        raise BenchError("spice/gs_core.spice has no .subckt gs_core line")
    return match[1].split()


def deck(folder, vdd, preset, ref_delay, stop, record):
    step = 1 / (STEPS_PER_CYCLE * VCO_HZ)
    statics = {"en": 1, "preset": 0, "bypass": 0}
    statics |= bits(preset["trim"], 3, "trim") | bits(preset["bbtrim"], 4, "bbtrim")
    statics |= bits(preset["cpcode"], 6, "cpcode") | bits(preset["band"], 4, "band")
    dynamic = [f"code{bit}" for bit in range(7, -1, -1)] + [f"ratio{bit}" for bit in range(4, -1, -1)]
    pins = core_ports()
    if missing := [pin for pin in [*statics, *dynamic] if pin not in pins]:
        raise BenchError(f"gs_core has no port {missing[0]}")
    nodes = {pin: pin for pin in pins}
    nodes |= {pin: f"{pin}_pin" for pin in statics}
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
        "* static presets through 1 kohm, as from register flops",
    ]
    for pin, value in statics.items():
        lines.append(f"v{pin} {pin}_src 0 {vdd if value else 0}")
        lines.append(f"r{pin} {pin}_src {pin}_pin 1k")
    lines += [
        "",
        "* accumulator RTL through d_cosim, launched on the falling reference edge",
        f"vrst rst_a 0 pwl(0 0 0.5n 0 0.6n {vdd})",
        "aadc [rst_a ref] [rst_d ref_d] bridge_in",
        f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
        "aacc [rst_d ref_d] [" + " ".join(f"{pin}_d" for pin in dynamic) + "] accum",
        f'.model accum d_cosim simulation="ivlng" sim_args=["{folder / "accum.vvp"}"] delay=1e-12',
        "adac [" + " ".join(f"{pin}_d" for pin in dynamic) + "] [" + " ".join(dynamic) + "] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "",
        "xcore " + " ".join(nodes[pin] for pin in pins) + " gs_core",
        "",
        "* filter preset, and a kick that starts the ring from one state every run",
        f".ic v(vctrl)={preset['vctrl']} v(xcore.xlpf.nzero)={preset['vctrl']}",
        f".ic v(xcore.xring.a1p)={vdd} v(xcore.xring.a1n)=0",
        "",
        "* KLU and a charge tolerance of 0.1 fC each halve the run time; the",
        "* ring bench found the looser tolerance within 0.3 % in frequency",
        ".option klu chgtol=1e-13",
        "",
        ".control",
        "set num_threads=1",
        "save v(ref) v(refd) v(fb) v(vctrl)",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "rusage totiter traniter trantime",
        f"wrdata {record} v(ref) v(refd) v(fb) v(vctrl)",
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner not in PRESETS:
        raise BenchError(f"no loop presets for corner {corner}; they come from the model's cold start")
    preset = PRESETS[corner]
    ref_delay = preset["ref_delay"]
    build_accumulator(folder, preset["gain"])

    stop = ref_delay + RUN_CYCLES * REF_PERIOD
    reversals = simulate(folder, deck(folder, vdd, preset, ref_delay, stop, "loop.txt"), "loop")[1]
    print_reversals(reversals)
    report(folder, folder / "loop.txt", vdd, "Closed loop on transistors, N = 12, F = 0.25", ref_delay)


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
    check_initial_error(initial)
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


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError) as error:
        sys.exit(f"loop: {error}")
