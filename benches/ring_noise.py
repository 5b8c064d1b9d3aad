# ============================================================================
# ring_noise.py          Ring phase diffusion under a known injected noise
# ============================================================================

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import fitmeasure as fm, fits
from model import noise

DENSITY            = 1e-19       # A^2/Hz one-sided, about 1000 times the cell's own
SAMPLES_PER_PERIOD = 40
PERIODS            = 400
SETTLE             = 6
SEED               = 1


# ----------------------------------------------------------------------------
# Injected noise
# ----------------------------------------------------------------------------
# Gaussian samples joined by straight lines have a one-sided density of
# 2 sigma^2 dt sinc^4(f dt), flat within 7 % up to the fourth harmonic here.

def injected(period, density=DENSITY, seed=SEED):
    step = period / SAMPLES_PER_PERIOD
    count = (PERIODS + 2) * SAMPLES_PER_PERIOD
    values = np.random.default_rng(seed).normal(0.0, math.sqrt(density / (2 * step)), count)
    times = SETTLE * period + step * np.arange(count)
    return times, values


def source_lines(name, node, times, values):
    lines = [f"{name} vss {node} pwl(0 0 {times[0] - 1e-12:.6e} 0"]
    lines += [f"+ {time:.6e} {value:.6e}" for time, value in zip(times, values)]
    return lines + [f"+ {times[-1] + 1e-12:.6e} 0)"]


def injection_lines(corner, band, vctrl, period, name):
    stop = (SETTLE + PERIODS + 2) * period
    lines = [f"alter @vband{bit}[pwl] = [ 0 {corner.vdd * ((band >> bit) & 1)} 1 {corner.vdd * ((band >> bit) & 1)} ]"
             for bit in range(4)]
    step = period / fits.STEPS_PER_CYCLE
    return lines + [f"alter @vctl[pwl] = [ 0 {vctrl} 1 {vctrl} ]",
                    f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                    f"wrdata {name} v(xring.a2p) v(xring.a2n)",
                    "destroy all"]


def edges_of(folder, name, period):
    time, (positive, negative) = fits.table(folder, name, 2)
    edges = fm.smooth_crossings(time, positive - negative, 0.0)
    return edges[edges > (SETTLE + 0.5) * period]


# ----------------------------------------------------------------------------
# Prediction from the ISF, as the fit takes it
# ----------------------------------------------------------------------------

def predicted_growth(isf, density, period):
    """Timing variance growth that the fit's estimator gives for a white density at a2p."""
    x = np.arange(fits.NOISE_POINTS) / fits.NOISE_POINTS
    gamma = np.array([fits.gamma_over_qmax(isf, value) for value in x])
    offset = 1e6
    level = noise.source_phase_noise(gamma, np.full(gamma.size, density), np.zeros((gamma.size, 1)), [offset])[0]
    return float(level * (offset * period) ** 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.ring_noise")
    parser.add_argument("--params", required=True, help="fitted parameters giving the ISF band and preset level")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the injected noise")
    options = parser.parse_args(argv)
    corner = fits.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ring_noise"))
    folder.mkdir(parents=True, exist_ok=True)
    ring = json.loads(Path(options.params).read_text())["ring"]
    band, vctrl = ring["isf_band"], ring["preset_vctrl"]
    guess = 1 / ring["f_preset"][band]

    # ISF and the noiseless run
    lines, outputs = fits.isf_lines(corner, band, vctrl, 1 / guess)
    control = lines + ["alter @ikick[pwl] = [ 0 0 1 0 ]"] + injection_lines(corner, band, vctrl, guess, "ring_quiet.txt")
    fits.simulate(folder, "ring_quiet", fits.deck(corner, "ring ISF and noiseless run", fits.ring_body(corner, vctrl),
                                                  control), outputs + ["ring_quiet.txt"])
    isf, period, _, _, _ = fits.read_isf(folder, corner, 1 / guess)

    # injected run
    times, values = injected(period, seed=options.seed)
    body = fits.ring_body(corner, vctrl) + source_lines("inoise", "xring.a2p", times, values)
    control = injection_lines(corner, band, vctrl, period, "ring_noisy.txt")
    fits.simulate(folder, "ring_noisy", fits.deck(corner, "ring with injected noise at a2p", body, control),
                  ["ring_noisy.txt"])

    quiet, _ = noise.timing_diffusion(edges_of(folder, "ring_quiet.txt", period))
    noisy, noisy_period = noise.timing_diffusion(edges_of(folder, "ring_noisy.txt", period))
    expected = predicted_growth(isf, DENSITY, period)
    print("figures below: schematic ring, a known noise current injected at a2p, against the fit's ISF estimator")
    print(f"ring_noise_f0_mhz = {1e-6 / period:.3f}")
    print(f"ring_noise_period_shift_pct = {100 * (noisy_period / period - 1):.3f}")
    print(f"ring_noise_growth_quiet_s2_per_s = {quiet:.4e}")
    print(f"ring_noise_growth_noisy_s2_per_s = {noisy:.4e}")
    print(f"ring_noise_growth_predicted_s2_per_s = {expected:.4e}")
    print(f"ring_noise_l1mhz_measured_dbc = {10 * math.log10((noisy - quiet) / (1e6 * period) ** 2):.2f}")
    print(f"ring_noise_l1mhz_predicted_dbc = {10 * math.log10(expected / (1e6 * period) ** 2):.2f}")
    print(f"ring_noise_ratio = {(noisy - quiet) / expected:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (fits.FitError, fm.MeasureError, ValueError, KeyError) as error:
        sys.exit(f"ring_noise: {error}")
