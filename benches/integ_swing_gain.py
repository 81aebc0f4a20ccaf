"""Output swing of the integrator from its DC sweep"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from wrdata import read_columns

SWEEP = "integ_swing.txt"
COLUMNS = ["v-sweep", "vout"]

# The swing ends where the incremental gain has fallen to this share of its peak
SHARE = 0.5


class SweepError(RuntimeError):
    pass


def read_sweep(path: Path) -> tuple:
    """Input and differential output of the sweep."""
    data = read_columns(path, COLUMNS, 5, SweepError)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SweepError(f"{path}: the input does not rise from point to point")
    return data[:, 0], data[:, 1]


def edge(output: np.ndarray, gain: np.ndarray, start: int, step: int, level: float) -> float:
    """Output where the gain first falls through level, walking from start in the direction of step."""
    k = start
    while 0 <= k + step < len(gain):
        if gain[k + step] <= level:
            share = (gain[k] - level) / (gain[k] - gain[k + step])
            return float(output[k] + share * (output[k + step] - output[k]))
        k += step
    side = "positive" if step > 0 else "negative"
    raise SweepError(f"the gain never falls to {SHARE:g} of its peak on the {side} side of the sweep")


def swing(sweep_input: np.ndarray, output: np.ndarray) -> dict:
    """Peak incremental gain, and the output on each side where the gain has fallen to half of it."""
    gain = np.gradient(output, sweep_input)
    peak = int(np.argmax(gain))
    if not gain[peak] > 0:
        raise SweepError("the output does not rise with the input anywhere in the sweep")
    level = SHARE * gain[peak]
    return {
        "swing_neg_v": edge(output, gain, peak, -1, level),
        "swing_pos_v": edge(output, gain, peak, 1, level),
        "swing_gain_db": 20 * math.log10(gain[peak]),
        "swing_peak_at_v": float(output[peak]),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the run (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("integ_swing_gain: no run folder; set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 1

    # Read the sweep and find both ends of the swing
    path = Path(args.dir) / SWEEP
    print(f"integ_swing_gain: reading {path}", flush=True)
    try:
        found = swing(*read_sweep(path))
    except SweepError as error:
        print(f"integ_swing_gain: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
