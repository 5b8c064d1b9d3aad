# ============================================================================
# make_params_nominal.py          Hand-chosen typical-corner model parameters
# ============================================================================

import json
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
# Band 8 runs at 612 MHz at 0.868 V with 0.9 GHz/V there and tunes about
# 2.1 times over 0.4 to 1.3 V; every band step is 6.8 %.

BAND_STEP   = 1.068
F_LOW       = 423e6
F_HIGH      = 950e6
CENTRE      = 0.9463
WIDTH       = 0.2694
PRESET_VOLT = 0.9
VCTRL       = [round(0.4 + 0.1 * k, 3) for k in range(10)]


def band8(vctrl):
    return F_LOW + 0.5 * (F_HIGH - F_LOW) * (1.0 + math.tanh((vctrl - CENTRE) / WIDTH))


def ring():
    curves = {}
    for band in range(16):
        scale = BAND_STEP ** (band - 8)
        curves[str(band)] = {"vctrl": VCTRL, "freq": [round(band8(v) * scale, 0) for v in VCTRL]}
    return {
        "preset_vctrl": PRESET_VOLT,
        "f_preset": [round(band8(PRESET_VOLT) * BAND_STEP ** (band - 8), 0) for band in range(16)],
        "curves": curves,
    }


# ----------------------------------------------------------------------------
# DTC
# ----------------------------------------------------------------------------
# Trim 4 spans 1.96 ns, each trim step raises the ramp current by 1.22, and
# the INL is a 0.15 % bow of the full scale with a small step at each major
# carry.

TRIM_STEP   = 1.22
SPAN_TRIM4  = 1.96e-9
OFFSET      = 250e-12
BYPASS      = 150e-12
BOW         = 1.5e-3
CODES       = list(range(0, 256, 8)) + [255]


def dtc():
    trims = {}
    for trim in range(8):
        span = SPAN_TRIM4 * TRIM_STEP ** (4 - trim)
        delay = []
        for code in CODES:
            inl = BOW * span * math.sin(math.pi * code / 255) + 0.3e-12 * ((code >= 128) - 0.5)
            delay.append(OFFSET + span * code / 255 + inl)
        trims[str(trim)] = {"codes": CODES, "delay": delay, "full_scale": delay[-1] - delay[0]}
    return {"trims": trims, "bypass_delay": BYPASS}


# ----------------------------------------------------------------------------
# Charge pump, sampling flop, filter
# ----------------------------------------------------------------------------
# The DAC sums (24 + code) fingers of ib_cp / 48 and the down source mirrors
# them 4.88 times, so code 24 gives about 49 uA from a 10 uA bias.

IB_CP = 10e-6


def pump():
    codes = list(range(64))
    vctrl = VCTRL
    mismatch = [round(1e-3 * (0.85 - v) / 0.45, 6) for v in vctrl]
    return {
        "codes": codes,
        "current": [IB_CP / 48 * 4.88 * (24 + code) for code in codes],
        "vctrl": vctrl,
        "mismatch": mismatch,
    }


def bbpd():
    trims = list(range(16))
    return {"trims": trims, "offset": [round((trim - 6) * 5e-12 - 0.11e-12, 15) for trim in trims]}


def pump_pulse():
    """Charge per pulse pair as the plant's own law gives it, so that the table adds nothing."""
    code, vctrl, reset = 24, 0.9, 150e-12
    current = pump()["current"][code]
    mismatch = 1e-3 * (0.85 - vctrl) / 0.45
    skew = [value * 1e-12 for value in (-800, -400, -200, -100, -50, -25, 0, 25, 50, 100, 200, 400, 800)]
    charge = [current * ((1 + (mismatch if value > 0 else -mismatch) / 2) * value + mismatch * reset)
              for value in skew]
    return {"code": code, "vctrl": vctrl, "skew": skew, "charge": charge,
            "zero": -mismatch * reset / (1 - abs(mismatch) / 2)}


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# Free-running ring L(f) with a 1 MHz flicker corner, -92 dBc/Hz at 1 MHz
# and 600 MHz, scaled as f0 squared to the other keys.

OFFSETS = [1e4, 1e5, 1e6, 1e7, 2.5e7]


def ring_noise(frequency):
    shift = 20 * math.log10(frequency / 600e6)
    dbc = []
    for offset in OFFSETS:
        if offset < 1e6:
            level = -92 + 30 * math.log10(1e6 / offset)
        else:
            level = -92 - 20 * math.log10(offset / 1e6)
        dbc.append(round(level + shift, 2))
    return {"offset_hz": OFFSETS, "dbc_hz": dbc}


def noise():
    phase = np.linspace(0, 1, 64, endpoint=False)
    isf = 0.05 + 0.35 * np.sin(2 * np.pi * phase)
    return {
        "ring": {key: ring_noise(float(key) * 1e6) for key in ("400", "600", "800")},
        "cp_current_a2_hz": {"white": 1.0e-23, "flicker_corner_hz": 1.0e6},
        "dtc_jitter_s": 0.3e-12,
        "ref_buffer_jitter_s": 0.1e-12,
        "isf": {"samples": [round(float(value), 6) for value in isf]},
    }


# ----------------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------------

def params():
    return {
        "about": "Hand-made test input, typical corner, written by tests/cases/make_params_nominal.py "
                 "from values chosen by hand after the README and the datasheet; no simulation made it.",
        "corner": "tt",
        "vdd": 1.8,
        "temp": 27,
        "ring": ring(),
        "dtc": dtc(),
        "cp": pump(),
        "bbpd": bbpd(),
        "pump_pulse": pump_pulse(),
        "lpf": {"r1": 3560.0, "c1": 137.6e-12, "c2": 9.2e-12},
        "delays": {"pfd_reset": 150e-12, "divider": 300e-12},
        "startup": {"bias_settle": 1.0e-6, "preset_tau": 0.2e-6, "preset_settle": 0.93e-6,
                    "preset_vctrl": PRESET_VOLT},
        "noise": noise(),
        "times": {},
    }


if __name__ == "__main__":
    (HERE / "params_nominal.json").write_text(json.dumps(params(), indent=1) + "\n")
