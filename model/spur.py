# ============================================================================
# spur.py          Fractional spurs after calibration
# ============================================================================

import math

import numpy as np

from model import accumulator

REF_FREQUENCY = 50e6
RUN_CYCLES    = 1 << 19       # 10.5 ms, four periods of the slowest residue
FLOOR_DBC     = -200.0

# flat top, so a tone between bins reads within 0.02 dB; sidelobes near -93 dB
WINDOW_TERMS = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


def window(length):
    phase = 2 * math.pi * np.arange(length) / length
    return sum(term * (-1) ** k * np.cos(k * phase) for k, term in enumerate(WINDOW_TERMS))


# ----------------------------------------------------------------------------
# Time error at the detector
# ----------------------------------------------------------------------------

def time_error(delay_of_code, n_int, frac, gain, cycles=RUN_CYCLES, fref=REF_FREQUENCY):
    """fb minus refd at each reference edge, less its mean (s).

    Divider edge k leads its place by r[k] VCO periods and the DTC delays
    the reference by its measured delay at code[k], so a perfect DTC at the
    right gain leaves only the truncation of the code.
    """
    period = 1.0 / ((n_int + frac / 65536) * fref)
    _, code, residue = accumulator.run(n_int, frac, gain, cycles)
    delay = np.asarray(delay_of_code, float)
    if delay.shape != (256,):
        raise ValueError("the DTC table needs a delay for each of the 256 codes")
    error = -(residue / 65536.0) * period - delay[code]
    return error - error.mean()


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def tones(error, fref=REF_FREQUENCY):
    """Frequencies (Hz) and peak amplitudes of the tones of a reference-rate sequence."""
    error = np.asarray(error, float)
    if error.ndim != 1 or error.size < 1024 or not np.all(np.isfinite(error)):
        raise ValueError("the time error needs at least 1024 finite samples")
    weights = window(error.size)
    spectrum = np.abs(np.fft.rfft(error * weights)) * 2 / weights.sum()
    frequency = np.fft.rfftfreq(error.size, 1.0 / fref)
    return frequency, spectrum


def worst_spur(error, closed_loop, f_out, fref=REF_FREQUENCY, lowest=None):
    """Worst sideband (dBc) at the output and its offset (Hz).

    Each tone of the detector's time error reaches the output through the
    closed loop; a phase swing of beta radians gives a sideband of beta/2.
    Tones below lowest (default six bins) are left out, since the window's
    main lobe holds the mean there.
    """
    frequency, amplitude = tones(error, fref)
    step = frequency[1]
    lowest = 6 * step if lowest is None else lowest
    keep = frequency >= lowest
    frequency, amplitude = frequency[keep], amplitude[keep]

    # a tone's energy spreads over the window's main lobe; keep local peaks only
    shaped = amplitude * np.abs(closed_loop(2j * math.pi * frequency))
    peaks = np.nonzero((shaped[1:-1] >= shaped[:-2]) & (shaped[1:-1] >= shaped[2:]))[0] + 1
    if peaks.size == 0:
        return FLOOR_DBC, 0.0
    best = peaks[np.argmax(shaped[peaks])]
    beta = 2 * math.pi * f_out * shaped[best]
    if beta <= 0:
        return FLOOR_DBC, float(frequency[best])
    return max(20 * math.log10(beta / 2), FLOOR_DBC), float(frequency[best])
