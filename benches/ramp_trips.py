"""Trips of the brown-out monitor from one ramp record"""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from wrdata import read_columns

WAVE = "ramp_wave.txt"
COLUMNS = ["time", "v(vdd)", "v(por_n)", "v(xdut.e2)", "v(xdut.x)", "v(xdut.tap)"]

class RecordError(RuntimeError):
    pass


# No logic can read the output below this supply
JUDGED_FROM_V = 0.1


def crossings(time: np.ndarray, supply: np.ndarray, released: np.ndarray) -> list[tuple[int, bool]]:
    """Indices where the output changes state, with the new state."""
    changes = np.nonzero(np.diff(released.astype(int)))[0] + 1
    return [(int(index), bool(released[index])) for index in changes]


def figures(data: np.ndarray, r1_ohm: float) -> dict:
    """The bench's figures; a figure that the record cannot give is left out."""
    time, supply, output, emitter, collector, tap = data.T
    judged = supply >= JUDGED_FROM_V
    released = output > supply / 2
    found = {}
    if np.any(judged & released):
        found["lowest_release_v"] = float(np.min(supply[judged & released]))
    if np.any(judged & ~released):
        found["highest_assert_v"] = float(np.max(supply[judged & ~released]))

    # First release while the supply rises, first assertion after the peak
    peak = int(np.argmax(supply))
    for index, state in crossings(time, supply, judged & released):
        if state and index <= peak and "rise_v" not in found:
            found["rise_v"] = float(supply[index])
            found["core_ua"] = float(1e6 * emitter[index] / r1_ohm)
            found["q3_vcb_v"] = float(collector[index] - tap[index])
        if not state and index > peak and "fall_v" not in found and supply[index] >= JUDGED_FROM_V:
            found["fall_v"] = float(supply[index])
    if "rise_v" in found and "fall_v" in found:
        found["hysteresis_mv"] = 1e3 * (found["rise_v"] - found["fall_v"])
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Print the trips of one ramp run.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--design", default="designs/brownout.json")
    args = parser.parse_args(argv)
    try:
        monitor = json.loads(Path(args.design).read_text())["monitor"]
        r1_ohm = monitor["r_unit_ohm"] * monitor["r1_segments"]
        data = read_columns(Path(args.dir) / WAVE, COLUMNS, 10, RecordError)
    except (RecordError, OSError, KeyError, ValueError) as error:
        print(f"ramp_trips: {error}", file=sys.stderr)
        return 1
    found = figures(data, r1_ohm)
    if "lowest_release_v" not in found:
        print("ramp_trips: por_n never rose above half the supply; no release figure", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
