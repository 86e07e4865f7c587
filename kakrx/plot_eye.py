"""Eye plot at the even data latch input from a lane run folder.

python3 -m kakrx.plot_eye RUN_FOLDER doc/eye_tt.png "title" --instant-ps LATCH_INSTANT_PS
"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kakrx import lane, waveform


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path, help="lane run folder holding lane.dat")
    parser.add_argument("output", type=Path)
    parser.add_argument("title")
    parser.add_argument("--instant-ps", type=float, default=0.0,
                        help="the latch's sampling instant from its clock crossing, as the lane prints it")
    args = parser.parse_args(argv)

    time, data = waveform.read_wrdata(args.folder / "lane.dat", [lane.node("sep"), lane.node("sen"),
                                                                 lane.node("ck5p"), lane.node("ck5n")])
    signal = data[lane.node("sep")] - data[lane.node("sen")]
    edges = waveform.crossings(time, data[lane.node("ck5p")] - data[lane.node("ck5n")], 0.0, -1)
    edges = edges[(edges > lane.SETTLE) & (edges < time[-1] - lane.UI)] + args.instant_ps * 1e-12
    if len(edges) < 8:
        raise SystemExit("too few even sampling instants in the run")

    # one trace per even sample, 200 ps wide and centred on the latch's own sampling instant
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    for edge in edges:
        axes.plot(offsets * 1e12, np.interp(edge + offsets, time, signal) * 1e3, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the even latch's sampling instant (ps)")
    axes.set_ylabel("differential input (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
