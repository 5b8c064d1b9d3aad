# ============================================================================
# ring_post.py          Band figures from the ring bench's table
# ============================================================================

import os
import sys

from benches.measure import MeasureError, band_figures, read_band_rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.6))
    for band in sorted({row[0] for row in rows}):
        points = sorted((vctrl, hertz) for number, vctrl, hertz in rows if number == band)
        axes.plot([point[0] for point in points], [point[1] / 1e6 for point in points], marker=".", linewidth=0.8)
    axes.axhspan(400, 800, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring tuning curves, bands 0 to 15, {os.environ.get('SIGNOFF_CORNER', '')}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(folder):
    rows = read_band_rows(os.path.join(folder, "ring_bands.txt"))
    low, high, overlaps = band_figures(rows)
    plot(rows, os.path.join(folder, "ring_bands.png"))
    print(f"f_low_mhz = {low / 1e6:.2f}")
    print(f"f_high_mhz = {high / 1e6:.2f}")
    for overlap in overlaps:
        print(f"overlap_pct = {overlap:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"ring_post: {error}")
