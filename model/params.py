# ============================================================================
# params.py          Loading and checking of fitted model parameters
# ============================================================================

import json
import math
from pathlib import Path


class ParamsError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Required keys
# ----------------------------------------------------------------------------

REQUIRED = {
    "ring":       ["preset_vctrl", "f_preset", "curves"],
    "dtc":        ["trims", "bypass_delay"],
    "cp":         ["codes", "current", "vctrl", "mismatch"],
    "bbpd":       ["trims", "offset"],
    "lpf":        ["r1", "c1", "c2"],
    "pump_pulse": ["code", "vctrl", "skew", "charge", "zero"],
    "delays":     ["pfd_reset", "divider"],
    "startup":    ["bias_settle", "preset_tau", "preset_settle", "preset_vctrl"],
    "noise":      ["ring", "cp_current_a2_hz", "dtc_jitter_s", "ref_buffer_jitter_s", "isf"],
}


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParamsError(f"{where} must be positive: {value!r}")
    return float(value)


def _numbers(values, where, length=None, minimum=2, positive=False):
    if not isinstance(values, list) or len(values) < minimum:
        raise ParamsError(f"{where} needs a list of at least {minimum} numbers")
    if length is not None and len(values) != length:
        raise ParamsError(f"{where} has {len(values)} entries, expected {length}")
    return [_number(value, f"{where}[{index}]", positive) for index, value in enumerate(values)]


def _increasing(values, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParamsError(f"{where} does not increase")


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(params, groups=None):
    """Raise ParamsError unless params holds every key the model reads, with sane values.

    groups limits the check to some groups (a mismatch sample fits the DTC
    and the pump alone).
    """
    if not isinstance(params, dict):
        raise ParamsError("the parameters are not a mapping")
    if groups is not None:
        return _check_groups(params, groups)
    for group, keys in REQUIRED.items():
        if not isinstance(params.get(group), dict):
            raise ParamsError(f"parameters have no group {group}")
        for key in keys:
            if key not in params[group]:
                raise ParamsError(f"parameters have no {group}.{key}")
    for key in ("corner", "vdd", "temp"):
        if key not in params:
            raise ParamsError(f"parameters have no {key}")
    _number(params["vdd"], "vdd", positive=True)

    _check_groups(params, ("ring", "dtc", "cp", "bbpd", "pump_pulse"))

    for key in REQUIRED["lpf"]:
        _number(params["lpf"][key], f"lpf.{key}", positive=True)
    for key in REQUIRED["delays"]:
        _number(params["delays"][key], f"delays.{key}")
    for key in REQUIRED["startup"]:
        _number(params["startup"][key], f"startup.{key}", positive=True)

    noise = params["noise"]
    for key in ("400", "600", "800"):
        ring_noise = noise["ring"].get(key) if isinstance(noise["ring"], dict) else None
        if not isinstance(ring_noise, dict) or "offset_hz" not in ring_noise or "dbc_hz" not in ring_noise:
            raise ParamsError(f"noise.ring.{key} needs offset_hz and dbc_hz")
        offsets = _numbers(ring_noise["offset_hz"], f"noise.ring.{key}.offset_hz", positive=True)
        _numbers(ring_noise["dbc_hz"], f"noise.ring.{key}.dbc_hz", length=len(offsets))
        _increasing(offsets, f"noise.ring.{key}.offset_hz")
    current = noise["cp_current_a2_hz"]
    if not isinstance(current, dict) or "white" not in current or "flicker_corner_hz" not in current:
        raise ParamsError("noise.cp_current_a2_hz needs white and flicker_corner_hz")
    _number(current["white"], "noise.cp_current_a2_hz.white")
    _number(current["flicker_corner_hz"], "noise.cp_current_a2_hz.flicker_corner_hz")
    _number(noise["dtc_jitter_s"], "noise.dtc_jitter_s")
    _number(noise["ref_buffer_jitter_s"], "noise.ref_buffer_jitter_s")
    return params


def _check_groups(params, groups):
    for group in groups:
        if not isinstance(params.get(group), dict):
            raise ParamsError(f"parameters have no group {group}")
        for key in REQUIRED[group]:
            if key not in params[group]:
                raise ParamsError(f"parameters have no {group}.{key}")
    if "ring" in groups:
        _check_ring(params["ring"])
    if "dtc" in groups:
        _check_dtc(params["dtc"])
    if "cp" in groups:
        _check_pump(params["cp"])
    if "pump_pulse" in groups:
        _check_pulse(params["pump_pulse"])
    if "bbpd" in groups:
        trims = _numbers(params["bbpd"]["trims"], "bbpd.trims", length=16)
        _numbers(params["bbpd"]["offset"], "bbpd.offset", length=len(trims))
    return params


def _check_ring(ring):
    _numbers(ring["f_preset"], "ring.f_preset", length=16, positive=True)
    _number(ring["preset_vctrl"], "ring.preset_vctrl", positive=True)
    if not isinstance(ring["curves"], dict) or not ring["curves"]:
        raise ParamsError("ring.curves holds no band")
    for band, curve in ring["curves"].items():
        if not str(band).isdigit() or not 0 <= int(band) <= 15:
            raise ParamsError(f"ring.curves has a band key {band!r}")
        if not isinstance(curve, dict) or "vctrl" not in curve or "freq" not in curve:
            raise ParamsError(f"ring.curves.{band} needs vctrl and freq")
        vctrl = _numbers(curve["vctrl"], f"ring.curves.{band}.vctrl", minimum=9)
        _numbers(curve["freq"], f"ring.curves.{band}.freq", length=len(vctrl), positive=True)
        _increasing(vctrl, f"ring.curves.{band}.vctrl")


def _check_dtc(dtc):
    _number(dtc["bypass_delay"], "dtc.bypass_delay")
    if not isinstance(dtc["trims"], dict) or not dtc["trims"]:
        raise ParamsError("dtc.trims holds no trim")
    for trim, table in dtc["trims"].items():
        if not isinstance(table, dict) or any(key not in table for key in ("codes", "delay", "full_scale")):
            raise ParamsError(f"dtc.trims.{trim} needs codes, delay and full_scale")
        codes = _numbers(table["codes"], f"dtc.trims.{trim}.codes")
        _numbers(table["delay"], f"dtc.trims.{trim}.delay", length=len(codes))
        _number(table["full_scale"], f"dtc.trims.{trim}.full_scale", positive=True)
        _increasing(codes, f"dtc.trims.{trim}.codes")
        if codes[0] > 0 or codes[-1] < 255:
            raise ParamsError(f"dtc.trims.{trim}.codes do not span 0 to 255")


def _check_pump(pump):
    codes = _numbers(pump["codes"], "cp.codes")
    _numbers(pump["current"], "cp.current", length=len(codes), positive=True)
    _increasing(codes, "cp.codes")
    vctrl = _numbers(pump["vctrl"], "cp.vctrl")
    _numbers(pump["mismatch"], "cp.mismatch", length=len(vctrl))
    _increasing(vctrl, "cp.vctrl")


def _check_pulse(pulse):
    _number(pulse["code"], "pump_pulse.code")
    _number(pulse["vctrl"], "pump_pulse.vctrl")
    _number(pulse["zero"], "pump_pulse.zero")
    skew = _numbers(pulse["skew"], "pump_pulse.skew")
    _increasing(skew, "pump_pulse.skew")
    _increasing(_numbers(pulse["charge"], "pump_pulse.charge", length=len(skew)), "pump_pulse.charge")


def load(source, groups=None):
    """Parameters from a dict or a JSON file, checked."""
    if isinstance(source, dict):
        return check(source, groups)
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise ParamsError(f"{source}: {error}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{source}: not JSON ({error})") from None
    return check(params, groups)
