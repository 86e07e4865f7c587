"""One-line summary of a `signoff sim` run of the lane bench, for `make lane`.

Usage: python -m kakrx.summary SIM_OUTPUT RUNS

SIM_OUTPUT is what `signoff sim` printed and RUNS its folder of lane runs, one folder a run
(tt, and tt_fext_db_-22 for the crosstalk stretch row) with the lane script's own output in
command.log. Exits 0 when the lane ran and printed its figures, whatever the rows say, and 1 when
it did not run or printed no figures.
"""

import math
import re
import sys
from pathlib import Path

NEEDED = ("errors", "bits", "eye_schematic_mv")
SHOWN = ("errors", "bits", "eye_schematic_mv", "energy_pj")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
ROW = re.compile(r"^row (\S+), (met|missed|not measured|measured)\b", re.M)


class SummaryError(RuntimeError):
    """The lane did not run, or printed no figures."""


def figures(log):
    """The lane's printed figures by name; a needed one missing or not a number is an error."""
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if name in SHOWN and not math.isfinite(value):
            raise SummaryError(f"the lane printed {name} = {text!r}, not a number")
        found[name] = value
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise SummaryError(f"the lane printed no {', '.join(missing)}")
    return found


def rows(output):
    """Row names by status, from the row lines that `signoff sim` printed."""
    found = {"met": [], "missed": [], "not measured": [], "measured": []}
    for name, status in ROW.findall(output):
        found[status].append(name)
    if not any(found.values()):
        raise SummaryError("signoff sim printed no row")
    return found


def summary(output, logs):
    """The line for make lane, from the sim output and each run's log by run folder name."""
    if not logs:
        raise SummaryError("no lane run")
    judged = rows(output)
    parts = []
    for name, log in sorted(logs.items(), key=lambda item: (len(item[0]), item[0])):
        values = figures(log)
        shown = ", ".join(f"{figure} {values[figure]:g}" for figure in SHOWN if figure in values)
        where = re.sub(r"_([a-z_]+?)_(-?[0-9.]+)$", r" \1=\2", name)
        parts.append(f"lane at {where}: {shown}")
    parts.append(f"rows met {len(judged['met'])}")
    for status in ("missed", "not measured"):
        if judged[status]:
            parts.append(f"{status} {len(judged[status])} ({' '.join(judged[status])})")
        else:
            parts.append(f"{status} 0")
    return "; ".join(parts)


def run_logs(runs):
    """The lane script's output in every run folder under runs, by folder name."""
    return {log.parent.name: log.read_text() for log in sorted(Path(runs).glob("*/command.log"))}


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m kakrx.summary SIM_OUTPUT RUNS", file=sys.stderr)
        return 2
    try:
        output = Path(arguments[0]).read_text()
        print(summary(output, run_logs(arguments[1])))
    except (OSError, SummaryError) as error:
        print(f"lane did not run or printed no figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
