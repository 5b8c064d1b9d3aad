# ============================================================================
# results_table.py          README results table from a sign-off run
# ============================================================================
# Reads the rows of both configurations, the spec values that `signoff run`
# left in build/signoff/<name>/spec/values.csv and signoff/pending, and
# prints the README's results table in Markdown.
#
#     python3 doc/results_table.py build/signoff/gazestrobe/spec/values.csv

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")


class TableError(RuntimeError):
    pass


def rows(config=ROOT / "signoff/gazestrobe.toml"):
    """Every [[spec]] row of the configuration and its included limits, in order."""
    own = tomllib.loads(config.read_text())
    limits = tomllib.loads((ROOT / own["include"]).read_text())
    return limits.get("spec", []) + own.get("spec", [])


def corner_of(where):
    """The corner that a values.csv place names first."""
    match = re.match(r"\s*(\w+)", where)
    if not match or match.group(1) not in CORNERS:
        raise TableError(f"values.csv names no corner in {where!r}")
    return match.group(1)


def margin(row, value):
    """Distance from the nearer limit, negative when missed; a printed row has none."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else 0.0


def worst_by_corner(row, values):
    """{corner: value} with the value nearest to failing at each corner."""
    found = {}
    for corner, value in values:
        if corner not in found or margin(row, value) < margin(row, found[corner]):
            found[corner] = value
    return found


def read_values(path):
    table = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{path}: {line['row']} at {line['where']} has no number: {line['value']!r}")
            table.setdefault(line["row"], []).append((corner_of(line["where"]), value))
    return table


def pending_rows(path=ROOT / "signoff/pending"):
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip()]
    return {key.rsplit(":", 1)[1] for key in keys if key.startswith("gazestrobe:spec:")}


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        text = "printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def verdict(row, worst, pending):
    missed = [corner for corner in CORNERS if corner in worst and margin(row, worst[corner]) < 0]
    words = f"missed at {', '.join(missed)}" if missed else "met" if worst else "not measured"
    if row.get("stretch"):
        return words + " (stretch)"
    return words + (", pending" if row["name"] in pending else "")


def table(values, spec_rows, pending):
    lines = ["| Row | Limit | Unit | tt | ss_hot | ff_cold | Bench | Verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        worst = worst_by_corner(row, values.get(row["name"], []))
        cells = [f"{worst[corner]:.4g}" if corner in worst else "" for corner in CORNERS]
        lines.append("| " + " | ".join([row["name"], limit_text(row), row.get("unit", ""), *cells,
                                        row["figure"].split(".")[0], verdict(row, worst, pending)]) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/results_table.py build/signoff/gazestrobe/spec/values.csv")
    print(table(read_values(sys.argv[1]), rows(), pending_rows()))


if __name__ == "__main__":
    main()
