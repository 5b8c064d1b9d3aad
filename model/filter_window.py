# ============================================================================
# filter_window.py          Filter zero and pole range the loop tolerates
# ============================================================================

import argparse
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from model import step
from model.linear import Loop
from model.params import load
from model.timedomain import REF_PERIOD, Plant

ROOT = Path(__file__).resolve().parent.parent

BWCAL_TARGET     = 13                     # gs_regs' reset TARGET
BWCAL_CYCLES     = 4
BWCAL_TRIM       = 4
CASES            = [(8, 0), (12, 16384), (16, 0)]
GAIN_SPREAD      = (0.97, 1.0, 1.03)      # about one pump code either side
BANDWIDTH_LIMITS = (1.5e6, 2.5e6)
PEAKING_LIMIT_DB = 2.0
CORNERS          = ("tt", "ss_hot", "ff_cold")


# ----------------------------------------------------------------------------
# Filter from its zero and pole
# ----------------------------------------------------------------------------

def filter_values(total, zero, pole):
    """R1, C1 and C2 of a filter with C1 + C2 = total and the given zero and pole (Hz)."""
    if not (total > 0 and 0 < zero < pole):
        raise ValueError(f"no filter has zero {zero:g} Hz, pole {pole:g} Hz and {total:g} F")
    tau_zero, tau_pole = 1 / (2 * math.pi * zero), 1 / (2 * math.pi * pole)
    c2 = total * tau_pole / tau_zero
    c1 = total - c2
    return tau_zero / c1, c1, c2


def zero_and_pole(r1, c1, c2):
    return 1 / (2 * math.pi * r1 * c1), (c1 + c2) / (2 * math.pi * r1 * c1 * c2)


def with_filter(params, zero, pole):
    lpf = params["lpf"]
    r1, c1, c2 = filter_values(lpf["c1"] + lpf["c2"], zero, pole)
    return {**params, "lpf": {**lpf, "r1": r1, "c1": c1, "c2": c2}}


# ----------------------------------------------------------------------------
# Calibrated loop
# ----------------------------------------------------------------------------

def scaled_pump(params, scale):
    cp = {**params["cp"], "current": [value * scale for value in params["cp"]["current"]]}
    pulse = {**params["pump_pulse"], "charge": [value * scale for value in params["pump_pulse"]["charge"]]}
    return {**params, "cp": cp, "pump_pulse": pulse}


def lock_band(plant, target):
    """Band whose lock vctrl lies nearest the middle of the 0.4 to 1.3 V window."""
    found = []
    for band in range(16):
        try:
            found.append((band, step.lock_vctrl(plant, band, target)))
        except ValueError:
            continue
    if not found:
        raise ValueError(f"no band reaches {target / 1e6:.2f} MHz")
    return min(found, key=lambda item: abs(item[1] - 0.85))


def calibrated_loop(params, n, frac):
    """Linear loop at the pump current that meets the calibration target at this setting.

    The correction rises with the pump current up to the edge of stability,
    so the first crossing of the target from a low current is the one that
    gs_bwcal's search converges to.
    """
    plant = Plant(params)
    band, vctrl = lock_band(plant, (n + frac / 65536) / REF_PERIOD)

    def miss(scale):
        correction = step.step_correction(scaled_pump(params, scale), n, band, BWCAL_TRIM, BWCAL_CYCLES)
        return correction - BWCAL_TARGET

    low = 0.05
    while miss(1.25 * low) < 0:
        low *= 1.25
        if low > 20:
            raise ValueError(f"no pump current meets the calibration target at N = {n}")
    scale = brentq(miss, low, 1.25 * low, xtol=1e-4)
    kvco = plant.ring_frequency(band, vctrl)[1]
    return Loop(icp=plant.pump_current(24) * plant.pump_gain * scale, kvco=kvco, n=n + frac / 65536,
                r1=plant.r1, c1=plant.c1, c2=plant.c2)


def excess(bandwidth, peaking):
    """How far a loop lies outside the rows, in MHz or dB, negative inside."""
    low, high = BANDWIDTH_LIMITS
    return max(peaking - PEAKING_LIMIT_DB, 1e-6 * (low - bandwidth), 1e-6 * (bandwidth - high))


def worst_excess(params, zero, pole):
    """Worst excess over the bandwidth cases and the calibrated gain's spread."""
    varied = with_filter(params, zero, pole)
    worst = -math.inf
    for n, frac in CASES:
        loop = calibrated_loop(varied, n, frac)
        icp = loop.icp
        for spread in GAIN_SPREAD:
            loop.icp = icp * spread
            try:
                bandwidth = loop.bandwidth_hz()
            except ValueError:
                bandwidth = math.inf
            worst = max(worst, excess(bandwidth, loop.peaking_db()))
    return worst


# ----------------------------------------------------------------------------
# Edges of the range
# ----------------------------------------------------------------------------

def edges(function, grid):
    """Lowest and highest point of the grid's passing run around its centre, refined."""
    values = [function(point) for point in grid]
    centre = len(grid) // 2
    if values[centre] > 0:
        raise ValueError(f"the loop fails at {grid[centre]:g} Hz itself")
    low = centre
    while low > 0 and values[low - 1] <= 0:
        low -= 1
    high = centre
    while high < len(grid) - 1 and values[high + 1] <= 0:
        high += 1
    lower = None if low == 0 else brentq(function, grid[low - 1], grid[low], rtol=1e-3)
    upper = None if high == len(grid) - 1 else brentq(function, grid[high], grid[high + 1], rtol=1e-3)
    return lower, upper


def corner_window(params, span=16.0, points=13):
    """Pole range at the fitted zero, and zero range at the fitted pole (Hz, None where open)."""
    lpf = params["lpf"]
    zero, pole = zero_and_pole(lpf["r1"], lpf["c1"], lpf["c2"])
    poles = pole * np.geomspace(1 / span ** 0.5, span ** 0.5, points)
    zeros = zero * np.geomspace(1 / span ** 0.5, span ** 0.5, points)
    pole_range = edges(lambda value: worst_excess(params, zero, value), poles)
    zero_range = edges(lambda value: worst_excess(params, value, pole), zeros[zeros < 0.5 * pole])
    return {"zero": zero, "pole": pole, "pole_range": pole_range, "zero_range": zero_range}


def main():
    parser = argparse.ArgumentParser(description="Filter zero and pole range that the loop tolerates")
    parser.add_argument("corners", nargs="*", default=CORNERS)
    args = parser.parse_args()
    for corner in args.corners:
        params = load(ROOT / "tests" / "cases" / f"params_{corner}.json")
        window = corner_window(params)

        def text(value, scale):
            return "open" if value is None else f"{value / scale:.3f}"

        print(f"{corner}: zero {window['zero'] / 1e3:.1f} kHz, pole {window['pole'] / 1e6:.3f} MHz; "
              f"pole {text(window['pole_range'][0], 1e6)} to {text(window['pole_range'][1], 1e6)} MHz, "
              f"zero {text(window['zero_range'][0], 1e3)} to {text(window['zero_range'][1], 1e3)} kHz")
        print(json.dumps({corner: window}), flush=True)


if __name__ == "__main__":
    main()
