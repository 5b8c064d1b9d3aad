# ============================================================================
# loop.py          Behavioural loop run, N = 12, F = 0.25
# ============================================================================

import os
import re
import sys
from pathlib import Path

from benches.loop import ROOT, BenchError, print_reversals, report, simulate
from benches.measure import MeasureError

DECK = ROOT / "benches/behavioural/loop_beh.sp"

# The stand-in PFD resets up and dn together and the pump is an ideal
# current, icp (up - dn) / vdd, so the loop settles at zero phase error.
STATIC_ERROR = 0.0


def reference_delay(text):
    """The reference source's first falling edge, from the deck's ref_delay line."""
    match = re.search(r"(?m)^\.param ref_delay = ([0-9.]+)n$", text)
    if not match:
        raise BenchError(f"{DECK} has no '.param ref_delay = ...n' line")
    return float(match[1]) * 1e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    body = DECK.read_text().replace("$ROOT", str(ROOT))
    ref_delay = reference_delay(body)
    title, body = body.split("\n", 1)
    text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body])

    reversals = simulate(folder, text, "loop_beh")[1]
    print_reversals(reversals)
    report(folder, folder / "loop_beh.txt", vdd, STATIC_ERROR, "Behavioural loop, N = 12, F = 0.25", ref_delay)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, KeyError) as error:
        sys.exit(f"loop_beh: {error}")
