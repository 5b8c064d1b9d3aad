# ============================================================================
# phases_post.py          Order and spacing of the eight output phases
# ============================================================================

import os
import sys

from benches.measure import MeasureError, phase_spacing, read_columns

PHASES = 8


def main(folder, vdd):
    for name in ("phases_800.txt", "phases_400.txt"):
        time, waves = read_columns(os.path.join(folder, name), PHASES)
        # the first quarter of the record is left for the buffers to settle
        settle = time[0] + 0.25 * (time[-1] - time[0])
        worst, ordered, period = phase_spacing(time, waves, vdd / 2, settle)
        print(f"phase_error_deg = {worst:.2f}")
        print(f"phase_order_ok = {int(ordered)}")
        print(f"phase_period_ps = {period * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ.get("SIGNOFF_VDD", "1.8")))
    except MeasureError as error:
        sys.exit(f"phases_post: {error}")
