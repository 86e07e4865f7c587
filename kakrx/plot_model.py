"""Statistical eye and bathtub of one model parameter set, for doc/.

python3 -m kakrx.plot_model PARAMETERS.json doc/stat_eye_slow.png doc/bathtub_slow.png   (make plots)
"""

import argparse
from pathlib import Path

from kakrx.model import codes, eye, parameters, plot


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", type=Path, help="parameter set written by the model bench")
    parser.add_argument("eye", type=Path)
    parser.add_argument("bathtub", type=Path)
    options = parser.parse_args(arguments)

    found = parameters.load(options.parameters)
    tap = codes.optimum(found).codes["tap"]
    # the map leaves out the CTLE offset that the stat_eye figure subtracts
    plot.statistical_eye(eye.eye_map(found, tap), options.eye,
                         title=f"Statistical eye, {found.corner}, tap {tap}, no CTLE offset")
    plot.bathtub(eye.bathtub(found, tap), options.bathtub, title=f"Bathtub, {found.corner}, tap {tap}, model")


if __name__ == "__main__":
    main()
