# ============================================================================
# logic_measure.py          Lock time, LMS settling and gain error readings
# ============================================================================

import numpy as np

MIN_RUN_US = 250.0
TAIL_US    = 50.0


class MeasureError(Exception):
    pass


def _series(times, values, name):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise MeasureError(f"{name}: times and values must be equal 1-D series")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: non-finite sample")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name}: times do not increase")
    return times, values


def rises(flags):
    flags = np.asarray(flags)
    return int(np.count_nonzero((flags[1:] > 0) & (flags[:-1] == 0)))


def lock_time(times_us, locked, start_us):
    """Time from start_us to the first sample with the lock flag high."""
    times, flags = _series(times_us, locked, "lock_time")
    if not np.all((flags == 0) | (flags == 1)):
        raise MeasureError("lock_time: the lock flag holds values other than 0 and 1")
    after = np.flatnonzero((flags == 1) & (times >= start_us))
    if len(after) == 0:
        raise MeasureError("lock_time: the lock flag never rose")
    return float(times[after[0]] - start_us)


def settle_time(times_us, gain, start_us, tolerance=0.02, final=None):
    """Time from start_us until the gain stays within tolerance of its final
    value, by default the mean over the last 50 us of a run at least 250 us
    long; final gives it instead, as the gain that tracking holds later."""
    times, values = _series(times_us, gain, "settle_time")
    if times[-1] - start_us < MIN_RUN_US:
        raise MeasureError(f"settle_time: {times[-1] - start_us:.1f} us after the start, "
                           f"{MIN_RUN_US:.0f} us needed")
    if final is None:
        final = float(np.mean(values[times >= times[-1] - TAIL_US]))
    elif isinstance(final, bool) or not isinstance(final, (int, float)) or not np.isfinite(final):
        raise MeasureError(f"settle_time: final gain {final!r} is not a finite number")
    if final <= 0:
        raise MeasureError("settle_time: final gain is not positive")
    window = times >= start_us
    outside = np.flatnonzero(window & (np.abs(values / final - 1) > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times):
        raise MeasureError("settle_time: the gain never stays inside the band")
    return float(times[last + 1] - start_us)


def gain_error(residue, phase_error, period):
    """Relative DTC gain error from the slope of the phase error against the
    residue: a gain g against the ideal g0 leaves (1 - g/g0) x Tvco per unit
    of residue, whatever the polarity of the error."""
    residue = np.asarray(residue, dtype=float)
    error = np.asarray(phase_error, dtype=float)
    if residue.shape != error.shape or len(residue) < 16:
        raise MeasureError("gain_error: residue and error must be equal series of 16 or more")
    if np.ptp(residue) < 0.25:
        raise MeasureError("gain_error: the residue spans too little to fit a slope")
    if not period > 0:
        raise MeasureError("gain_error: period must be positive")
    slope = np.polyfit(residue, error, 1)[0]
    return float(abs(slope) / period)


def residue_jumps(residue, width=16):
    """Flags, one per step between samples, where the accumulator residue
    moves by more than half its range: the wraps of a residue that creeps
    near an integer, in either direction."""
    residue = np.asarray(residue)
    if residue.ndim != 1 or len(residue) < 2:
        raise MeasureError("residue_jumps: the residue must be a 1-D series of two or more")
    if not np.issubdtype(residue.dtype, np.integer):
        raise MeasureError("residue_jumps: the residue must hold integer words")
    if residue.min() < 0 or residue.max() >= 1 << width:
        raise MeasureError(f"residue_jumps: a word outside 0 to {(1 << width) - 1}")
    return np.abs(np.diff(residue.astype(np.int64))) > (1 << (width - 1))
