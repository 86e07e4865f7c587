"""CTLE peaking at 5 GHz over DC from the ctle bench."""

import os
import sys
from pathlib import Path

from kakrx.frequency import peaking_db
from kakrx.waveform import read_wrdata

DATA_FILE = "ctle_ac.txt"
PEAK_HZ = 5e9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    freq, vectors = read_wrdata(Path(folder) / DATA_FILE, ["vpad", "vout"])
    pad, out = vectors["vpad"], vectors["vout"]
    if (pad == 0).any():
        raise ValueError(f"{DATA_FILE}: zero pad voltage")

    # referred to the pads, so the termination's own roll-off is not counted as CTLE loss
    print(f"peaking_db = {peaking_db(freq, out / pad, PEAK_HZ):.3f}")


if __name__ == "__main__":
    main()
