# ============================================================================
# ring_step_post.py          Ring frequency holding after start and band step
# ============================================================================

import os
import sys

import numpy as np

from benches import fitmeasure as fm
from benches.measure import MeasureError, crossings, read_columns

START_WINDOWS_NS = [10, 20, 40, 80, 120]
START_PERIODS    = 16
STEP_WINDOWS_NS  = [160, 300, 500, 700, 900, 1100, 1300, 1400]
STEP_WINDOW_NS   = 100
STEP_END_NS      = 1500
STEPS_PER_CYCLE  = 50


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def periods_from(edges, start, periods):
    """Mean frequency over the given whole periods from the first edge at or after start."""
    after = np.asarray(edges, dtype=float)
    after = after[after >= start]
    if after.size <= periods:
        raise MeasureError(f"fewer than {periods} periods after {start:.4g} s")
    return periods / (after[periods] - after[0])


def window_frequency(edges, start, stop):
    """Mean frequency over the whole periods between start and stop."""
    first, last, count = fm.window_periods(edges, start, stop, 0.0)
    return count / (last - first)


def spread_pct(values):
    """Largest less smallest of a set of frequencies, in % of the smallest."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"a spread needs two or more positive frequencies, not {values.tolist()}")
    return 100 * (values.max() - values.min()) / values.min()


def steps_per_period(time, start, stop, frequency):
    inside = np.count_nonzero((time >= start) & (time <= stop))
    return inside / ((stop - start) * frequency)


def start_figures(time, positive, negative):
    """Frequencies over START_PERIODS from each start window, timed from the supply ramp."""
    edges = fm.smooth_crossings(time, positive - negative, 0.0)
    return [periods_from(edges, moment * 1e-9, START_PERIODS) for moment in START_WINDOWS_NS]


def step_figures(time, positive, negative, band3, level):
    """Frequencies in each window after the band step, found where band3 rises."""
    rises = crossings(time, band3, level)
    if rises.size != 1:
        raise MeasureError(f"the step run's band3 rises {rises.size} times, not once")
    step = rises[0]
    if time[-1] < step + STEP_END_NS * 1e-9:
        raise MeasureError(f"the step run ends {(time[-1] - step) * 1e9:.0f} ns after the step, short of {STEP_END_NS} ns")
    edges = fm.smooth_crossings(time, positive - negative, 0.0)
    hertz = []
    for moment in STEP_WINDOWS_NS:
        start = step + moment * 1e-9
        hertz.append(window_frequency(edges, start, start + STEP_WINDOW_NS * 1e-9))
    steps = steps_per_period(time, step + STEP_WINDOWS_NS[0] * 1e-9, step + STEP_END_NS * 1e-9, max(hertz))
    if steps < STEPS_PER_CYCLE:
        raise MeasureError(f"the step run took {steps:.1f} steps a cycle, under {STEPS_PER_CYCLE}")
    return hertz


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main(folder):
    time, (positive, negative) = read_columns(os.path.join(folder, "ring_step_start.txt"), 2)
    started = start_figures(time, positive, negative)
    time, (positive, negative, band3) = read_columns(os.path.join(folder, "ring_step_band.txt"), 3)
    level = float(os.environ.get("SIGNOFF_VDD", "nan")) / 2
    if not np.isfinite(level):
        raise MeasureError("SIGNOFF_VDD is not set, so the band step can't be found")
    stepped = step_figures(time, positive, negative, band3, level)

    for moment, hertz in zip(START_WINDOWS_NS, started):
        print(f"start_mhz_{moment}ns = {hertz / 1e6:.3f}")
    print(f"start_drift_pct = {spread_pct(started):.4f}")
    for moment, hertz in zip(STEP_WINDOWS_NS, stepped):
        print(f"step_mhz_{moment}ns = {hertz / 1e6:.3f}")
    print(f"step_drift_pct = {spread_pct(stepped):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"ring_step_post: {error}")
