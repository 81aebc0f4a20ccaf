"""Chopper layout generator"""

import sys

import klayout.db as db

from biaswright import cells
from biaswright.layout import placement
from biaswright.layout.cell import CellGenerator, run

DUMMY = placement.DUMMY

ROUTE_ORDER = ["a", "b", "ya", "yb", "chop", "chop_b", "vss", "vdd"]

# The a side is the mirror image of the b side about the cell's axis
TOP_PORTS = ["a", "vdd", "b"]
BOTTOM_PORTS = ["ya", "chop", "vss", "chop_b", "yb"]

# One clock phase to a row, the a side left of the axis: MN1 (a to ya)
# mirrors MN2 (b to yb), MN3 (a to yb) mirrors MN4 (b to ya)
ROWS_N = [[DUMMY, "MN1", "MN2", DUMMY], [DUMMY, "MN3", "MN4", DUMMY]]
ROWS_P = [[DUMMY, "MP1", "MP2", DUMMY], [DUMMY, "MP3", "MP4", DUMMY]]


class Generator(CellGenerator):
    name = "chopper"
    instances = cells.CHOPPER
    ports = cells.CHOPPER_PORTS
    top_ports = TOP_PORTS
    bottom_ports = BOTTOM_PORTS
    route_order = ROUTE_ORDER
    port_spacing = 1.5

    def groups(self) -> list:
        return [
            ("nmos", [[self.row(self.expand(row), "MN1") for row in ROWS_N]]),
            ("pmos", [[self.row(self.expand(row), "MP1") for row in ROWS_P]]),
        ]


def chopper(sizing: dict) -> tuple[db.Layout, db.Cell]:
    generator = Generator.first_routed(sizing)
    return generator.layout, generator.top


def main(argv=None) -> int:
    return run("chopper", chopper, argv)


if __name__ == "__main__":
    sys.exit(main())
