# ============================================================================
# noise.py          Phase noise by source and integrated jitter
# ============================================================================

import math

import numpy as np

BOLTZMANN      = 1.380649e-23
REF_FREQUENCY  = 50e6
BAND           = (10e3, 25e6)        # integration band of the jitter row
NOMINAL_CPCODE = 24                  # pump code of the fitted current noise


# ----------------------------------------------------------------------------
# Ring from its impulse sensitivity function
# ----------------------------------------------------------------------------

def isf_figures(samples):
    """Gamma_rms and the DC term Gamma_dc of an ISF sampled over one period."""
    gamma = np.asarray(samples, float)
    if gamma.ndim != 1 or gamma.size < 8 or not np.all(np.isfinite(gamma)):
        raise ValueError("the ISF needs at least 8 finite samples over one period")
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def isf_phase_noise(samples, charge_max, white_a2_hz, offsets, flicker_corner_hz=0.0, sources=1):
    """L(f) (dBc/Hz) of a free-running oscillator from its ISF and node noise.

    White current noise i^2/df on a node of swing charge q_max gives
    L = Gamma_rms^2 i^2/df / (2 q_max^2 w^2); its flicker part is
    upconverted by Gamma_dc, which adds the 1/f^3 region.
    """
    rms, mean = isf_figures(samples)
    offsets = np.asarray(offsets, float)
    omega = 2 * math.pi * offsets
    white = sources * rms ** 2 * white_a2_hz / (2 * charge_max ** 2 * omega ** 2)
    flicker = sources * mean ** 2 * white_a2_hz * flicker_corner_hz / (2 * charge_max ** 2 * omega ** 2 * offsets)
    return 10 * np.log10(white + flicker)


def source_phase_noise(gamma, white, flicker, offsets, shared=False):
    """L(f) as a power ratio per Hz from one device's noise current into a ring node.

    gamma holds Gamma / q_max (1/C) at M equally spaced phases of the
    period, white the device's white current PSD (A^2/Hz, one-sided) at the
    same phases, and flicker its flicker part at each phase and offset. The
    white part is cyclostationary and gives mean(Gamma^2 i^2) / (2 w^2).
    The flicker part is slow against the period, so its phase steps add
    with their signs over a cycle, mean(Gamma i)^2 / (2 w^2). A shared
    source feeds both outputs of a differential cell, whose other output
    sees the same ISF and bias half a period later, so the two paths add
    coherently.
    """
    gamma = np.asarray(gamma, float)
    white = np.asarray(white, float)
    offsets = np.asarray(offsets, float)
    flicker = np.asarray(flicker, float).reshape(gamma.size, offsets.size)
    if gamma.ndim != 1 or gamma.size < 4 or gamma.size % 2 or white.shape != gamma.shape:
        raise ValueError("the ISF and white noise need one value at each of an even number of phases")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise ValueError("the ISF or a noise density holds a value that is not a number")
    if np.any(white < 0) or np.any(flicker < 0) or np.any(offsets <= 0):
        raise ValueError("noise densities can't be negative, nor offsets zero")

    # white, cycle by cycle
    weight = gamma * np.sqrt(white)
    if shared:
        weight = weight + np.roll(weight, -gamma.size // 2)
    white_part = np.mean(weight ** 2)

    # flicker, summed over the cycle with its sign
    slow = gamma[:, None] * np.sqrt(flicker)
    if shared:
        slow = slow + np.roll(slow, -gamma.size // 2, axis=0)
    flicker_part = np.mean(slow, axis=0) ** 2
    return (white_part + flicker_part) / (2 * (2 * math.pi * offsets) ** 2)


def ring_phase_noise(gamma, spectra, frequency, offsets, shared, cells):
    """L(f) (dBc/Hz) of a differential ring by group of devices, from .noise of one cell.

    spectra maps each device of the cell to its current PSD into the
    cell's positive output at M bias points of the period (M x len(frequency)),
    and shared names the devices that feed both outputs. Each other device
    is counted once for each output, since the negative output sees its
    mirror half a period later. The white level is the PSD at the highest
    frequency, and the flicker part the excess over it at each offset.
    Returns {device: dBc/Hz at each offset} for the whole ring of cells.
    """
    frequency = np.asarray(frequency, float)
    offsets = np.asarray(offsets, float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise spectra need increasing frequencies")
    if offsets[0] < frequency[0] or offsets[-1] > frequency[-1]:
        raise ValueError("the offsets lie outside the simulated noise spectra")
    if not set(shared) <= set(spectra):
        raise ValueError(f"shared devices {sorted(set(shared) - set(spectra))} have no spectrum")
    result = {}
    for device, spectrum in spectra.items():
        spectrum = np.asarray(spectrum, float)
        if spectrum.shape != (len(gamma), frequency.size) or np.any(spectrum < 0):
            raise ValueError(f"the spectrum of {device} is not one non-negative row per bias point")
        white = spectrum[:, -1]
        level = np.array([np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(row + 1e-300)))
                          for row in spectrum])
        flicker = np.clip(level - white[:, None], 0, None)
        paths = 1 if device in shared else 2
        total = cells * paths * source_phase_noise(gamma, white, flicker, offsets, device in shared)
        result[device] = 10 * np.log10(total + 1e-300)
    return result


def sum_db(levels):
    """Power sum of dBc/Hz curves."""
    return 10 * np.log10(sum(10 ** (np.asarray(level, float) / 10) for level in levels))


def timing_diffusion(edges, max_lag=10):
    """Growth of the edges' timing variance in s^2 per s, and the mean period.

    The edges' deviations from a parabola are differenced over 1 to
    max_lag periods, and the growth is the mean of each variance over its
    lag time. The parabola takes out a slow settling of the period, which a
    noiseless ring run at ss_hot showed as 0.2 % over 400 periods and which
    a straight line would leave in as a variance growing with the lag
    squared. White timing noise of the crossings adds 2 sigma^2 / lag time
    and is not removed, so a noiseless run of the same ring gives the floor.
    A phase random walk of growth g has L(f) = g (f0 / f)^2.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 20 * max_lag or not np.all(np.isfinite(edges)):
        raise ValueError(f"timing diffusion needs {20 * max_lag} finite edges or more")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("the edges do not increase")
    count = np.arange(edges.size)
    deviation = edges - np.polyval(np.polyfit(count, edges, 2), count)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    lags = np.arange(1, max_lag + 1)
    variances = np.array([np.var(deviation[lag:] - deviation[:-lag]) for lag in lags])
    growth = np.mean(variances / (lags * period))
    return float(growth), float(period)


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def integrate_jitter(offsets, dbc_hz, f_out, band=BAND):
    """rms jitter (s) of an SSB phase noise L(f) over the band.

    The phase variance is 2 x the integral of L, taken over log-log
    segments so a slope integrates exactly.
    """
    offsets = np.asarray(offsets, float)
    level = 10 ** (np.asarray(dbc_hz, float) / 10)
    if offsets.shape != level.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError("phase noise needs increasing offsets, one level each")
    if offsets[0] > band[0] * 1.0001 or offsets[-1] < band[1] * 0.9999:
        raise ValueError("the phase noise does not span the integration band")
    inside = (offsets > band[0]) & (offsets < band[1])
    grid = np.concatenate(([band[0]], offsets[inside], [band[1]]))
    values = 10 ** np.interp(np.log10(grid), np.log10(offsets), np.log10(level))
    total = 0.0
    for (f1, l1), (f2, l2) in zip(zip(grid, values), zip(grid[1:], values[1:])):
        slope = math.log(l2 / l1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += l1 * f1 * math.log(f2 / f1)
        else:
            total += l1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * f_out)


# ----------------------------------------------------------------------------
# Sources through the loop
# ----------------------------------------------------------------------------

def ring_free_running(ring_noise, f_out, offsets):
    """Free-running ring L(f) at f_out, from the fitted key nearest to it, scaled as f0^2."""
    keys = sorted(ring_noise, key=lambda key: abs(float(key) * 1e6 - f_out))
    table = ring_noise[keys[0]]
    shift = 20 * math.log10(f_out / (float(keys[0]) * 1e6))
    log_level = np.interp(np.log10(offsets), np.log10(table["offset_hz"]), table["dbc_hz"])
    return log_level + shift


def ring_groups(noise):
    """The ring's free-running L(f) tables, one per group of its devices or one in all.

    The groups sum to the ring's total, so the ring term is split and never
    counted twice.
    """
    parts = noise.get("ring_parts")
    if not parts:
        return {"ring": noise["ring"]}
    for group, table in parts.items():
        if set(table) != set(noise["ring"]):
            raise ValueError(f"the ring's {group} noise has keys {sorted(table)}, not {sorted(noise['ring'])}")
    return {f"ring_{group}": table for group, table in parts.items()}


def conducting_fraction(reset_delay, static_offset, residual_error=0.0, period=1 / REF_FREQUENCY):
    """Share of a reference period for which the pump's noise reaches vctrl.

    Both halves conduct for the PFD's reset delay each cycle, and the leading
    half for the static phase offset and the fractional residue beyond it.
    residual_error is the mean magnitude of the detector's time error.
    """
    on_time = float(reset_delay) + abs(float(static_offset)) + abs(float(residual_error))
    if not reset_delay > 0 or not math.isfinite(on_time) or not period > 0:
        raise ValueError(f"no conducting time from reset {reset_delay!r} and offset {static_offset!r}")
    if on_time >= period:
        raise ValueError(f"the pump conducts {on_time * 1e9:.2f} ns of a {period * 1e9:.1f} ns period")
    return on_time / period


def by_source(loop, params, f_out, offsets, icp, kvco, dtc_active, duty, temperature=None, gain=None):
    """L(f) in dBc/Hz of each source at the output, shaped by the loop.

    loop is a model.linear.Loop. icp is the pump's static current, which
    sets its noise, and gain the detector's gain in A per cycle of 2 pi,
    icp itself when left out. duty is the pump's conducting fraction from
    conducting_fraction().
    """
    noise = params["noise"]
    s = 2j * math.pi * np.asarray(offsets, float)
    through = np.abs(loop.closed_loop(s)) ** 2           # input sources, unity at DC
    rejected = np.abs(1 - loop.closed_loop(s)) ** 2      # ring and its input
    n = loop.n
    result = {}

    # ring, by group of its devices where the fit gives them
    for name, table in ring_groups(noise).items():
        result[name] = ring_free_running(table, f_out, offsets) + 10 * np.log10(rejected + 1e-300)

    # pump current, on for duty of each period, referred to the detector input
    # The noise was measured at the nominal code; it is scaled with the current,
    # which is exact for devices in weak inversion and pessimistic above it.
    pump = noise["cp_current_a2_hz"]
    nominal = float(np.interp(NOMINAL_CPCODE, params["cp"]["codes"], params["cp"]["current"]))
    current = pump["white"] * (1 + pump["flicker_corner_hz"] / np.asarray(offsets, float)) * duty * icp / nominal
    s_phase = current / ((icp if gain is None else gain) / (2 * math.pi)) ** 2 * n ** 2 * through
    result["pump"] = 10 * np.log10(s_phase / 2)

    # R1 thermal noise reaches vctrl as C1/Ct over (1 + s tau), then the ring
    temperature = float(params["temp"] if temperature is None else temperature) + 273.15
    r1, c1, c2 = loop.r1, loop.c1, loop.c2
    tau = r1 * c1 * c2 / (c1 + c2)
    voltage = 4 * BOLTZMANN * temperature * r1 * np.abs(c1 / (c1 + c2) / (1 + s * tau)) ** 2
    s_phase = voltage * (2 * math.pi * kvco) ** 2 / np.abs(s) ** 2 * rejected
    result["filter"] = 10 * np.log10(s_phase / 2 + 1e-300)

    # edge jitter at the reference rate, white up to half the reference
    def edges(sigma):
        s_time = 2 * sigma ** 2 / REF_FREQUENCY
        return 10 * np.log10((2 * math.pi * f_out) ** 2 * s_time * through / 2 + 1e-300)

    result["reference"] = edges(float(noise["ref_buffer_jitter_s"]))
    if dtc_active:
        result["dtc"] = edges(float(noise["dtc_jitter_s"]))
    return result


def total_db(levels):
    return 10 * np.log10(sum(10 ** (np.asarray(level) / 10) for level in levels.values()))


def residue_jitter(error, loop, f_out, band=BAND, fref=REF_FREQUENCY):
    """rms output jitter (s) of the deterministic fractional error in the band.

    The detector's time error sequence is split into its DFT tones, each
    shaped by the closed loop, and the tones in the band are summed.
    """
    error = np.asarray(error, float)
    if error.ndim != 1 or error.size < 1024 or not np.all(np.isfinite(error)):
        raise ValueError("the time error needs at least 1024 finite samples")
    power = np.abs(np.fft.rfft(error - error.mean())) ** 2 * 2 / error.size ** 2
    frequency = np.fft.rfftfreq(error.size, 1 / fref)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    through = np.abs(loop.closed_loop(2j * math.pi * frequency[inside])) ** 2
    return math.sqrt(float(np.sum(power[inside] * through)))
