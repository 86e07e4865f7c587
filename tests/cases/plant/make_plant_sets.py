"""Writes the logic bench's parameter sets tests/cases/plant/{typical,slow,fast}.json.

Run from the repository root after the model bench has run at all three corners:

    build/venv/bin/python tests/cases/plant/make_plant_sets.py RUN

where RUN is the folder that signoff wrote (for example build/signoff/kakrx from `signoff run`,
or the --out folder of `signoff sim signoff/kakrx.toml model --corner C`), holding
spec/model/CORNER/parameters.json. Each set is the model bench's own parameter set at its
corner, with a line that names where it came from. The logic bench cannot read the sets that
CI makes at each corner, so it trains on these; training on CI's own sets is judged in the
model bench.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from kakrx.model import parameters  # noqa: E402

FOLDER = Path(__file__).resolve().parent
CORNERS = {"typical": "tt", "slow": "slow", "fast": "fast"}


def source(run, corner):
    """The model bench's parameter set at a corner, from one or more run folders."""
    found = sorted(Path(run).glob(f"**/spec/model/{corner}/parameters.json"))
    if len(found) != 1:
        raise SystemExit(f"{run}: {len(found)} model parameter sets at {corner}, not one")
    return found[0]


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit(__doc__)
    for name, corner in CORNERS.items():
        path = source(arguments[0], corner)
        data = json.loads(path.read_text())
        where = path.resolve()
        where = where.relative_to(ROOT) if where.is_relative_to(ROOT) else where
        data["generator"] = (f"copied by tests/cases/plant/make_plant_sets.py from the model bench's "
                             f"parameter set at {corner} ({where}), for the logic bench")
        parameters.write(data, FOLDER / f"{name}.json")


if __name__ == "__main__":
    main(sys.argv[1:])
