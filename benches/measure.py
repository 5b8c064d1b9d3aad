# ============================================================================
# measure.py          Waveform measurements of the gazestrobe benches
# ============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a trace needs equal time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the trace holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the time vector does not increase")
    return time, value


def read_columns(path, columns):
    """Columns of an ngspice wrdata file, which repeats the time before every vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which the trace crosses level, interpolated linearly."""
    time, value = _trace(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = value[index], value[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


def frequency(time, value, level, settle=0.0):
    """Mean frequency from the rising crossings after settle."""
    edges = crossings(time, value, level)
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise MeasureError("fewer than three rising edges, so there is no frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Oscillator bands
# ----------------------------------------------------------------------------

def band_figures(rows):
    """f_low, f_high and the overlap of each adjacent pair, from (band, vctrl, hz) rows.

    Overlap is the top of band b over the bottom of band b + 1, less one, in
    percent. A band with a point that did not oscillate (0 Hz) is an error.
    """
    rows = [tuple(row) for row in rows]
    if not rows or any(len(row) != 3 for row in rows):
        raise MeasureError("band rows need band, vctrl and frequency")
    bands = sorted({int(row[0]) for row in rows})
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise MeasureError(f"the bands are not 0 to N without a gap: {bands}")
    spans = {}
    for band in bands:
        hertz = [float(row[2]) for row in rows if int(row[0]) == band]
        if len(hertz) < 2:
            raise MeasureError(f"band {band} has fewer than two points")
        if min(hertz) <= 0 or not np.all(np.isfinite(hertz)):
            raise MeasureError(f"band {band} did not oscillate at every point")
        spans[band] = (min(hertz), max(hertz))
    overlaps = [100.0 * (spans[band][1] / spans[band + 1][0] - 1.0) for band in bands[:-1]]
    low = min(span[0] for span in spans.values())
    high = max(span[1] for span in spans.values())
    return low, high, overlaps


def read_band_rows(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            rows.append((int(words[0]), float(words[1]), float(words[2])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not 'band vctrl hz': {line!r}") from None
    return rows


# ----------------------------------------------------------------------------
# Output phases
# ----------------------------------------------------------------------------

def phase_spacing(time, waves, level, settle=0.0):
    """Worst error from an even spacing, in degrees, and whether the order holds.

    Each phase's rising edges are placed against phase 0's, so phase k must
    trail phase 0 by k x 360 / len(waves) degrees.
    """
    if len(waves) < 2:
        raise MeasureError("phase spacing needs two phases or more")
    edges = [crossings(time, wave, level) for wave in waves]
    edges = [found[found >= settle] for found in edges]
    reference = edges[0]
    if reference.size < 3:
        raise MeasureError("phase 0 has fewer than three edges")
    period = float(np.mean(np.diff(reference)))
    step = 360.0 / len(waves)
    worst, ordered = 0.0, True
    for index, found in enumerate(edges):
        if found.size < 2:
            raise MeasureError(f"phase {index} has fewer than two edges")
        lags = []
        for edge in reference[:-1]:
            later = found[found >= edge]
            if later.size:
                lags.append((later[0] - edge) / period * 360.0 % 360.0)
        angle = float(np.mean(lags))
        # an edge a hair before phase 0 reads near 360 for phase 0 itself
        if index == 0 and angle > 180.0:
            angle -= 360.0
        error = angle - index * step
        worst = max(worst, abs(error))
        ordered = ordered and abs(error) < step / 2
    return worst, ordered, period


# ----------------------------------------------------------------------------
# Loop lock
# ----------------------------------------------------------------------------

def phase_errors(refd_edges, fb_edges, period):
    """fb minus refd for each refd edge with an fb edge within half a period."""
    refd_edges, fb_edges = np.asarray(refd_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size == 0:
        raise MeasureError("fb has no edge")
    pairs = []
    for edge in refd_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            pairs.append((edge, nearest - edge))
    return np.array(pairs).reshape(-1, 2)


def cycle_errors(refd_edges, fb_edges, period):
    """fb minus refd at every refd edge, NaN where no fb edge lies within half a period."""
    refd_edges, fb_edges = np.asarray(refd_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size == 0:
        raise MeasureError("fb has no edge")
    if refd_edges.size == 0:
        return refd_edges
    errors = fb_edges[np.abs(fb_edges[None, :] - refd_edges[:, None]).argmin(axis=1)] - refd_edges
    return np.where(np.abs(errors) < period / 2, errors, np.nan)


def window_counts(ref_edges, refd_edges, fb_edges, period, cycles):
    """Reference and fb edges in each window of cycles refd edges, from half a period before its first to half after its last."""
    refd_edges = np.asarray(refd_edges, float)
    if refd_edges.size < cycles:
        return np.zeros(0, int), np.zeros(0, int)
    low = refd_edges[:refd_edges.size - cycles + 1] - period / 2
    high = refd_edges[cycles - 1:] + period / 2
    ref_edges, fb_edges = np.sort(ref_edges), np.sort(fb_edges)
    count = lambda edges: np.searchsorted(edges, high) - np.searchsorted(edges, low)
    return count(ref_edges), count(fb_edges)


# Settled: the errors of SETTLE_WINDOW successive cycles, each averaged over
# the fractional period (four cycles at F = 1/4), hold within SETTLE_PP peak
# to peak, their mean within SETTLE_OFFSET of the model's static error, and
# the least-squares line through the averages moves less than SETTLE_TREND
# over the window. The average takes out the DTC's steady pattern, which is
# a spur and is judged against the model's apart (pattern_difference). The
# model's slowest mode decays with a time constant of 17 to 20 cycles, so a
# tail that passes the trend figure is under about 15 ps at the window's
# start and 6 ps at its end. A window that holds must be followed by a
# second that holds too.
SETTLE_WINDOW = 20
SETTLE_PP     = 20e-12
SETTLE_OFFSET = 20e-12
SETTLE_TREND  = 10e-12


def window_figures(errors, static, period=1):
    """Peak to peak, mean, offset of the mean from static and trend of one window of errors.

    The peak to peak and the trend are those of the errors averaged over
    period successive cycles; raw_pp is the errors' own.
    """
    errors = np.asarray(errors, float)
    if period < 1 or errors.size < period + 2:
        raise MeasureError(f"a settling window needs {period + 2} errors or more at a period of {period}")
    if not np.all(np.isfinite(errors)):
        return dict(phase_pp=float("inf"), phase_mean=float("nan"), offset=float("inf"), trend=float("inf"),
                    raw_pp=float("inf"))
    averaged = np.convolve(errors, np.ones(period) / period, "valid")
    slope = np.polyfit(np.arange(averaged.size), averaged, 1)[0]
    mean = float(np.mean(errors))
    return dict(phase_pp=float(np.ptp(averaged)), phase_mean=mean, offset=mean - static,
                trend=float(slope * errors.size), raw_pp=float(np.ptp(errors)))


def holds(figures):
    return (figures["phase_pp"] <= SETTLE_PP and abs(figures["offset"]) <= SETTLE_OFFSET
            and abs(figures["trend"]) <= SETTLE_TREND)


def _windows(errors, static, counts, cycles, period):
    if not np.isfinite(static):
        raise MeasureError("the static error is not a number")
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < cycles:
        raise MeasureError(f"settling needs {cycles} errors or more, not {errors.size}")
    windows = errors.size - cycles + 1
    if counts is not None and (len(counts[0]) != windows or len(counts[1]) != windows):
        raise MeasureError("one reference and one fb count are needed for every window")
    result = []
    for first in range(windows):
        figures = window_figures(errors[first:first + cycles], static, period)
        held = True
        if counts is not None:
            figures |= dict(count_ref=int(counts[0][first]), count_fb=int(counts[1][first]))
            held = counts[0][first] == counts[1][first]
        result.append((figures, held and holds(figures)))
    return result


def settled_window(errors, static, counts=None, cycles=SETTLE_WINDOW, period=1):
    """The first window of cycles errors that holds settled, and its figures.

    errors are fb minus refd at successive refd edges, static the model's
    static error for the same start, period the cycles each error is
    averaged over. counts, a pair of arrays of reference and fb edges in
    each window, must be equal as well; the model's errors come without.
    Without a settled window the cycle is None and the figures are the
    last window's.
    """
    windows = _windows(errors, static, counts, cycles, period)
    for first, (figures, held) in enumerate(windows):
        if held:
            return first, figures
    return None, windows[-1][0]


def held_window(errors, static, counts=None, cycles=SETTLE_WINDOW, period=1):
    """The first settled window that the next window of cycles holds as well, and both windows' figures.

    Without one the cycle is None, the figures are the last window's, and
    the second figures are those of the last window that followed a
    settled one, or None where the errors never reached one.
    """
    windows = _windows(errors, static, counts, cycles, period)
    second = None
    for first, (figures, held) in enumerate(windows):
        if held and first + cycles < len(windows):
            second = windows[first + cycles][0]
            if windows[first + cycles][1]:
                return first, figures, second
    return None, windows[-1][0], second


# Pattern: the mean error at each residue of the accumulator over the same
# cycles of two runs, the transistor run's less the model's. A constant
# offset between the two leaves no pattern.

def phase_means(errors, residues):
    """The mean error at each residue, in order of residue, and the residues."""
    errors, residues = np.asarray(errors, float), np.asarray(residues)
    if errors.ndim != 1 or errors.shape != residues.shape:
        raise MeasureError("one residue is needed for every error")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a pattern cycle has a refd edge without an fb edge")
    keys, counts = np.unique(residues, return_counts=True)
    if keys.size < 2 or counts.min() < 2 or counts.min() != counts.max():
        raise MeasureError(f"the pattern needs whole fractional periods of two cycles or more, "
                           f"not {errors.size} cycles over {keys.size} residues")
    return np.array([np.mean(errors[residues == key]) for key in keys]), keys


def pattern_difference(run, model, residues):
    """Peak to peak over the residues of the run's per-residue mean less the model's, and both means."""
    run, model = np.asarray(run, float), np.asarray(model, float)
    if run.shape != model.shape:
        raise MeasureError(f"the pattern compares {run.size} cycles of the run with {model.size} of the model")
    run_means, keys = phase_means(run, residues)
    model_means, _ = phase_means(model, residues)
    return float(np.ptp(run_means - model_means)), run_means, model_means, keys


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, waves, finals, start, band=0.01):
    """Time from start until every wave stays within band of its final value.

    Each wave's settling point is where it last leaves the band, interpolated
    linearly to the band edge. The worst wave sets the result. A wave still
    outside at the end of the record, or never outside after start, cannot
    be timed.
    """
    if len(waves) != len(finals) or len(waves) == 0:
        raise MeasureError("one final value is needed for each wave")
    worst = None
    for wave, final in zip(waves, finals):
        time, wave = _trace(time, wave)
        final = float(final)
        if not np.isfinite(final) or final == 0:
            raise MeasureError("a final value must be a nonzero number")
        error = np.abs(wave - final) - band * abs(final)
        outside = np.nonzero((error > 0) & (time >= start))[0]
        if outside.size == 0:
            raise MeasureError("a wave never leaves its band after start, so no settling was seen")
        last = outside[-1]
        if last == time.size - 1:
            raise MeasureError("a wave is still outside its band at the end of the record")
        settled = time[last] + error[last] / (error[last] - error[last + 1]) * (time[last + 1] - time[last])
        worst = settled if worst is None else max(worst, settled)
    return worst - start
