"""Switched-capacitor CMFB layout generator"""

import math
import sys

import klayout.db as db

from biaswright import cells
from biaswright.layout import devices, passives, placement, tech
from biaswright.layout.cell import PITCH, CellGenerator, SizingError, run, snap

DUMMY = placement.DUMMY

ROUTE_ORDER = [
    "tap", "tan", "tbp", "tbn", "op", "on", "cmfb", "vcm", "vbn",
    "ph1_b", "ph2_b", "ph1", "ph2", "vss", "vdd",
]

TOP_PORTS = ["op", "vcm", "vdd", "vbn", "on"]
BOTTOM_PORTS = ["ph1", "cmfb", "vss", "ph2"]

# One gate net to a row, the p side (tap, tbp) left of the axis and the n
# side mirrored on the right; each inverter sits with the switches of its phase
ROWS_N = [
    [DUMMY, "MS5N", "MS6N", "MI2N", "MS8N", "MS7N", DUMMY],
    [DUMMY, "MS1N", "MS2N", "MI1N", "MS4N", "MS3N", DUMMY],
]
ROWS_P = [
    [DUMMY, "MI1P", "MI2P", DUMMY],
    [DUMMY, "MS1P", "MS2P", "MS4P", "MS3P", DUMMY],
    [DUMMY, "MS5P", "MS6P", "MS8P", "MS7P", DUMMY],
]

# Each Cc is placed beside the NMOS group and its Cs above it, the two sides
# mirrored about the axis
CAP_SIDES = {"CC1": -1, "CS1": -1, "CC2": 1, "CS2": 1}
CAP_ROWS = [["CC1", "CC2"], ["CS1", "CS2"]]
CAP_GAP = 2.0
CAP_ROW_GAP = 1.0

# Via stacks on a capacitor's inner side, in um. The top plate's stack keeps
# the wide Metal5 spacing from the bottom plate, because its Metal5 pad is a
# different net.
_, _, _, TOPVIA1_BELOW, TOPVIA1_ABOVE = tech.CUT_RULES["TopVia1"]
TOP_STACK_OFFSET = tech.METAL5_WIDE_SPACE + TOPVIA1_BELOW / 2
TOPMETAL1_WIDTH = TOPVIA1_ABOVE
TAB_HALF = tech.CUT_RULES["Via4"][4] / 2
BOTTOM_STACK_DROP = 1.5


class Generator(CellGenerator):
    name = "cmfb"
    instances = cells.CMFB
    ports = cells.CMFB_PORTS
    top_ports = TOP_PORTS
    bottom_ports = BOTTOM_PORTS
    route_order = ROUTE_ORDER
    port_spacing = 2.0

    def __init__(self, sizing: dict, spacing: int = 0):
        super().__init__(sizing, spacing)
        integrator = sizing.get("integrator")
        if not isinstance(integrator, dict):
            raise SizingError("sizing has no object integrator")
        self.sides = {}
        for name, (key, _, _) in cells.CMFB_CAPS.items():
            value = integrator.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise SizingError(f"integrator.{key} is {value!r}")
            self.sides[name] = cells.cmim_side(value)
        self.caps: dict[str, tuple[db.DBox, db.DBox, db.DBox]] = {}
        self.cap_outlines: dict[str, db.DBox] = {}
        self.cap_rings: list[list] = []

    def groups(self) -> list:
        return [
            ("nmos", [[self.row(self.expand(row), "MS1N") for row in ROWS_N]]),
            ("pmos", [[self.row(self.expand(row), "MS1P") for row in ROWS_P]]),
        ]

    def place(self) -> None:
        super().place()
        block = self.top.dbbox()

        # Stack the capacitor rows from the bottom of the transistors up
        y = block.bottom
        for row in CAP_ROWS:
            height = 0.0
            for name in row:
                height = max(height, self.place_cap(name, block, y))
            y = snap(y + height + CAP_ROW_GAP)

        # Ring the capacitors of each side in a ptap tie to vss
        for side in sorted(set(CAP_SIDES.values())):
            inner = db.DBox()
            for name in CAP_SIDES:
                if CAP_SIDES[name] == side:
                    inner += self.cap_outlines[name]
            self.cap_rings.append(devices.guard_ring(self.top, "ptap", inner))

    def place_cap(self, name: str, block: db.DBox, y: float) -> float:
        """Draw one cap_cmim beside the block with its two via stacks; return its height."""
        unit = passives.cmim(self.layout, self.sides[name])
        side = CAP_SIDES[name]
        if side < 0:
            x = snap(block.left - CAP_GAP) - unit.width
        else:
            x = snap(block.right + CAP_GAP)
        self.top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(x, y)))
        self.cap_outlines[name] = db.DBox(x, y, x + unit.width, y + unit.height)
        _, top_plate = unit.terminals["top"][0]
        _, bottom_plate = unit.terminals["bottom"][0]
        top_plate = top_plate.moved(db.DVector(x, y))
        bottom_plate = bottom_plate.moved(db.DVector(x, y))
        mim = db.DBox(x, y, x + unit.width, y + unit.height).enlarged(-tech.MIM_METAL5_ENCLOSURE - tech.METAL5_WIDE_SPACE / 2)

        # Take the top plate out on TopMetal1 to a stack beside the bottom plate
        edge = bottom_plate.right if side < 0 else bottom_plate.left
        top_x = _away(edge + side * -TOP_STACK_OFFSET, -side)
        top_y = snap(top_plate.center().y)
        top_stack = passives.via_stack(self.top, db.DPoint(top_x, top_y), "Metal4", "TopMetal1")
        half = TOPMETAL1_WIDTH / 2
        strap = db.DBox(min(top_plate.center().x, top_x), top_y - half, max(top_plate.center().x, top_x), top_y + half)
        self.top.shapes(tech.layer(self.layout, "TopMetal1")).insert(strap)

        # Reach the bottom plate through a Metal5 tab below the top stack
        bottom_x = _away(edge - side * PITCH / 2, -side)
        bottom_y = top_y - BOTTOM_STACK_DROP
        if bottom_y - TAB_HALF < bottom_plate.bottom:
            raise SizingError(f"{name}: cap_cmim of {self.sides[name]:g} um is too small for its two via stacks")
        bottom_stack = passives.via_stack(self.top, db.DPoint(bottom_x, bottom_y), "Metal4", "Metal5")
        tab = db.DBox(min(edge, bottom_x), bottom_y - TAB_HALF, max(edge, bottom_x), bottom_y + TAB_HALF)
        self.top.shapes(tech.layer(self.layout, "Metal5")).insert(tab)

        self.caps[name] = (mim, top_stack["Metal4"], bottom_stack["Metal4"])
        return unit.height

    def add_extra(self, router) -> None:
        for ring in self.cap_rings:
            router.add_pin("vss", ring)
        for name, (mim, top_pad, bottom_pad) in self.caps.items():
            _, top_net, bottom_net = cells.CMFB_CAPS[name]
            router.add_pin(top_net, [("Metal4", top_pad)])
            router.add_pin(bottom_net, [("Metal4", bottom_pad)])

            # Keep wires from under the plates
            router.add_blockage("Metal4", mim, None)


def _away(value: float, direction: int) -> float:
    """Snap to the grid, rounding up for a positive direction and down for a negative one."""
    steps = round(value / PITCH, 6)
    return (math.ceil(steps) if direction > 0 else math.floor(steps)) * PITCH


def cmfb(sizing: dict) -> tuple[db.Layout, db.Cell]:
    generator = Generator.first_routed(sizing)
    return generator.layout, generator.top


def main(argv=None) -> int:
    return run("cmfb", cmfb, argv)


if __name__ == "__main__":
    sys.exit(main())
