# ============================================================================
# accumulator.py          Accumulator arithmetic of gs_accum in NumPy
# ============================================================================

import numpy as np

ONE       = 1 << 16          # one VCO period in residue units
CODE_TOP  = 255


def run(n_int, frac, gain, cycles, frac_en=True):
    """Ratio, code and residue launched at each falling edge after reset.

    gain is in codes per VCO period with 8 fraction bits, one value or one
    per cycle. Element k is what gs_accum holds after its (k + 1)-th falling
    edge, so code[k] is used at the rising edge that follows it.
    """
    if not 0 <= frac < ONE or not 0 <= n_int < 32:
        raise ValueError(f"n_int {n_int} or frac {frac} out of range")
    cycles = int(cycles)
    if not frac_en:
        zeros = np.zeros(cycles, dtype=np.int64)
        return np.full(cycles, n_int, dtype=np.int64), zeros, zeros.copy()
    gain = np.broadcast_to(np.asarray(gain, dtype=np.int64), (cycles,))
    if np.any(gain < 0) or np.any(gain >= ONE):
        raise ValueError("gain must be a 16-bit value")

    # accumulator before each addition, and the carry of each
    steps = np.arange(cycles, dtype=np.int64)
    residue = (steps * frac) % ONE
    carry = (residue + frac) >> 16
    ratio = n_int + carry

    # g x (1 - r) with 16 fraction bits, then first-order shaped truncation
    product = ((ONE - residue) * gain) >> 8
    shaping = np.concatenate(([0], np.cumsum(product)[:-1])) % ONE
    shaped = product + shaping
    code = np.minimum(shaped >> 16, CODE_TOP)
    return ratio, code, residue


class Accumulator:
    """The same arithmetic one falling edge at a time, for cycle loops."""

    def __init__(self, n_int, frac, gain, frac_en=True):
        self.n_int, self.frac, self.gain, self.frac_en = n_int, frac, gain, frac_en
        self.acc = 0
        self.shaping = 0

    def step(self):
        if not self.frac_en:
            return self.n_int, 0, 0
        residue = self.acc
        total = self.acc + self.frac
        self.acc = total % ONE
        shaped = (((ONE - residue) * self.gain) >> 8) + self.shaping
        self.shaping = shaped % ONE
        return self.n_int + (total >> 16), min(shaped >> 16, CODE_TOP), residue
