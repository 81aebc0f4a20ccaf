"""Cell layout generator base"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from biaswright import cells, design, outputs
from biaswright.layout import devices, placement, rules, tech
from biaswright.layout.router import Router, RoutingError

RING = {"pmos": "ntap", "nmos": "ptap"}

PITCH = 0.5
STACK_GAP = 1.0
PORT_HALF = 0.1


class SizingError(ValueError):
    pass


def snap(value: float) -> float:
    return round(value / PITCH) * PITCH


def check_sizing(sizing, section: str) -> dict:
    """The devices of one cell's section, refused as the sizing reader refuses them."""
    try:
        return design.cell_devices(sizing, section)
    except design.DesignError as error:
        raise SizingError(str(error)) from None


class CellGenerator:
    """Rows of unit transistors in guard-ringed groups, routed on the project's grid."""

    name = ""
    instances: dict = {}
    ports: list = []
    top_ports: list = []
    bottom_ports: list = []
    route_order: list = []

    # Room for wires in um: around the cell, below each group's rows and
    # between groups. The first set that routes is kept. Below 1.5 um for the
    # last two together, an NWell comes too near the next group's ptap ring.
    spacings = [(1.5, 1.0, 0.5), (3.0, 3.0, 2.0)]
    port_spacing = 3.0

    def __init__(self, sizing: dict, spacing: int = 0):
        self.sizing = check_sizing(sizing, self.name)
        self.margin, self.ring_margin, self.group_gap = self.spacings[spacing]
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.layout.technology_name = devices.TECHNOLOGY
        devices.load_kit()
        self.top = self.layout.create_cell(self.name)
        self.units: dict[tuple, devices.Device] = {}
        self.placed: list[placement.Placed] = []
        self.group_units: list[tuple[str, list]] = []
        self.rings: list[tuple[str, list]] = []
        self.straps: list[tuple[str, db.DBox]] = []
        self.tied: set[int] = set()
        self.bridges: list[tuple[str, db.DBox]] = []
        self.bridged: set[int] = set()
        self.ports_at: dict[str, db.DPoint] = {}
        self.router: Router | None = None

    # Units and rows

    def unit(self, key: str, dummy: bool = False) -> devices.Device:
        entry = self.sizing[key]
        shape = (entry["type"], entry["w_um"], entry["l_um"], entry["ng"], dummy)
        if shape not in self.units:
            maker = devices.dummy if dummy else devices.mos
            self.units[shape] = maker(self.layout, entry["type"], entry["w_um"], entry["l_um"], entry["ng"])
        return self.units[shape]

    def units_of(self, name: str) -> int:
        return self.sizing[self.instances[name][0]]["units"]

    def row(self, names: list[str], reference: str) -> list[tuple[str, devices.Device]]:
        """Unit devices of a row of instance names, dummies drawn like the reference."""
        row = []
        for name in names:
            if name == placement.DUMMY:
                row.append((name, self.unit(self.instances[reference][0], dummy=True)))
            else:
                row.append((name, self.unit(self.instances[name][0])))
        return row

    def spread(self, names: list[str]) -> list[str]:
        return placement.interdigitate({name: self.units_of(name) for name in names})

    def expand(self, names: list[str]) -> list[str]:
        """Each instance as many times as it has units, in the given order; dummies once."""
        return [name for name in names for _ in range(1 if name == placement.DUMMY else self.units_of(name))]

    def wrap(self, names: list[str], reference: str, max_width: float) -> list[list[tuple[str, devices.Device]]]:
        """Fold a long mirror-symmetric row into rows no wider than max_width, each ending in dummies."""
        inner = [name for name in names if name != placement.DUMMY]
        unit = self.unit(self.instances[reference][0])
        per_row = max(2, int(max_width // unit.width) - 2)
        return [self.row([placement.DUMMY, *row, placement.DUMMY], reference) for row in placement.fold(inner, per_row)]

    # Placement

    def groups(self) -> list:
        """Guard-ringed groups from the bottom up, each a kind and stacks of rows side by side."""
        raise NotImplementedError

    def place(self) -> None:
        y = 0.0
        for kind, stacks in self.groups():
            box = self.place_group(kind, stacks, y)
            y = snap(box.top + self.group_gap)
        self.check_units()
        self.bridge_clock_gates()

    def bridge_clock_gates(self) -> None:
        """Join the gate bars of side-by-side units on one clock across the gap between them.

        A clock wire that reaches both bars would otherwise face an open
        notch between them, where another net could run beside it. The
        bridge is drawn in GatPoly as well as Metal1, so that it is part of
        the gates like the bars themselves.
        """
        clocks = set(self.clock_nets())
        ordered = sorted(self.placed, key=lambda placed: (placed.box().bottom, placed.box().left))
        spans: dict[int, list] = {}
        for left, right in zip(ordered, ordered[1:]):
            if placement.DUMMY in (left.name, right.name) or left.device.kind != right.device.kind:
                continue
            net = self.net_of(left, "g")
            if net not in clocks or self.net_of(right, "g") != net:
                continue
            if abs(left.box().right - right.box().left) > 1e-6 or abs(left.box().bottom - right.box().bottom) > 1e-6:
                continue
            (_, first), = left.device.terminals["g"]
            (_, second), = right.device.terminals["g"]
            first = first.transformed(left.trans)
            second = second.transformed(right.trans)
            if abs(first.center().y - second.center().y) > 1e-6:
                continue
            poly_half = tech.CONT_SIZE / 2 + tech.CONT_GATPOLY_ENCLOSURE
            self.top.shapes(tech.layer(self.layout, "Metal1")).insert(db.DBox(first.right, first.bottom, second.left, first.top))
            self.top.shapes(tech.layer(self.layout, "GatPoly")).insert(db.DBox(first.right, first.center().y - poly_half, second.left, first.center().y + poly_half))

            # Grow a chain of bridged bars from left to right
            span = spans.pop(id(left), None) or [net, first, []]
            span[1] = span[1] + second
            span[2] += [left, right]
            spans[id(right)] = span
        for net, box, members in spans.values():
            self.bridges.append((net, box))
            self.bridged.update(id(placed) for placed in members)

    def check_units(self) -> None:
        """Fail unless every instance is placed with exactly its number of units."""
        counts: dict[str, int] = {}
        for placed in self.placed:
            counts[placed.name] = counts.get(placed.name, 0) + 1
        for name in self.instances:
            if counts.get(name, 0) != self.units_of(name):
                raise placement.PlacementError(f"{self.name}: {name} has {counts.get(name, 0)} units placed, not {self.units_of(name)}")
        unknown = sorted(set(counts) - set(self.instances) - {placement.DUMMY})
        if unknown:
            raise placement.PlacementError(f"{self.name}: placed units of unknown instances {', '.join(unknown)}")

    def place_group(self, kind: str, stacks: list, y: float, x_centre: float = 0.0) -> db.DBox:
        """Place stacks of rows centred on x_centre from y up, ring them, and return the ring's outline."""
        y_start = y + self.ring_margin
        widths = [max(_row_width(row) for row in stack) for stack in stacks]
        x = snap(x_centre - (sum(widths) + STACK_GAP * (len(stacks) - 1)) / 2)
        group = []
        for stack, width in zip(stacks, widths):
            row_y = y_start
            for row in stack:
                group += placement.place_row(self.top, row, x + snap((width - _row_width(row)) / 2), row_y)
                row_y += max(device.height for _, device in row)
            x += width + STACK_GAP
        self.placed += group
        self.group_units.append((kind, group))

        inner = db.DBox()
        for placed in group:
            inner += placed.box()
        ring = devices.guard_ring(self.top, RING[kind], inner)
        outline = db.DBox()
        for _, shape in ring:
            outline += shape
        self.rings.append((cells.BULK[kind], ring))

        # Tie the dummies at the row ends to the ring
        for placed in group:
            if placed.name == placement.DUMMY:
                self.tie_dummy(placed, ring)
        return outline

    def tie_dummy(self, placed: placement.Placed, ring: list) -> None:
        """Join a dummy's gate bar to the ring on Metal1 when no other unit lies between them.

        On a narrow unit the dummy's end strips run right beside the grid
        nodes of its gate and source bars, so the router finds no node free to
        reach it. A dummy that is not tied here is left to the router.
        """
        _, bar = placed.device.terminals["x"][0]
        bar = bar.transformed(placed.trans)
        box = placed.box()
        _, left_side = ring[2]
        _, right_side = ring[3]
        candidates = [
            db.DBox(left_side.left, bar.bottom, bar.right, bar.top),
            db.DBox(bar.left, bar.bottom, right_side.right, bar.top),
        ]
        candidates.sort(key=lambda strap: strap.width())
        for strap in candidates:
            outside = [db.DBox(strap.left, strap.bottom, box.left, strap.top), db.DBox(box.right, strap.bottom, strap.right, strap.top)]
            clear = all(
                not _overlap(other.box(), piece)
                for other in self.placed if other is not placed
                for piece in outside if piece.width() > 0
            )
            if clear:
                self.top.shapes(tech.layer(self.layout, "Metal1")).insert(strap)
                self.straps.append((cells.BULK[placed.device.kind], strap))
                self.tied.add(id(placed))
                return

    # Routing

    def net_of(self, placed: placement.Placed, role: str) -> str:
        if placed.name == placement.DUMMY:
            return cells.BULK[placed.device.kind]
        _, drain, gate, source = self.instances[placed.name]
        return {"d": drain, "g": gate, "s": source}[role]

    def routing_area(self) -> db.DBox:
        box = self.top.dbbox()
        return db.DBox(
            snap(box.left - self.margin), snap(box.bottom - self.margin),
            snap(box.right + self.margin), snap(box.top + self.margin),
        )

    def make_router(self) -> Router:
        area = self.routing_area()
        router = Router(area, pitch=PITCH)

        # Add device metal as blockages of its own nets
        for placed in self.placed:
            for net, layer, shape in self.device_metal(placed):
                router.add_blockage(layer, shape, net)
            if id(placed) in self.tied:
                continue
            for role, shapes in placed.device.terminals.items():
                if role == "g" and id(placed) in self.bridged:
                    continue
                net = self.net_of(placed, role)
                router.add_pin(net, [(layer, shape.transformed(placed.trans)) for layer, shape in shapes])

        for net, ring in self.rings:
            router.add_pin(net, ring)
        for net, strap in self.straps:
            router.add_blockage("Metal1", strap, net)
        # Give the router each chain of bridged gate bars as one pin
        for net, bridge in self.bridges:
            router.add_pin(net, [("Metal1", bridge)])

        # Put the ports on Metal3 just inside the routing area
        for names, y in ((self.top_ports, area.top - PITCH), (self.bottom_ports, area.bottom + PITCH)):
            start = area.center().x - self.port_spacing * (len(names) - 1) / 2
            for index, name in enumerate(names):
                point = db.DPoint(snap(start + index * self.port_spacing), y)
                self.ports_at[name] = point
                router.add_port(name, "Metal3", point)
        return router

    def add_extra(self, router: Router) -> None:
        """Pins and blockages beyond the transistors and rings."""

    def route(self) -> Router:
        router = self.make_router()
        self.add_extra(router)

        # Shield the clocks
        for net in self.clock_nets():
            router.shield(net, shield_net="vss")

        router.route(self.route_order)
        router.draw(self.top)
        self.router = router
        return router

    def clock_nets(self) -> list[str]:
        nets = {net for _, drain, gate, source in self.instances.values() for net in (drain, gate, source)}
        return [net for net in cells.CLOCKS if net in nets]

    def device_metal(self, placed: placement.Placed):
        """Each merged Metal1 and Metal2 shape of a unit, with the net of the terminal it joins."""
        device = placed.device
        cache = getattr(device, "_metal", None)
        if cache is None:
            cache = _terminal_metal(self.layout, device)
            device._metal = cache
        for role, layer, shape in cache:
            net = self.net_of(placed, role) if role else None
            yield net, layer, shape.transformed(placed.trans)

    def label(self) -> None:
        missing = sorted(set(self.ports) - set(self.ports_at))
        if missing:
            raise RoutingError(f"{self.name}: ports without a place on an edge: {', '.join(missing)}")
        for name, point in self.ports_at.items():
            box = db.DBox(point.x - PORT_HALF, point.y - PORT_HALF, point.x + PORT_HALF, point.y + PORT_HALF)
            self.top.shapes(tech.layer(self.layout, "Metal3.pin")).insert(box)
            self.top.shapes(tech.layer(self.layout, "Metal3.text")).insert(db.DText(name, db.DTrans(point)))

    def build(self) -> tuple[db.Layout, db.Cell]:
        self.place()
        self.route()
        self.label()
        drop_unused_cells(self.layout, self.top)
        rules.attach_net_map(self.top, rules.cell_net_map(self))
        return self.layout, self.top

    @classmethod
    def first_routed(cls, sizing: dict) -> "CellGenerator":
        """The generator of the tightest spacing that routes."""
        failures = []
        for index in range(len(cls.spacings)):
            generator = cls(sizing, index)
            try:
                generator.build()
            except RoutingError as error:
                failures.append(str(error))
                continue
            return generator
        raise RoutingError(f"{cls.name}: no spacing routes; the last try: {failures[-1]}")


def drop_unused_cells(layout: db.Layout, top: db.Cell) -> None:
    """Delete units that were drawn but never placed, so that the layout has one top cell."""
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)


def _overlap(a: db.DBox, b: db.DBox) -> bool:
    both = a & b
    return not both.empty() and both.width() > 0 and both.height() > 0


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

    # Block vias of every net at the unit's own vias
    for polygon in via1.each():
        tagged.append((None, "Via1", polygon.bbox().to_dtype(layout.dbu)))
    return tagged


def _boxes(region: db.Region) -> list:
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]


def layout_outputs(out) -> list[Path]:
    """The layout of a cell and the files written beside it."""
    out = Path(out)
    return [out, outputs.side_path(out), rules.net_map_path(out)]


def write_layout(layout: db.Layout, top: db.Cell, out, made_from: dict) -> None:
    """Write the GDS, its record and its net map, each through a temporary file."""
    out = Path(out)
    with outputs.replacing(out) as partial:
        layout.write(str(partial))
    outputs.write_side(out, made_from)
    rules.write_net_map(top, rules.net_map_path(out), made_from)


def draw(name: str, build, sizing: dict, out, made_from: dict) -> None:
    layout, top = build(sizing)
    write_layout(layout, top, out, made_from)
    box = top.dbbox()
    print(f"{name}: {box.width():.1f} um x {box.height():.1f} um = {box.area():.0f} um2, written to {out}")


FAILURES = (ValueError, RuntimeError, RoutingError, OSError)


def run(name: str, build, argv=None) -> int:
    """Command line of a generator: read the sizing, draw the cell and write it, or write nothing."""
    parser = argparse.ArgumentParser(description=f"Write the {name} layout")
    parser.add_argument("--design", default="designs/integrator.json")
    parser.add_argument("--out", default=f"build/gds/{name}.gds")
    args = parser.parse_args(argv)

    # Remove an older layout first, so that a failed run leaves none to be signed off
    written = layout_outputs(args.out)
    outputs.remove(written)
    print(f"{name}: drawing from {args.design}")
    try:
        sizing = design.load(args.design)
        draw(name, build, sizing, args.out, outputs.record(args.design))
    except FAILURES as error:
        outputs.remove(written)
        print(f"{name}: failed: {error}", file=sys.stderr)
        return 1
    return 0
