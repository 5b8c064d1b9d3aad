# ============================================================================
# startup_post.py          Bias settling times from the start-up runs
# ============================================================================

import os
import sys

import numpy as np

from benches.measure import MeasureError, crossings, read_columns, settle_time


def read_finals(path):
    """The three settled currents, printed by ngspice as name = value lines."""
    try:
        with open(path) as file:
            lines = [line for line in file if line.strip()]
        finals = np.array([float(line.split("=")[1]) for line in lines])
    except (OSError, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if finals.shape != (3,) or not np.all(np.isfinite(finals)):
        raise MeasureError(f"{path}: expected the three settled currents")
    return finals


def main(folder, vdd):
    finals = read_finals(os.path.join(folder, "startup_final.txt"))

    # from en, and from every node at 0 V
    for name, figure in (("startup_en.txt", "bias_settle_us"), ("startup_zero.txt", "bias_zero_start_us")):
        time, (cp, dtc, thr, enable) = read_columns(os.path.join(folder, name), 4)
        edges = crossings(time, enable, vdd / 2)
        if edges.size == 0:
            raise MeasureError(f"{name}: en never rises")
        print(f"{figure} = {settle_time(time, (cp, dtc, thr), finals, edges[0]) * 1e6:.4f}")

    # supply ramp, timed from its start
    time, (cp, dtc, thr) = read_columns(os.path.join(folder, "startup_ramp.txt"), 3)
    print(f"bias_ramp_settle_us = {settle_time(time, (cp, dtc, thr), finals, 0.0) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
    except MeasureError as error:
        sys.exit(f"startup_post: {error}")
