"""Differential return loss at the pads from the return_loss bench."""

import os
import sys
from pathlib import Path

from kakrx.frequency import worst_return_loss
from kakrx.waveform import read_wrdata

DATA_FILE = "return_loss_ac.txt"
BAND_EDGE_HZ = 5e9
REFERENCE_OHM = 100.0


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    freq, vectors = read_wrdata(Path(folder) / DATA_FILE, ["vpad", "ipad"])
    voltage, current = vectors["vpad"], vectors["ipad"]
    if (current == 0).any():
        raise ValueError(f"{DATA_FILE}: zero pad current")
    loss, where = worst_return_loss(freq, voltage / current, BAND_EDGE_HZ, REFERENCE_OHM)
    print(f"worst point at {where / 1e9:.3f} GHz")
    print(f"rl_min_db = {loss:.3f}")


if __name__ == "__main__":
    main()
