"""DDA layout generator"""

import sys

import klayout.db as db

from biaswright import cells
from biaswright.layout import placement
from biaswright.layout.cell import STACK_GAP, CellGenerator, run

# Signal nets go first so that they take the short paths; supplies have many
# terminals close to their rings and route last.
ROUTE_ORDER = [
    "fa", "fb", "sa", "sb", "qa", "qb", "on", "op", "pa", "pb", "tail_i", "tail_f",
    "ip", "in", "fp", "fn", "ibias", "vbn", "vbnc", "vbpc", "vtop", "cmfb",
    "chop", "chop_b", "vss", "vdd",
]

# Ports along the top and bottom edges, mirrored about the axis where they pair
TOP_PORTS = ["fn", "in", "ibias", "vdd", "ip", "fp"]
BOTTOM_PORTS = ["chop", "on", "cmfb", "vss", "vtop", "op", "chop_b"]

# Chopper switches in mirror order, those on the a side (sa, qa) left of the axis
SWITCHES_N = ["MSN1", "MSN4", "MSN3", "MSN2"]
SWITCHES_P = ["MSP1", "MSP4", "MSP3", "MSP2"]

MAX_ROW_WIDTH = 110.0


class Generator(CellGenerator):
    name = "dda"
    instances = cells.DDA
    ports = cells.DDA_PORTS
    top_ports = TOP_PORTS
    bottom_ports = BOTTOM_PORTS
    route_order = ROUTE_ORDER
    max_row_width = MAX_ROW_WIDTH

    def groups(self) -> list:
        pair_i = placement.common_centroid("MI1", "MI2", self.units_of("MI1"))
        pair_f = placement.common_centroid("MF1", "MF2", self.units_of("MF1"))
        inputs = [self.row(row, "MI1") for row in pair_i]
        feedback = [self.row(row, "MF1") for row in pair_f]
        diode = [self.row(self.expand(["MB6"]), "MB6")]
        room = self.max_row_width - _widest(inputs) - _widest(feedback) - _widest(diode) - 3 * STACK_GAP
        tails = self.wrap(self.spread(["MB0", "MB1", "MB3", "MTI", "MTF"]), "MB0", room)
        sources = self.wrap(self.spread(["MP1", "MB7", "MP2"]), "MP1", self.max_row_width)
        cascodes = self.split_around(self.spread(["MP3", "MP4"]), "MP3", SWITCHES_P)
        return [
            # the replica sits on both sides of the top sources, and what does
            # not fit beside them goes to both ends of the cascode row
            ("pmos", [self.around_cascodes(sources, cascodes)]),
            ("nmos", [[
                *self.wrap(self.spread(["MN1", "MN2", "MB2", "MB5", "MB8", "MB4"]), "MN1", self.max_row_width),
                self.split_around(self.spread(["MC1", "MC2"]), "MC1", SWITCHES_N),
            ]]),
            # the tail mirrors sit between the input pair and the feedback
            # pair, all in one well at vdd with the cascode bias diode
            ("pmos", [inputs, tails, feedback, diode]),
        ]

    def around_cascodes(self, sources: list, cascodes: list) -> list:
        """The rows of the top sources, the outermost one split to the ends of the cascode row when that fits."""
        if len(sources) < 2:
            return [*sources, cascodes]
        outer = sources[-1]
        inner = [placed for placed in outer if placed[0] != placement.DUMMY]
        half = len(inner) // 2
        merged = [outer[0], *inner[:half], *[unit for unit in cascodes if unit[0] != placement.DUMMY], *inner[half:], outer[-1]]
        if len(inner) % 2 or _widest([merged]) > _widest(sources[:-1]):
            return [*sources, cascodes]
        return [*sources[:-1], merged]

    def split_around(self, names: list[str], reference: str, middle: list[str]) -> list:
        """A row with the middle devices put in at its centre."""
        half = len(names) // 2
        return self.row(names[:half], reference) + self.row(self.expand(middle), middle[0]) + self.row(names[half:], reference)


def _widest(rows: list) -> float:
    return max(sum(device.width for _, device in row) for row in rows)


def dda(sizing: dict) -> tuple[db.Layout, db.Cell]:
    generator = Generator.first_routed(sizing)
    return generator.layout, generator.top


def main(argv=None) -> int:
    return run("dda", dda, argv)


if __name__ == "__main__":
    sys.exit(main())
