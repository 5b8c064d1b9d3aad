# ============================================================================
# linear.py          Linear phase-domain loop, bandwidth and peaking
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

REF_FREQUENCY = 50e6
HALF_POWER_DB = 10 * math.log10(0.5)


@dataclass
class Loop:
    icp: float                   # pump current (A)
    kvco: float                  # ring gain (Hz/V)
    n: float                     # division ratio N + F
    r1: float
    c1: float
    c2: float
    fref: float = REF_FREQUENCY
    sampled: bool = True         # half a reference period of delay for the sampling detector

    # ------------------------------------------------------------------------
    # Transfer functions
    # ------------------------------------------------------------------------

    def filter_impedance(self, s):
        """Vctrl over pump current, R1 and C1 in series with C2 across."""
        total = self.c1 + self.c2
        tau = self.r1 * self.c1 * self.c2 / total
        return (1 + s * self.r1 * self.c1) / (s * total * (1 + s * tau))

    def open_loop(self, s):
        """G(s) = Icp/(2 pi) x Z(s) x 2 pi Kvco/s / N, with the detector delay."""
        s = np.asarray(s, dtype=complex)
        gain = self.icp * self.filter_impedance(s) * self.kvco / (s * self.n)
        if self.sampled:
            gain = gain * np.exp(-s / (2 * self.fref))
        return gain

    def closed_loop(self, s):
        """Output phase over reference phase, divided by N (unity at DC)."""
        gain = self.open_loop(s)
        return gain / (1 + gain)

    def error(self, s):
        """Detector phase error over reference phase."""
        return 1 / (1 + self.open_loop(s))

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    def magnitude_db(self, frequency):
        return 20 * np.log10(np.abs(self.closed_loop(2j * math.pi * np.asarray(frequency, float))))

    def peaking_db(self):
        frequency = np.geomspace(1e3, self.fref / 2, 4000)
        level = self.magnitude_db(frequency)
        best = int(np.argmax(level))
        if best in (0, len(frequency) - 1):
            return max(float(level[best]), 0.0)
        low, high = frequency[best - 1], frequency[best + 1]
        result = optimize.minimize_scalar(lambda f: -self.magnitude_db(f), bounds=(low, high), method="bounded",
                                          options={"xatol": 1e-3 * low})
        return max(float(-result.fun), 0.0)

    def bandwidth_hz(self):
        """Highest frequency at which the closed loop falls through half power."""
        frequency = np.geomspace(1e3, self.fref / 2, 4000)
        level = self.magnitude_db(frequency) - HALF_POWER_DB
        above = np.nonzero(level >= 0)[0]
        if above.size == 0 or above[-1] == len(frequency) - 1:
            raise ValueError("the closed loop does not fall through -3 dB below half the reference")
        index = above[-1]
        return optimize.brentq(lambda f: self.magnitude_db(f) - HALF_POWER_DB, frequency[index], frequency[index + 1],
                               xtol=1e-6 * frequency[index])

    def crossover_hz(self):
        frequency = np.geomspace(1e3, self.fref / 2, 4000)
        magnitude = np.abs(self.open_loop(2j * math.pi * frequency))
        index = np.nonzero(magnitude >= 1)[0][-1]
        return optimize.brentq(lambda f: abs(self.open_loop(2j * math.pi * f)) - 1, frequency[index],
                               frequency[index + 1])

    def phase_margin_deg(self):
        crossing = self.crossover_hz()
        return 180 + math.degrees(np.angle(self.open_loop(2j * math.pi * crossing)))

    # ------------------------------------------------------------------------
    # Phase step
    # ------------------------------------------------------------------------

    def rational_error(self):
        """Numerator and denominator of 1/(1 + G) in s, without the detector delay."""
        total = self.c1 + self.c2
        tau = self.r1 * self.c1 * self.c2 / total
        gain = self.icp * self.kvco / (self.n * total)
        # G = gain (1 + s R1 C1) / (s^2 (1 + s tau))
        denominator = np.polyadd(np.polymul([1, 0, 0], [tau, 1]), gain * np.array([self.r1 * self.c1, 1]))
        numerator = np.polymul([1, 0, 0], [tau, 1])
        return numerator, denominator

    def step_error(self, times, size=1.0):
        """Detector error after a reference phase step of the given size at t = 0."""
        numerator, denominator = self.rational_error()
        _, response = signal.step(signal.lti(numerator, denominator), T=np.asarray(times, float))
        return size * response
