# ============================================================================
# loop.py          Behavioural loop run, N = 12, F = 0.25
# ============================================================================

import os
import sys
from pathlib import Path

from benches.loop import ROOT, BenchError, align, print_reversals, report, simulate
from benches.measure import MeasureError


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    body = (ROOT / "benches/behavioural/loop_beh.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = body.split("\n", 1)
    text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body])

    def run(ref_delay, stop, name):
        deck = text
        for old, new in ((".param ref_delay = 1.0003n", f".param ref_delay = {ref_delay:.6e}"),
                         ("tran 5p 6u 0 20p uic", f"tran 5p {stop:.6e} 0 20p uic"),
                         ("loop_beh.txt", f"{name}.txt")):
            if old not in deck:
                raise BenchError(f"benches/behavioural/loop_beh.sp no longer holds '{old}'")
            deck = deck.replace(old, new)
        return simulate(folder, deck, name)[1]

    def run_align(ref_delay):
        run(ref_delay, 60e-9, "align")
        return folder / "align.txt"

    ref_delay = align(run_align, vdd, 1.0003e-9)
    reversals = run(ref_delay, 6e-6, "loop_beh")
    print_reversals(reversals)
    report(folder, folder / "loop_beh.txt", vdd, "Behavioural loop, N = 12, F = 0.25", ref_delay)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError) as error:
        sys.exit(f"loop_beh: {error}")
