# ============================================================================
# fitmeasure.py          Measurements behind the model's block fits
# ============================================================================

import numpy as np

from benches.measure import MeasureError, crossings


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} is empty or holds a value that is not a number")
    return values


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edge_after(time, value, level, start, rising=True):
    """First crossing of level after start."""
    edges = crossings(time, value, level, rising)
    edges = edges[edges > start]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {start:.4g} s")
    return float(edges[0])


def edge_delay(time, trigger, target, level, start=0.0):
    """Rising edge of target after the first rising edge of trigger after start."""
    begin = edge_after(time, trigger, level, start)
    return edge_after(time, target, level, begin) - begin


def smooth_crossings(time, value, level):
    """Rising crossings of level, each from a cubic through the four nearest samples.

    On a coarse time grid this is far closer than straight-line
    interpolation, whose error changes from edge to edge with the grid.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    coarse = crossings(time, value, 0.0)
    found = []
    for edge in coarse:
        k = int(np.searchsorted(time, edge)) - 1
        if k < 1 or k + 2 >= time.size:
            found.append(edge)
            continue
        span = time[k - 1:k + 3] - time[k]
        roots = np.roots(np.polyfit(span, value[k - 1:k + 3], 3))
        roots = roots[np.abs(roots.imag) < 1e-30].real
        roots = roots[(roots >= 0) & (roots <= time[k + 1] - time[k])]
        found.append(time[k] + roots[0] if roots.size else edge)
    return np.asarray(found)


def window_period(edges, start, stop, settle):
    """Last full period whose first edge lies settle or more after start and whose second lies before stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start + settle) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two settled edges between {start:.4g} and {stop:.4g} s")
    return float(inside[-2]), float(inside[-1])


def window_periods(edges, start, stop, settle):
    """First and last edge and the number of whole periods between them, for the
    edges that lie settle or more after start and before stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start + settle) & (edges <= stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two settled edges between {start:.4g} and {stop:.4g} s")
    return float(inside[0]), float(inside[-1]), inside.size - 1


def settled_period(edges, tolerance=5e-3):
    """The last period of a run, checked against the one before it."""
    edges = _finite(edges, "the edge list")
    if edges.size < 3:
        raise MeasureError("fewer than three edges, so the period can't be checked")
    last, before = edges[-1] - edges[-2], edges[-2] - edges[-3]
    if abs(last - before) > tolerance * last:
        raise MeasureError(f"the period has not settled: {before:.4e} s then {last:.4e} s")
    return float(last)


# ----------------------------------------------------------------------------
# Supply current and figure of merit
# ----------------------------------------------------------------------------

def mean_current(time, current, edges, start, stop, settle):
    """Mean of current over the whole periods between the first edge settle or more after start and the last before stop.

    A supply source's branch current flows into its positive node, so a
    block that draws from the supply reads negative; the sign is kept.
    """
    time, current = _finite(time, "time"), _finite(current, "current")
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("a mean current needs equal time and current vectors")
    first, last, count = window_periods(edges, start, stop, settle)
    inside = (time >= first) & (time <= last)
    if inside.sum() < 2 * count:
        raise MeasureError(f"fewer than two points a period between {first:.4g} and {last:.4g} s")
    grid = np.concatenate([[first], time[inside], [last]])
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (last - first)), count


def figure_of_merit(level_dbc_hz, offset, frequency, power):
    """Oscillator figure of merit in dBc/Hz, L(offset) - 20 log10(f0 / offset) + 10 log10(P / 1 mW)."""
    values = [level_dbc_hz, offset, frequency, power]
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values):
        raise MeasureError(f"a figure of merit needs four finite numbers, not {values}")
    if offset <= 0 or frequency <= offset or power <= 0:
        raise MeasureError(f"a figure of merit needs 0 < offset < f0 and a power above 0, not "
                           f"{offset:.4g} Hz, {frequency:.4g} Hz and {power:.4g} W")
    return float(level_dbc_hz - 20 * np.log10(frequency / offset) + 10 * np.log10(power / 1e-3))


# ----------------------------------------------------------------------------
# Lines and zeros
# ----------------------------------------------------------------------------

def line_fit(x, y):
    """Slope, intercept and worst residual of a least-squares line."""
    x, y = _finite(x, "x"), _finite(y, "y")
    if x.shape != y.shape or x.size < 2 or np.ptp(x) == 0:
        raise MeasureError("a line needs two distinct x values and as many y values")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept), float(np.max(np.abs(y - (slope * x + intercept))))


def zero_crossing(x, y):
    """x at which y changes sign, interpolated, from a monotonic sweep with one change."""
    x, y = _finite(x, "x"), _finite(y, "y")
    if x.shape != y.shape or x.size < 2:
        raise MeasureError("a zero needs equal x and y vectors of two points or more")
    order = np.argsort(x)
    x, y = x[order], y[order]
    change = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if change.size != 1:
        raise MeasureError(f"y changes sign {change.size} times, not once")
    k = change[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def settle_time(time, value, final, fraction, start=0.0):
    """Time after start from which value stays within fraction of final."""
    time, value = _finite(time, "time"), _finite(value, "value")
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a settle time needs equal time and value vectors")
    if final == 0:
        raise MeasureError("a settle time needs a final value other than zero")
    outside = np.nonzero(np.abs(value - final) > fraction * abs(final))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise MeasureError("the value has not settled by the end of the run")
    return float(time[outside[-1] + 1] - start)


# ----------------------------------------------------------------------------
# DTC linearity
# ----------------------------------------------------------------------------

def inl_dnl(codes, delays):
    """INL and DNL in LSB against the line through the end codes.

    DNL is given for each pair of adjacent codes in the table, as the step
    over its code distance less one LSB, so a table every 8 codes gives the
    mean DNL of each span and a pair such as 127 and 128 the carry itself.
    """
    codes, delays = _finite(codes, "codes"), _finite(delays, "delays")
    if codes.shape != delays.shape or codes.size < 3:
        raise MeasureError("INL needs three codes or more with a delay each")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("the codes do not increase")
    lsb = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    if lsb <= 0:
        raise MeasureError("the delay does not grow from the first code to the last")
    inl = (delays - delays[0] - (codes - codes[0]) * lsb) / lsb
    dnl = np.diff(delays) / np.diff(codes) / lsb - 1.0
    return float(lsb), inl, dnl


# ----------------------------------------------------------------------------
# Noise spectra
# ----------------------------------------------------------------------------

def white_and_corner(frequency, density, band):
    """White level of a one-sided PSD, the median inside band, and its 1/f corner from the lowest point."""
    frequency, density = _finite(frequency, "frequency"), _finite(density, "density")
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("a spectrum needs increasing frequencies and one non-negative density each")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise MeasureError(f"the spectrum has no point between {band[0]:.3g} and {band[1]:.3g} Hz")
    white = float(np.median(density[inside]))
    if white <= 0:
        raise MeasureError("the white level is zero")
    low = float(density[0])
    corner = float(frequency[0] * (low / white - 1)) if low > white else 0.0
    return {"white": white, "flicker_corner_hz": corner}


def corner_frequency(frequency, gain):
    """First frequency at which the gain falls to 1/sqrt(2) of its value at the lowest frequency."""
    frequency, gain = _finite(frequency, "frequency"), _finite(gain, "gain")
    if frequency.shape != gain.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a gain curve needs increasing frequencies and one gain each")
    level = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if gain[0] <= 0 or below.size == 0:
        raise MeasureError("the gain does not fall by 3 dB inside the sweep")
    k = below[0]
    x = np.log(frequency[k - 1:k + 1])
    y = np.log(gain[k - 1:k + 1])
    return float(np.exp(x[0] + (np.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def integrated_rms(frequency, density, stop):
    """rms of a one-sided PSD from its lowest frequency to stop, trapezoids in frequency."""
    frequency, density = _finite(frequency, "frequency"), _finite(density, "density")
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("a spectrum needs increasing frequencies and one non-negative density each")
    if not frequency[0] < stop <= frequency[-1]:
        raise MeasureError(f"the stop frequency {stop:.3g} Hz lies outside the spectrum")
    inside = frequency < stop
    grid = np.append(frequency[inside], stop)
    values = np.append(density[inside], np.interp(stop, frequency, density))
    return float(np.sqrt(np.trapezoid(values, grid)))


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def kick_shifts(edges, kick_times, period, before=2, after=3):
    """Phase shift in seconds that each kick leaves on the edge train.

    The train before a kick is extended by the mean of its last periods, and
    the shift is how far the second to the after-th edge past the kick lie
    from that line on average, positive when they come later.
    """
    edges = _finite(edges, "the edge list")
    shifts = []
    for kick in np.asarray(kick_times, dtype=float):
        earlier = edges[edges < kick]
        later = edges[edges > kick]
        if earlier.size < before + 1 or later.size < after + 1:
            raise MeasureError(f"too few edges around the kick at {kick:.4e} s")
        local = float(np.mean(np.diff(earlier[-before - 1:])))
        if abs(local - period) > 0.05 * period:
            raise MeasureError(f"the period before the kick at {kick:.4e} s is {local:.4e} s, not {period:.4e} s")
        anchor = earlier[-1]
        offsets = [later[j] - anchor - np.round((later[j] - anchor) / local) * local for j in range(1, after + 1)]
        shifts.append(float(np.mean(offsets)))
    return np.asarray(shifts)


def isf_from_shifts(phases, shifts, charge, q_max, period, harmonics=4):
    """Fourier terms and rms of the impulse sensitivity function.

    A kick of charge q at phase x advances the phase by Gamma(x) q / q_max,
    which moves the edges by -Gamma(x) q / q_max x T / 2 pi.
    """
    phases, shifts = _finite(phases, "phases"), _finite(shifts, "shifts")
    if phases.shape != shifts.shape or phases.size < 2 * harmonics + 1:
        raise MeasureError("too few kicks for the harmonics asked")
    if charge == 0 or q_max <= 0 or period <= 0:
        raise MeasureError("kick charge, q_max and period must be given")
    gamma = -shifts * 2 * np.pi / period * q_max / charge
    angle = 2 * np.pi * phases
    columns = [np.ones_like(angle)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * angle), np.sin(n * angle)]
    matrix = np.stack(columns, axis=1)
    solution = np.linalg.lstsq(matrix, gamma, rcond=None)[0]
    residual = gamma - matrix @ solution
    return {
        "c0": float(solution[0]),
        "cos": [float(value) for value in solution[1::2]],
        "sin": [float(value) for value in solution[2::2]],
        "rms": float(np.sqrt(np.mean(gamma ** 2))),
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


# ----------------------------------------------------------------------------
# Ring cell devices
# ----------------------------------------------------------------------------

def cell_devices(netlist, cell, outputs):
    """Transistors of a subcircuit as {instance: (model, drain)}, and those that drive no output.

    A device whose drain is not one of the named outputs carries the cell's
    bias current, which reaches both outputs.
    """
    devices, inside = {}, False
    for line in netlist.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and keyword.startswith(".ends"):
            break
        if inside and keyword.startswith("x") and len(words) >= 6 and "__" in words[5] and "fet" in words[5]:
            devices[words[0].lower()] = (words[5].lower(), words[1])
    if not devices:
        raise MeasureError(f"no transistors found in subcircuit {cell}")
    shared = sorted(name for name, (_, drain) in devices.items() if drain not in outputs)
    return devices, shared
