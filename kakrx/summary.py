"""One-line summary of a `signoff sim` run of the lane bench, for `make lane`.

Usage: python -m kakrx.summary SIM_OUTPUT RUNS

SIM_OUTPUT is what `signoff sim` printed and RUNS its folder of lane runs, which must hold
exactly one run with the lane script's own output (command.log). Exits 0 when the lane ran and printed its figures, whatever the rows say, and 1 when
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


def summary(output, log):
    values = figures(log)
    judged = rows(output)
    shown = ", ".join(f"{name} {values[name]:g}" for name in SHOWN if name in values)
    parts = [f"lane at tt: {shown}", f"rows met {len(judged['met'])}"]
    for status in ("missed", "not measured"):
        if judged[status]:
            parts.append(f"{status} {len(judged[status])} ({' '.join(judged[status])})")
        else:
            parts.append(f"{status} 0")
    return "; ".join(parts)


def run_log(runs):
    """The lane script's output in the one run folder under runs."""
    logs = sorted(Path(runs).glob("*/command.log"))
    if len(logs) != 1:
        raise SummaryError(f"{len(logs)} lane runs in {runs}, not one")
    return logs[0].read_text()


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m kakrx.summary SIM_OUTPUT RUNS", file=sys.stderr)
        return 2
    try:
        output = Path(arguments[0]).read_text()
        print(summary(output, run_log(arguments[1])))
    except (OSError, SummaryError) as error:
        print(f"lane did not run or printed no figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
