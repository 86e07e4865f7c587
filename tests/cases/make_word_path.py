#!/usr/bin/env python3
"""Write word_path.json beside this script from the printed figures of lane runs.

Usage: make_word_path.py RUN_FOLDER... where each folder is the --out of one
`signoff sim signoff/kakrx.toml lane --corner CORNER --at fext_db=-28` run.
"""

import json
import re
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent
OUTPUT = CASES / "word_path.json"
FEXT_DB = -28.0

# printed by the lane bench, and the name each takes in the file
FIGURES = {
    "error_group_shift": "error_group_shift", "error_bit": "error_bit", "even_bit_parity": "even_bit_parity",
    "code_latency_ui": "latency_ui", "code_latency_ui_least": "latency_ui_least",
    "code_latency_words": "latency_words", "code_latency_words_least": "latency_words_least",
    "rotation": "rotation", "error_position": "error_position", "error_shift": "error_shift",
    "errors": "errors", "bits": "bits",
}
CORNERS = ("tt", "slow", "fast")


def printed_figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def lane_run(folder):
    """Corner and command log of the one lane run at FEXT_DB in a signoff sim folder."""
    runs = []
    for log in sorted((Path(folder) / "spec" / "lane").glob("*/command.log")):
        match = re.fullmatch(r"(\w+?)_fext_db_(-?[\d.]+)", log.parent.name)
        if match and float(match.group(2)) == FEXT_DB:
            runs.append((match.group(1), log))
    if len(runs) != 1:
        raise SystemExit(f"{folder}: {len(runs)} lane runs at {FEXT_DB:g} dB, one needed")
    return runs[0]


def word_path(log):
    printed = printed_figures(log)
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise SystemExit(f"{log}: not printed: {', '.join(missing)}")
    try:
        values = {key: int(printed[name]) for name, key in FIGURES.items()}
    except ValueError as error:
        raise SystemExit(f"{log}: {error}") from None
    if values["errors"] != 0:
        raise SystemExit(f"{log}: the run has {values['errors']} bit errors")
    return values


def main(folders):
    corners = {}
    for folder in folders:
        corner, log = lane_run(folder)
        if corner in corners:
            raise SystemExit(f"{corner} given twice")
        corners[corner] = word_path(log)
    if sorted(corners) != sorted(CORNERS):
        raise SystemExit(f"runs at {sorted(corners)}, not at {', '.join(CORNERS)}")

    body = {
        "runs": f"signoff sim signoff/kakrx.toml lane --corner CORNER --at fext_db={FEXT_DB:g} (schematic)",
        "corners": {corner: corners[corner] for corner in CORNERS},
    }
    text = json.dumps(body, indent=2)
    first = '{"generated": "by tests/cases/make_word_path.py from the lane runs below; do not edit",\n'
    OUTPUT.write_text(first + text[2:] + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    main(sys.argv[1:])
