"""Layouts of several cells"""

import argparse
import importlib
import sys
from pathlib import Path

from biaswright import ROOT, design, outputs
from biaswright.layout.cell import FAILURES, draw, layout_outputs

CELLS = ("dda", "chopper", "cmfb", "integrator")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m biaswright.layout",
                                     description="Write the layouts of the cells, or none of them.")
    parser.add_argument("cells", nargs="+", choices=CELLS, metavar="cell")
    parser.add_argument("--design", default=str(ROOT / "designs" / "integrator.json"))
    parser.add_argument("--out", default="build/gds", help="folder of the layouts")
    args = parser.parse_args(argv)

    # Remove every cell's older layout first, and again when any cell fails,
    # so that no layout of an earlier design is left beside the new ones
    targets = {cell: Path(args.out) / f"{cell}.gds" for cell in args.cells}
    written = [path for out in targets.values() for path in layout_outputs(out)]
    outputs.remove(written)

    # Read the sizing once, then draw each cell
    step = "layouts"
    try:
        sizing = design.load(args.design)
        made_from = outputs.record(args.design)
        for cell, out in targets.items():
            step = cell
            print(f"{cell}: drawing from {args.design}")
            build = getattr(importlib.import_module(f"biaswright.layout.{cell}"), cell)
            draw(cell, build, sizing, out, made_from)
    except FAILURES as error:
        outputs.remove(written)
        print(f"{step}: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
