"""DDA layout generator."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from biaswright import design
from biaswright.layout import devices, placement, tech
from biaswright.layout.router import Router, RoutingError

PORTS = ["vdd", "vss", "ip", "in", "fp", "fn", "op", "on", "cmfb", "ibias"]

# instance: sizing key, drain, gate, source
INSTANCES = {
    "MB0": ("bias_diode", "ibias", "ibias", "vdd"),
    "MB1": ("bias_n", "vbn", "ibias", "vdd"),
    "MB3": ("bias_nc", "vbnc", "ibias", "vdd"),
    "MTI": ("tail_i", "tail_i", "ibias", "vdd"),
    "MTF": ("tail_f", "tail_f", "ibias", "vdd"),
    "MI1": ("pair_i", "fa", "ip", "tail_i"),
    "MI2": ("pair_i", "fb", "in", "tail_i"),
    "MF1": ("pair_f", "fb", "fp", "tail_f"),
    "MF2": ("pair_f", "fa", "fn", "tail_f"),
    "MP1": ("top", "pa", "cmfb", "vdd"),
    "MP2": ("top", "pb", "cmfb", "vdd"),
    "MP3": ("casc_p", "on", "vbpc", "pa"),
    "MP4": ("casc_p", "op", "vbpc", "pb"),
    "MB6": ("bias_pc", "vbpc", "vbpc", "vdd"),
    "MB2": ("bias_vbn", "vbn", "vbn", "vss"),
    "MB4": ("bias_vbnc", "vbnc", "vbnc", "vss"),
    "MB5": ("bias_mpc", "vbpc", "vbn", "vss"),
    "MN1": ("sink", "fa", "vbn", "vss"),
    "MN2": ("sink", "fb", "vbn", "vss"),
    "MC1": ("casc_n", "on", "vbnc", "fa"),
    "MC2": ("casc_n", "op", "vbnc", "fb"),
}

BULK = {"pmos": "vdd", "nmos": "vss"}
RING = {"pmos": "ntap", "nmos": "ptap"}

# Signal nets go first so that they take the short paths; supplies have many
# terminals close to their rings and route last.
ROUTE_ORDER = [
    "fa", "fb", "on", "op", "pa", "pb", "tail_i", "tail_f",
    "ip", "in", "fp", "fn", "ibias", "vbn", "vbnc", "vbpc", "cmfb", "vss", "vdd",
]

# Ports along the top and bottom edges, mirrored about the axis where they pair
TOP_PORTS = ["fn", "in", "ibias", "vdd", "ip", "fp"]
BOTTOM_PORTS = ["on", "cmfb", "vss", "op"]

PITCH = 0.5
GROUP_GAP = 2.0
STACK_GAP = 1.0
PORT_SPACING = 3.0
MARGIN = 3.0
MAX_ROW_WIDTH = 90.0


def _snap(value: float) -> float:
    return round(value / PITCH) * PITCH


class Generator:
    def __init__(self, sizing: dict):
        self.sizing = sizing["dda"]["devices"]
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.layout.technology_name = "sg13g2"
        devices.load_kit()
        self.top = self.layout.create_cell("dda")
        self.units: dict[tuple, devices.Device] = {}
        self.placed: list[placement.Placed] = []
        self.rings: list[tuple[str, list]] = []

    def unit(self, key: str, dummy: bool = False) -> devices.Device:
        entry = self.sizing[key]
        shape = (entry["type"], entry["w_um"], entry["l_um"], entry["ng"], dummy)
        if shape not in self.units:
            maker = devices.dummy if dummy else devices.mos
            self.units[shape] = maker(self.layout, entry["type"], entry["w_um"], entry["l_um"], entry["ng"])
        return self.units[shape]

    def units_of(self, name: str) -> int:
        return self.sizing[INSTANCES[name][0]]["units"]

    def row(self, names: list[str], reference: str) -> list[tuple[str, devices.Device]]:
        """Turn a row of instance names and dummies into unit devices."""
        row = []
        for name in names:
            if name == placement.DUMMY:
                row.append((name, self.unit(INSTANCES[reference][0], dummy=True)))
            else:
                row.append((name, self.unit(INSTANCES[name][0])))
        return row

    def groups(self) -> list[tuple[str, list[list[list[tuple[str, devices.Device]]]]]]:
        """Guard-ringed groups from the bottom of the block up; each holds stacks of rows side by side."""
        pair_i = placement.common_centroid("MI1", "MI2", self.units_of("MI1"))
        pair_f = placement.common_centroid("MF1", "MF2", self.units_of("MF1"))
        return [
            ("pmos", [[
                self.row(self.spread(["MP1", "MP2"]), "MP1"),
                self.row(self.spread(["MP3", "MP4"]), "MP3") + self.row(["MB6"], "MB6"),
            ]]),
            ("nmos", [[
                *self.wrap(self.spread(["MN1", "MN2", "MB2", "MB5"]), "MN1"),
                self.row(self.spread(["MC1", "MC2"]), "MC1") + self.row(["MB4"], "MB4"),
            ]]),
            # the tail mirrors sit above the input pair and the feedback pair
            # beside it, all in one well at vdd
            ("pmos", [
                [self.row(row, "MI1") for row in pair_i] + self.wrap(self.spread(["MB0", "MB1", "MB3", "MTI", "MTF"]), "MB0"),
                [self.row(row, "MF1") for row in pair_f],
            ]),
        ]

    def spread(self, names: list[str]) -> list[str]:
        return placement.interdigitate({name: self.units_of(name) for name in names})

    def wrap(self, names: list[str], reference: str) -> list[list[tuple[str, devices.Device]]]:
        """Cut a long interdigitated row into rows of about the width of the widest pair row."""
        inner = [name for name in names if name != placement.DUMMY]
        unit = self.unit(INSTANCES[reference][0])
        per_row = max(2, int(MAX_ROW_WIDTH // unit.width) - 2)
        count = -(-len(inner) // per_row)
        size = -(-len(inner) // count)
        rows = []
        for start in range(0, len(inner), size):
            chunk = [placement.DUMMY, *inner[start:start + size], placement.DUMMY]
            rows.append(self.row(chunk, reference))
        return rows

    def place(self) -> None:
        y = 0.0
        for kind, stacks in self.groups():
            ring_margin = 3.0
            y_start = y + ring_margin
            widths = [max(_row_width(row) for row in stack) for stack in stacks]
            x = _snap(-(sum(widths) + STACK_GAP * (len(stacks) - 1)) / 2)
            group = []
            for stack, width in zip(stacks, widths):
                row_y = y_start
                for row in stack:
                    group += placement.place_row(self.top, row, x + _snap((width - _row_width(row)) / 2), row_y)
                    row_y += max(device.height for _, device in row)
                x += width + STACK_GAP
            self.placed += group
            inner = db.DBox()
            for placed in group:
                inner += placed.box()
            ring = devices.guard_ring(self.top, RING[kind], inner)
            ring_box = db.DBox()
            for _, box in ring:
                ring_box += box
            self.rings.append((BULK[kind], ring))
            y = _snap(ring_box.top + GROUP_GAP)

    def net_of(self, placed: placement.Placed, role: str) -> str:
        kind = placed.device.kind
        if placed.name == placement.DUMMY:
            return BULK[kind]
        _, drain, gate, source = INSTANCES[placed.name]
        return {"d": drain, "g": gate, "s": source}[role]

    def route(self) -> Router:
        box = self.top.dbbox()
        area = db.DBox(
            _snap(box.left - MARGIN), _snap(box.bottom - MARGIN),
            _snap(box.right + MARGIN), _snap(box.top + MARGIN),
        )
        router = Router(area, pitch=PITCH)

        # device metal as blockages of its own nets
        for placed in self.placed:
            for net, layer, shape in self.device_metal(placed):
                router.add_blockage(layer, shape, net)
            for role, shapes in placed.device.terminals.items():
                net = self.net_of(placed, role)
                router.add_pin(net, [(layer, shape.transformed(placed.trans)) for layer, shape in shapes])

        for net, ring in self.rings:
            router.add_pin(net, ring)

        # ports on Metal3 just inside the routing area
        self.ports = {}
        for names, y in ((TOP_PORTS, area.top - PITCH), (BOTTOM_PORTS, area.bottom + PITCH)):
            start = -PORT_SPACING * (len(names) - 1) / 2
            for index, name in enumerate(names):
                point = db.DPoint(_snap(start + index * PORT_SPACING), y)
                self.ports[name] = point
                router.add_port(name, "Metal3", point)

        router.route(ROUTE_ORDER)
        router.draw(self.top)
        return router

    def device_metal(self, placed: placement.Placed):
        """Give each merged Metal1 and Metal2 shape of a unit the net of the terminal it joins."""
        device = placed.device
        cache = getattr(device, "_metal", None)
        if cache is None:
            cache = _terminal_metal(self.layout, device)
            device._metal = cache
        for role, layer, shape in cache:
            net = self.net_of(placed, role) if role else None
            yield net, layer, shape.transformed(placed.trans)

    def label(self) -> None:
        for name, point in self.ports.items():
            half = 0.1
            box = db.DBox(point.x - half, point.y - half, point.x + half, point.y + half)
            self.top.shapes(tech.layer(self.layout, "Metal3.pin")).insert(box)
            self.top.shapes(tech.layer(self.layout, "Metal3.text")).insert(db.DText(name, db.DTrans(point)))


def _row_width(row: list) -> float:
    return sum(device.width for _, device in row)


def _terminal_metal(layout: db.Layout, device) -> list:
    """Merged metal of a unit cell, each piece tagged with the terminal role it belongs to."""
    via1 = db.Region(device.cell.begin_shapes_rec(tech.layer(layout, "Via1")))
    regions = {
        name: db.Region(device.cell.begin_shapes_rec(tech.layer(layout, name))).merged()
        for name in ("Metal1", "Metal2")
    }
    terminal_regions = {}
    for role, shapes in device.terminals.items():
        for layer, box in shapes:
            terminal_regions.setdefault((role, layer), db.Region()).insert(box.to_itype(layout.dbu))

    tagged = []
    for layer_name, region in regions.items():
        other = "Metal2" if layer_name == "Metal1" else "Metal1"
        for polygon in region.each():
            piece = db.Region(polygon)
            role = None
            for (terminal_role, terminal_layer), terminal in terminal_regions.items():
                if terminal_layer == layer_name and not (piece & terminal).is_empty():
                    role = terminal_role
                    break
                if terminal_layer == other and not (piece & via1 & terminal).is_empty():
                    role = terminal_role
                    break
            for box in _boxes(piece):
                tagged.append((role, layer_name, box.to_dtype(layout.dbu)))
    # vias block vias of every net, whatever metal they join
    for polygon in via1.each():
        tagged.append((None, "Via1", polygon.bbox().to_dtype(layout.dbu)))
    return tagged


def _boxes(region: db.Region) -> list:
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]


def dda(sizing: dict) -> tuple[db.Layout, db.Cell]:
    generator = Generator(sizing)
    generator.place()
    generator.route()
    generator.label()
    return generator.layout, generator.top


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the DDA layout")
    parser.add_argument("--design", default="designs/integrator.json")
    parser.add_argument("--out", default="build/gds/dda.gds")
    args = parser.parse_args(argv)

    sizing = design.load(args.design)
    out = Path(args.out)
    # a failed run must not leave an older layout behind to be signed off
    out.unlink(missing_ok=True)
    try:
        layout, top = dda(sizing)
    except RoutingError as error:
        print(f"dda: routing failed: {error}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"dda: {box.width():.1f} um x {box.height():.1f} um = {box.area():.0f} um2, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
