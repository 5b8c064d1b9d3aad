# ============================================================================
# lms.py          gs_lms tracking in integer NumPy form
# ============================================================================

import copy
import math

import numpy as np

from model import accumulator
from model.accumulator import ONE, Accumulator
from model.timedomain import Controls

FINE_BITS     = 16             # gain_fine below the 8.8 gain
NEAR          = 4096           # 1/16
OFFSET_WINDOW = 128            # cycles of the balance servo's count
BALANCE       = 16             # ones off half that step the flop trim
LEARN_READS   = 512            # reads, four a jump, that learn the jump's value at the calibrated gain
LEARN_JUMPS   = LEARN_READS // 4
WRAPS         = 192            # residue wraps that tracking runs before the spur is read
WARM_CYCLES   = 1024           # the loop settles on the accumulator's restart before any update
CONTINUOUS    = 2048           # wraps this close run as one stretch, farther ones as windows
BEFORE        = 1024           # window cycles before a wrap
AFTER         = 8              # window cycles after it


def near_integer(frac):
    return frac < NEAR or frac > ONE - NEAR


# ----------------------------------------------------------------------------
# Least-squares slope
# ----------------------------------------------------------------------------

def codes_in_use(n, frac, gain, cycles=1 << 17):
    """How often each DTC code is used at a setting and gain (8 fraction bits)."""
    _, code, _ = accumulator.run(n, frac, int(gain), cycles)
    return np.bincount(code, minlength=256)


def least_squares_gain(delay, n, frac, gain, fref=50e6):
    """Codes per VCO period of the straight line fitted to the DTC table over
    the codes that a setting uses at a gain, each weighted by its use."""
    delay = np.asarray(delay, float)
    if delay.shape != (256,) or not np.all(np.isfinite(delay)):
        raise ValueError("the DTC table needs a finite delay for each of the 256 codes")
    weight = codes_in_use(n, frac, gain)
    used = np.flatnonzero(weight)
    if used.size < 2:
        raise ValueError(f"N = {n}, F = {frac}/65536 uses fewer than two codes")
    codes = np.arange(256)
    mean_code = np.average(codes, weights=weight)
    mean_delay = np.average(delay, weights=weight)
    slope = np.sum(weight * (codes - mean_code) * (delay - mean_delay)) / np.sum(weight * (codes - mean_code) ** 2)
    if not slope > 0:
        raise ValueError("the DTC table does not rise over the codes in use")
    period = 1.0 / ((n + frac / ONE) * fref)
    return float(period / slope)


def gain_error_pct(delay, n, frac, gain, fref=50e6):
    """A gain (8 fraction bits) against the least-squares slope over the codes it uses, in %."""
    return 100.0 * (gain / 256 / least_squares_gain(delay, n, frac, gain, fref) - 1)


# ----------------------------------------------------------------------------
# Tracking rule, one cycle at a time
# ----------------------------------------------------------------------------

class Tracking:
    """gs_lms in TRACK at a near-integer fraction, register for register.

    cycle() takes the synchronised sign and the matched residue of one
    rising edge and returns the gain with 8 fraction bits after it. A jump's
    cycle and the three after it are read as the sign less its mean, signed
    by the jump. The first LEARN_READS reads hold the gain and are summed;
    each later read steps the gain by its value less their average.
    """

    def __init__(self, gain_fine, mean, residue_last=0):
        self.gain_fine = int(gain_fine)
        self.mean = int(mean)
        self.residue_last = int(residue_last)
        self.jump_sum = 0
        self.jump_reads = 0
        self.after = 0
        self.down = 0
        self.jumps = 0

    @property
    def gain(self):
        return self.gain_fine >> FINE_BITS

    @property
    def learned(self):
        return self.jump_reads == LEARN_READS

    def cycle(self, sign, residue, hold=False):
        sign = int(bool(sign))
        residue = int(residue)
        if not 0 <= residue < ONE:
            raise ValueError(f"residue {residue} outside 16 bits")

        # sign less its mean, and the jump of the residue
        weight = (0x10000 - self.mean) if sign else self.mean
        jump = (residue - self.residue_last) & 0x1FFFF
        low = jump & 0xFFFF
        jumped = (low < 0x8000) if jump >> 16 else (low > 0x8000)
        read = jumped or self.after != 0
        down = jump >> 16 if jumped else self.down
        value = weight if sign ^ down else -weight

        # learn, then step by the value less its learned average
        if read and not hold:
            if self.learned:
                update = value - (self.jump_sum >> 9)
                self.gain_fine = min(max(self.gain_fine + (update << 4), 0), 0xFFFFFFFF)
            else:
                self.jump_sum += value
                self.jump_reads += 1
        if jumped:
            self.after, self.down = 3, jump >> 16
            self.jumps += 0 if hold else 1
        elif self.after:
            self.after -= 1

        # running mean, an arithmetic shift of the 17-bit difference
        target = 0xFFFF if sign else 0
        self.mean = (self.mean + ((target - self.mean) >> 5)) & 0xFFFF
        self.residue_last = residue
        return self.gain

    def run(self, signs, residues):
        """Gain after each cycle of a recorded sign and residue sequence."""
        signs, residues = np.asarray(signs), np.asarray(residues)
        if signs.shape != residues.shape or signs.ndim != 1:
            raise ValueError("signs and residues must be equal 1-D series")
        return np.array([self.cycle(sign, residue) for sign, residue in zip(signs, residues)], dtype=np.int64)


class Dither:
    """gs_lms' 9-bit LFSR and the flop trim it dithers in tracking by jumps,
    -8 to +7 about a base that the balance servo moves."""

    def __init__(self, base, state=1):
        self.base = int(base)
        self.state = int(state)
        self.timer = 0
        self.ones = 0

    def trim(self):
        low = self.state & 0xF
        offset = low - 16 if low & 0x8 else low
        self.state = ((self.state << 1) & 0x1FF) | (((self.state >> 8) ^ (self.state >> 4)) & 1)
        return min(max(self.base + offset, 0), 15)

    def balance(self, sign):
        """One cycle of the servo that keeps the dithered sign near half ones."""
        if self.timer == OFFSET_WINDOW - 1:
            if self.ones > OFFSET_WINDOW // 2 + BALANCE and self.base != 0:
                self.base -= 1
            elif self.ones < OFFSET_WINDOW // 2 - BALANCE and self.base != 15:
                self.base += 1
            self.timer, self.ones = 0, 0
        else:
            self.timer += 1
            self.ones += int(bool(sign))


# ----------------------------------------------------------------------------
# Tracking around the plant
# ----------------------------------------------------------------------------

def wrap_period(frac):
    distance = frac if frac < ONE // 2 else ONE - frac
    if distance == 0:
        raise ValueError("F = 0 has no residue wraps")
    return ONE / distance


def _copy(plant):
    """A copy of the plant that shares its fitted tables, which no cycle writes."""
    shared = (plant.params, plant.ring, plant.dtc_table)
    return copy.deepcopy(plant, {id(table): table for table in shared})


def _controls(state, code, ratio, bbtrim):
    return Controls(en=1, preset=0, bypass=0, code=int(code), trim=int(state["trim"]), bbtrim=int(bbtrim),
                    cpcode=int(state["cpcode"]), band=int(state["band"]), ratio=int(ratio))


def _stretch(plant, state, n, frac, lms, dither, start, cycles, hold_until, gains=None, wraps=None):
    """Runs the plant from an accumulator value, the LMS on its signs; with
    gains, the gain after each wrap's reads is kept until there are wraps of
    them."""
    steps = Accumulator(n, frac, lms.gain)
    steps.acc = int(start) % ONE
    reading = False
    for index in range(cycles):
        steps.gain = lms.gain
        ratio, code, residue = steps.step()
        sign = plant.cycle(_controls(state, code, ratio, dither.trim())).sign
        dither.balance(sign)
        before = lms.jumps
        lms.cycle(sign, residue, hold=index < hold_until)
        if gains is None:
            continue

        # a wrap counts once the three reads after its jump are in
        reading = reading or lms.jumps > before
        if reading and lms.after == 0:
            reading = False
            gains.append(lms.gain)
            if len(gains) >= wraps:
                return


def track(plant, state, n, frac, wraps=WRAPS, seed=1):
    """Gain (8 fraction bits) after each of wraps residue wraps of tracking.

    The plant is the cold start's at the end of its run, in lock. Wraps
    closer than CONTINUOUS cycles run as one stretch after WARM_CYCLES
    without updates; farther ones are run a window each, BEFORE cycles up to
    the wrap from a copy of that plant, since the gain moves only at a wrap.
    """
    if not near_integer(frac):
        raise ValueError(f"F = {frac}/65536 tracks on every cycle, not by wraps")
    lms = Tracking(state["gain_fine"], state["lms_mean"])
    dither = Dither(state["bbtrim"])
    period = wrap_period(frac)
    gains = []
    if period <= CONTINUOUS:
        running = _copy(plant)
        running.rng = np.random.default_rng(seed)
        cycles = WARM_CYCLES + int(math.ceil(period)) * (wraps + 2)
        _stretch(running, state, n, frac, lms, dither, 0, cycles, WARM_CYCLES, gains, wraps)
    else:
        for wrap in range(wraps):
            window = _copy(plant)
            window.rng = np.random.default_rng((seed, wrap))
            _stretch(window, state, n, frac, lms, dither, -BEFORE * frac, BEFORE + AFTER, BEFORE - 2, gains, wrap + 1)
    if len(gains) < wraps:
        raise ValueError(f"tracking at F = {frac}/65536 updated {len(gains)} times in place of {wraps}")
    return gains
