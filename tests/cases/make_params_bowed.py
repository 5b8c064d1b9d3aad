# ============================================================================
# make_params_bowed.py          Typical fits with a bowed DTC table
# ============================================================================
# Writes params_bowed.json from params_tt.json. Every fitted trim keeps its
# ends, and its delay takes a further bow that falls fast over the short
# codes, the shape of the drawn core's INL, so that the chord over codes 0 to
# g lies about 1 % above the least-squares slope over the same codes.

import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

BOW_S   = -20e-12          # added bow at the long codes
BOW_TAU = 24.0             # codes


def bowed(codes, delay):
    codes = np.asarray(codes, float)
    delay = np.asarray(delay, float)
    shape = 1 - np.exp(-codes / BOW_TAU)
    bow = BOW_S * (shape - shape[-1] * codes / codes[-1])
    return (delay + bow).tolist()


def main():
    params = json.loads((HERE / "params_tt.json").read_text())
    for table in params["dtc"]["trims"].values():
        table["delay"] = bowed(table["codes"], table["delay"])
    params["about"] = ("params_tt.json with every DTC trim bowed by a further -20 ps over the short codes "
                       "(written by make_params_bowed.py)")
    (HERE / "params_bowed.json").write_text(json.dumps(params, indent=1))


if __name__ == "__main__":
    main()
