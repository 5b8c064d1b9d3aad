# ============================================================================
# times_table.py          README bench-time table from a sign-off run
# ============================================================================
# A bench run is one folder spec/<bench>/<point> under a configuration's
# sign-off folder, or under a planted fault's. Its time is taken from the
# first to the last file written in it, on one core.
#
#     python3 doc/times_table.py build/signoff/gazestrobe build/signoff/gs_dtc_core

import sys
from pathlib import Path


class TimesError(RuntimeError):
    pass


def run_folders(top):
    """(label, point, folder) of every bench run under a sign-off folder."""
    found = []
    for folder in sorted(top.glob("**/spec/*/*")):
        if not folder.is_dir():
            continue
        bench, point = folder.parent.name, folder.name
        inside = folder.relative_to(top).parts
        label = bench
        if "faults" in inside:
            label = f"fault {inside[inside.index('faults') + 1]}"
        found.append((label, point, folder))
    if not found:
        raise TimesError(f"{top} holds no spec/<bench>/<point> run folder")
    return found


def span_minutes(folder):
    """Minutes from the first to the last file written in a run folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise TimesError(f"{folder} holds fewer than two files")
    return (max(times) - min(times)) / 60


def tally(runs):
    """{label: [runs, core-minutes, longest minutes, its point]} from (label, point, minutes)."""
    table = {}
    for label, point, minutes in runs:
        entry = table.setdefault(label, [0, 0.0, -1.0, ""])
        entry[0] += 1
        entry[1] += minutes
        if minutes > entry[2]:
            entry[2], entry[3] = minutes, point
    return table


def markdown(table, suffix=""):
    lines = []
    for label, (count, total, longest, point) in sorted(table.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {label}{suffix} | {count} | {total:.0f} | {longest:.0f} ({point}) |")
    return lines


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: python3 doc/times_table.py SIGNOFF_FOLDER [SIGNOFF_FOLDER ...]")
    lines = ["| Bench | Runs | Core-minutes | Longest run (min) |", "|---|---|---|---|"]
    total = 0.0
    for index, top in enumerate(map(Path, sys.argv[1:])):
        table = tally((label, point, span_minutes(folder)) for label, point, folder in run_folders(top))
        total += sum(entry[1] for entry in table.values())
        lines += markdown(table, "" if index == 0 else f" ({top.name} configuration)")
    lines.append(f"| total | | {total:.0f} | |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
