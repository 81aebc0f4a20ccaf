"""Lowest release of the brown-out monitor when the supply returns"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from ramp_trips import JUDGED_FROM_V, RecordError
from wrdata import read_columns

WAVE = "ramp_return_wave.txt"
COLUMNS = ["time", "v(vdd)", "v(por_n)"]


def return_start(supply: np.ndarray) -> int:
    """Index of the first point of the return, after the last point below the judged supply."""
    low = np.nonzero(supply < JUDGED_FROM_V)[0]
    powered = np.nonzero(supply >= JUDGED_FROM_V)[0]
    if powered.size == 0 or low.size == 0 or low[-1] < powered[0]:
        raise RecordError("the supply never drops below the judged level after the power-up")
    start = int(low[-1]) + 1
    if start >= supply.size:
        raise RecordError("the supply does not come back after the drop")
    return start


def figures(data: np.ndarray) -> dict:
    """The bench's figures; a figure that the record cannot give is left out."""
    time, supply, output = data.T
    start = return_start(supply)
    back = slice(start, None)
    released = output[back] > supply[back] / 2
    found = {}
    if np.any(released):
        found["lowest_release_v"] = float(np.min(supply[back][released]))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Print the lowest release of one return run.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        data = read_columns(Path(args.dir) / WAVE, COLUMNS, 10, RecordError)
        found = figures(data)
    except (RecordError, OSError) as error:
        print(f"ramp_return_trips: {error}", file=sys.stderr)
        return 1
    if "lowest_release_v" not in found:
        print("ramp_return_trips: por_n never rose above half the supply on the return; no release figure", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
