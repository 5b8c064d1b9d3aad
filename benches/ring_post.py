# ============================================================================
# ring_post.py          Band figures from the ring bench's table
# ============================================================================

import os
import sys

from benches.measure import MeasureError, band_figures, read_band_rows


def main(folder):
    low, high, overlaps = band_figures(read_band_rows(os.path.join(folder, "ring_bands.txt")))
    print(f"f_low_mhz = {low / 1e6:.2f}")
    print(f"f_high_mhz = {high / 1e6:.2f}")
    for overlap in overlaps:
        print(f"overlap_pct = {overlap:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"ring_post: {error}")
