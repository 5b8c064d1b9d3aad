# ============================================================================
# timedomain.py          Per-reference-cycle plant of the analog loop
# ============================================================================

import bisect
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import params as params_module

REF_PERIOD = 20e-9
MAX_STEP   = 2.5e-9          # relinearise the ring at least this often while vctrl moves
QUIET      = 2e-3            # node difference (V) below which vctrl barely moves
GRID_STEP  = 1e-3            # ring table step in vctrl (V)
FB_HIGH    = 2               # fb stays high for two VCO periods
TRIM_STEP  = 1.22            # ramp current ratio of one slope-trim step, by design
INL_CODES  = 17             # codes a fitted trim needs for an INL of its own
RATIO_LEAD = 3               # gs_mmd registers the ratio three VCO periods before fb


@dataclass
class Controls:
    en: int = 0
    preset: int = 0
    bypass: int = 0
    code: int = 0
    trim: int = 0
    bbtrim: int = 0
    cpcode: int = 24
    band: int = 8
    ratio: int = 8


@dataclass
class CycleResult:
    fb_edges: list = field(default_factory=list)
    sign: int = 0
    refd: float = None            # refd edge after the rising ref_clk edge (s), None if none
    phase_error: float = None     # fb minus refd at that edge (s)


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

class Ring:
    """Frequency against band and vctrl on a dense grid, with its slope.

    Bands without a fitted curve take the shape of the nearest fitted band,
    scaled to pass through their own frequency at the preset vctrl.
    """

    def __init__(self, ring, vdd):
        self.vdd = vdd
        self.grid = np.arange(0.0, vdd + GRID_STEP / 2, GRID_STEP)
        self.preset_vctrl = float(ring["preset_vctrl"])
        fitted = {int(band): curve for band, curve in ring["curves"].items()}
        self.fitted = sorted(fitted)
        self.freq, self.slope = [], []
        for band in range(16):
            nearest = min(self.fitted, key=lambda other: (abs(other - band), other))
            shape = self._shape(fitted[nearest])
            scale = 1.0 if band in fitted else ring["f_preset"][band] / shape(self.preset_vctrl)[0]
            freq, slope = shape(self.grid)
            self.freq.append((freq * scale).tolist())
            self.slope.append((slope * scale).tolist())

    @staticmethod
    def _shape(curve):
        vctrl = np.asarray(curve["vctrl"], float)
        freq = np.asarray(curve["freq"], float)
        inside = PchipInterpolator(vctrl, freq)
        derivative = inside.derivative()
        low_slope, high_slope = float(derivative(vctrl[0])), float(derivative(vctrl[-1]))
        floor = 0.1 * freq.min()

        def evaluate(points):
            points = np.atleast_1d(np.asarray(points, float))
            inner = np.clip(points, vctrl[0], vctrl[-1])
            value = inside(inner)
            slope = derivative(inner)
            below, above = points < vctrl[0], points > vctrl[-1]
            value = np.where(below, freq[0] + low_slope * (points - vctrl[0]), value)
            value = np.where(above, freq[-1] + high_slope * (points - vctrl[-1]), value)
            slope = np.where(below, low_slope, np.where(above, high_slope, slope))
            slope = np.where(value < floor, 0.0, slope)
            return np.maximum(value, floor), slope

        return evaluate

    def at(self, band, vctrl):
        """Frequency (Hz) and slope (Hz/V) at a control voltage."""
        position = min(max(vctrl, 0.0), self.vdd) / GRID_STEP
        index = min(int(position), len(self.grid) - 2)
        part = position - index
        freq, slope = self.freq[band], self.slope[band]
        return (freq[index] + part * (freq[index + 1] - freq[index]),
                slope[index] + part * (slope[index + 1] - slope[index]))


# ----------------------------------------------------------------------------
# DTC
# ----------------------------------------------------------------------------

def bow(table):
    """Delay against code scaled to run from 0 at code 0 to 1 at code 255."""
    table = np.asarray(table, float)
    return (table - table[0]) / (table[255] - table[0])


def dtc_tables(trims):
    """Delay of every code at every trim, from the trims that were fitted.

    A trim without a fit takes the shape of the nearest fitted trim, scaled
    to a full scale interpolated in log between the fitted ones; beyond them
    each step keeps the ramp ratio of the nearest pair, or the design ratio
    TRIM_STEP when only one trim was fitted. A trim fitted at fewer than
    INL_CODES codes keeps its own ends and takes the bow of the nearest
    trim fitted densely, since straight lines between a few codes would
    hide the INL that sets the spur.
    """
    fitted = {int(trim): np.interp(np.arange(256), table["codes"], table["delay"]) for trim, table in trims.items()}
    known = sorted(fitted)

    # a trim measured at a few codes borrows the bow of the nearest dense one
    dense = [trim for trim in known if len(trims[str(trim)]["codes"]) >= INL_CODES]
    for trim in known:
        if dense and trim not in dense:
            nearest = min(dense, key=lambda k: (abs(k - trim), k))
            fitted[trim] = fitted[trim][0] + (fitted[trim][255] - fitted[trim][0]) * bow(fitted[nearest])

    scale = {trim: math.log(fitted[trim][255] - fitted[trim][0]) for trim in known}
    if len(known) > 1:
        low_step = (scale[known[1]] - scale[known[0]]) / (known[1] - known[0])
        high_step = (scale[known[-1]] - scale[known[-2]]) / (known[-1] - known[-2])
    else:
        low_step = high_step = -math.log(TRIM_STEP)
    tables = {}
    for trim in range(8):
        if trim in fitted:
            tables[trim] = fitted[trim].tolist()
            continue
        if trim < known[0]:
            log_span = scale[known[0]] + low_step * (trim - known[0])
        elif trim > known[-1]:
            log_span = scale[known[-1]] + high_step * (trim - known[-1])
        else:
            log_span = float(np.interp(trim, known, [scale[k] for k in known]))
        nearest = min(known, key=lambda k: (abs(k - trim), k))
        base = fitted[nearest]
        ratio = math.exp(log_span - scale[nearest])
        tables[trim] = (base[0] + (base - base[0]) * ratio).tolist()
    return tables


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

class Plant:
    def __init__(self, params, seed=1, noise=False, bbpd_extra_offset=0.0, dtc_gain_scale=1.0, ring_scale=1.0,
                 vctrl_start=0.0, dtc_correction=None):
        self.params = params_module.load(params)
        self.rng = np.random.default_rng(seed)
        self.noise = bool(noise)
        self.bbpd_extra_offset = float(bbpd_extra_offset)
        self.dtc_gain_scale = float(dtc_gain_scale)
        self.ring_scale = float(ring_scale)

        p = self.params
        self.vdd = float(p["vdd"])
        self.ring = Ring(p["ring"], self.vdd)

        # DTC delay of every code, by trim, and a correction of every code at some trims
        self.dtc_table = dtc_tables(p["dtc"]["trims"])
        for trim, extra in (dtc_correction or {}).items():
            extra = np.asarray(extra, float)
            if extra.shape != (256,) or not np.all(np.isfinite(extra)):
                raise ValueError(f"the DTC correction of trim {trim} is not 256 numbers")
            self.dtc_table[int(trim)] = (np.asarray(self.dtc_table[int(trim)]) + extra).tolist()
        self.bypass_delay = float(p["dtc"]["bypass_delay"])

        # pump
        self.pump_table = np.interp(np.arange(64), p["cp"]["codes"], p["cp"]["current"]).tolist()
        self.mismatch_vctrl = np.asarray(p["cp"]["vctrl"], float)
        self.mismatch_value = np.asarray(p["cp"]["mismatch"], float)

        # pump charge per pulse pair, beyond what the law of _current gives
        self.pfd_reset = float(p["delays"]["pfd_reset"])
        pulse = p["pump_pulse"]
        self.pulse_vctrl = float(pulse["vctrl"])
        self.pulse_skew = np.asarray(pulse["skew"], float)
        width = np.asarray(pulse["charge"], float) / self.pump_table[int(pulse["code"])]
        self.pulse_excess = width - self.law_width(self.pulse_skew, self.mismatch(self.pulse_vctrl))
        self.zero_at_fit = self._measured_zero()
        self.pump_gain = self._gain_at(self.zero_at_fit)

        # sampling flop
        self.bbpd_offset = [float(value) for value in p["bbpd"]["offset"]]

        # filter
        self.r1, self.c1, self.c2 = (float(p["lpf"][key]) for key in ("r1", "c1", "c2"))
        self.ct = self.c1 + self.c2
        self.tau = self.r1 * self.c1 * self.c2 / self.ct

        # delays and start-up
        self.divider_delay = float(p["delays"]["divider"])
        self.bias_tau = float(p["startup"]["bias_settle"]) / math.log(100.0)
        self.preset_tau = float(p["startup"]["preset_tau"])
        self.preset_vctrl = float(p["startup"]["preset_vctrl"])

        # noise
        self.dtc_jitter = float(p["noise"]["dtc_jitter_s"])
        self.ref_jitter = float(p["noise"]["ref_buffer_jitter_s"])
        self.ring_walk = self._ring_walk(p["noise"]["ring"])

        # state
        self.index = 0
        self.v1 = self.v2 = float(vctrl_start)
        self.band = 8
        self.to_edge = 8.0
        self.provisional = None
        self.queue = []
        self.fb_history = []
        self.pfd = 0
        self.reset_end = None
        self.first_edge = 0.0
        self.pair_skew = 0.0
        self.en = 0
        self.en_time = None
        self.sign = 0
        self.phase_error = 0.0

    # ------------------------------------------------------------------------
    # Block laws
    # ------------------------------------------------------------------------

    def dtc_delay(self, code, trim):
        table = self.dtc_table[trim]
        return table[0] + self.dtc_gain_scale * (table[code] - table[0])

    def dtc_lsb(self, trim):
        table = self.dtc_table[trim]
        return self.dtc_gain_scale * (table[255] - table[0]) / 255

    def pump_current(self, cpcode):
        return self.pump_table[cpcode]

    def mismatch(self, vctrl):
        return float(np.interp(vctrl, self.mismatch_vctrl, self.mismatch_value))

    def ring_frequency(self, band, vctrl):
        freq, slope = self.ring.at(band, vctrl)
        return freq * self.ring_scale, slope * self.ring_scale

    def law_width(self, skew, m):
        """Net charge of a pulse pair over the current, from the up and down legs and the reset overlap."""
        skew = np.asarray(skew, float)
        return np.where(skew > 0, 1 + m / 2, 1 - m / 2) * skew + m * self.pfd_reset

    def excess_width(self, skew):
        """Measured charge per pulse pair beyond the law, over the current; held at the table's ends."""
        return float(np.interp(skew, self.pulse_skew, self.pulse_excess))

    def _width(self, skew, m):
        return float(self.law_width(skew, m)) + self.excess_width(skew)

    def _measured_zero(self):
        m = self.mismatch(self.pulse_vctrl)
        low, high = float(self.pulse_skew[0]), float(self.pulse_skew[-1])
        if not self._width(low, m) < 0 < self._width(high, m):
            raise ValueError("the pump's charge per pulse does not change sign inside its table")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self._width(middle, m) < 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def _gain_at(self, skew, half=25e-12):
        """Slope of the charge per pulse pair over the current, at a skew."""
        m = self.mismatch(self.pulse_vctrl)
        return (self._width(skew + half, m) - self._width(skew - half, m)) / (2 * half)

    def pump_zero(self, vctrl):
        """fb minus refd at which the pump's net charge is zero.

        The measured zero moves with vctrl as the law's own zero does.
        """
        def law_zero(m):
            return -m * self.pfd_reset / (1.0 - abs(m) / 2)
        return self.zero_at_fit + law_zero(self.mismatch(vctrl)) - law_zero(self.mismatch(self.pulse_vctrl))

    def switch_point(self, bbtrim, vctrl):
        """fb minus refd below which the sampling flop reads 1 (fb early)."""
        return self.pump_zero(vctrl) + self.bbpd_offset[bbtrim] + self.bbpd_extra_offset

    def bias_fraction(self, time):
        if not self.en or self.en_time is None:
            return 0.0
        return 1.0 - math.exp(-(time - self.en_time) / self.bias_tau)

    @staticmethod
    def _ring_walk(ring_noise):
        """Phase variance per second (cycles^2/s) from the 1/f^2 part of L(f) at 600 MHz."""
        table = ring_noise["600"]
        offsets, levels = table["offset_hz"], table["dbc_hz"]
        index = max(k for k, offset in enumerate(offsets) if offset <= 1e7) if offsets[0] <= 1e7 else 0
        return 10 ** (levels[index] / 10) * offsets[index] ** 2

    # ------------------------------------------------------------------------
    # Properties
    # ------------------------------------------------------------------------

    @property
    def vctrl(self):
        return self.v2

    @property
    def f_vco(self):
        return self.ring_frequency(self.band, self.v2)[0]

    @property
    def time(self):
        return self.index * REF_PERIOD

    def set(self, **changes):
        for key, value in changes.items():
            if key not in ("dtc_gain_scale", "ring_scale", "bbpd_extra_offset", "noise"):
                raise KeyError(f"the plant has no property {key}")
            setattr(self, key, type(getattr(self, key))(value))

    # ------------------------------------------------------------------------
    # Filter and ring over one segment
    # ------------------------------------------------------------------------

    def _segment(self, length, current, preset, ring=None):
        """Node voltages and VCO phase (cycles) after length seconds.

        The pump current is constant over the segment, and the filter is
        solved exactly for it; the ring is linearised at the segment start.
        ring is the ring's frequency and slope there, where already known.
        """
        v1, v2 = self.v1, self.v2
        freq, slope = ring or self.ring_frequency(self.band, v2)
        if preset:
            decay = math.exp(-length / self.preset_tau)
            target = self.preset_vctrl
            new1 = target + (v1 - target) * decay
            new2 = target + (v2 - target) * decay
            area = target * length + (v2 - target) * self.preset_tau * (1.0 - decay)
        else:
            decay = math.exp(-length / self.tau)
            mean = (self.c1 * v1 + self.c2 * v2) / self.ct
            split = v2 - v1
            settled = current * self.r1 * self.c1 / self.ct
            new_split = settled + (split - settled) * decay
            new2 = mean + current * length / self.ct + self.c1 / self.ct * new_split
            new1 = new2 - new_split
            area = (mean * length + current * length ** 2 / (2 * self.ct)
                    + self.c1 / self.ct * (settled * length + (split - settled) * self.tau * (1.0 - decay)))
        phase = freq * length + slope * (area - v2 * length)
        return new1, new2, phase, freq, slope

    def _commit(self, new1, new2):
        self.v1 = min(max(new1, 0.0), self.vdd)
        self.v2 = min(max(new2, 0.0), self.vdd)

    def _run_until(self, start, stop, current, preset):
        """Advance from start to stop, or to the VCO edge that ends the divider count."""
        time = start
        quiet = current == 0.0 and not preset and abs(self.v2 - self.v1) < QUIET
        while time < stop:
            length = stop - time if quiet else min(stop - time, MAX_STEP)

            # one ring reading serves the step and its trial crossings, which start from the same nodes
            ring = self.ring_frequency(self.band, self.v2)
            new1, new2, phase, freq, slope = self._segment(length, current, preset, ring)
            if phase >= self.to_edge:
                cross = min(self.to_edge / max(freq, 1.0), length)
                for _ in range(6):
                    new1, new2, phase, freq_start, _ = self._segment(cross, current, preset, ring)
                    rate = self.ring_frequency(self.band, new2)[0]
                    cross = min(max(cross - (phase - self.to_edge) / max(rate, 1.0), 0.0), length)
                new1, new2, phase, _, _ = self._segment(cross, current, preset, ring)
                self._commit(new1, new2)
                self.to_edge = 0.0
                return time + cross, True
            self._commit(new1, new2)
            self.to_edge -= phase
            time += length
        return stop, False

    # ------------------------------------------------------------------------
    # Detector and pump
    # ------------------------------------------------------------------------

    def _current(self, controls, bias):
        if not controls.en or controls.preset or self.pfd == 0:
            return 0.0
        current = self.pump_table[controls.cpcode] * bias
        m = self.mismatch(self.v2)
        if self.pfd == 1:
            return current * (1 + m / 2)
        if self.pfd == -1:
            return -current * (1 - m / 2)
        return current * m

    def _pfd_edge(self, time, source):
        if self.pfd == 2:
            return
        if (source == "refd" and self.pfd == -1) or (source == "fb" and self.pfd == 1):
            self.pair_skew = self.pfd * (time - self.first_edge)
            self.pfd = 2
            self.reset_end = time + self.pfd_reset
        else:
            self.pfd = 1 if source == "refd" else -1
            self.first_edge = time

    def _pulse_excess(self, controls, bias):
        """At the reset's end, the pair's charge beyond the law, put on C2 at once."""
        if not controls.en or controls.preset:
            return
        charge = self.pump_table[controls.cpcode] * bias * self.excess_width(self.pair_skew)
        self.v2 = min(max(self.v2 + charge / self.c2, 0.0), self.vdd)

    # ------------------------------------------------------------------------
    # One reference cycle
    # ------------------------------------------------------------------------

    def cycle(self, controls):
        c = controls
        start = self.time
        end = start + REF_PERIOD
        self.band = int(c.band)
        if c.en and not self.en:
            self.en_time = start
        self.en = int(bool(c.en))
        bias = self.bias_fraction(start)

        # a reload after the last falling edge takes the ratio launched there
        if self.provisional is not None:
            self.to_edge += c.ratio - self.provisional
            self.provisional = None

        # refd edge
        refd = None
        if c.bypass:
            refd = start + self.bypass_delay
        elif c.en and bias > 0.02:
            delay = self.dtc_delay(int(c.code), int(c.trim)) / bias
            if delay < REF_PERIOD - 1e-9:
                refd = start + delay
        if refd is not None and self.noise:
            spread = math.hypot(self.ref_jitter, 0.0 if c.bypass else self.dtc_jitter)
            refd += self.rng.normal(0.0, spread)

        # events in time order
        result = CycleResult()
        time = start
        refd_pending = refd is not None
        while True:
            events = [(end, "end")]
            if refd_pending:
                events.append((refd, "refd"))
            if self.pfd == 2:
                events.append((self.reset_end, "reset"))
            if self.queue and self.queue[0] < end:
                events.append((self.queue[0], "fb"))
            when, kind = min(events)
            current = self._current(c, bias)
            reached, crossed = self._run_until(time, max(when, time), current, bool(c.preset))
            time = reached
            if crossed:
                fb = time + self.divider_delay
                self.to_edge = float(c.ratio)
                registered = fb - RATIO_LEAD / max(self.f_vco, 1.0)
                self.provisional = c.ratio if registered >= start + REF_PERIOD / 2 else None
                bisect.insort(self.queue, fb)
                continue
            if kind == "end":
                break
            if kind == "refd":
                refd_pending = False
                self._pfd_edge(time, "refd")
            elif kind == "reset":
                self._pulse_excess(c, bias)
                self.pfd = 0
                self.reset_end = None
            else:
                edge = self.queue.pop(0)
                result.fb_edges.append(edge - start)
                self.fb_history.append(edge)
                self._pfd_edge(edge, "fb")
        self.fb_history = self.fb_history[-8:]

        # ring noise, accumulated over the cycle
        if self.noise:
            self.to_edge -= self.rng.normal(0.0, math.sqrt(self.ring_walk * REF_PERIOD))

        # sampling flop and phase error
        if refd is not None:
            known = self.fb_history + self.queue
            sample = refd + self.switch_point(int(c.bbtrim), self.v2)
            high = FB_HIGH / max(self.f_vco, 1.0)
            self.sign = int(any(sample - high <= edge <= sample for edge in known))
            if known:
                nearest = min(known, key=lambda edge: abs(edge - refd))
                self.phase_error = nearest - refd
            result.refd = refd - start
            result.phase_error = self.phase_error
        result.sign = self.sign
        self.index += 1
        return result
