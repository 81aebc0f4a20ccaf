"""Integrator layout generator."""

import importlib
import sys

import klayout.db as db

from biaswright import cells, netlist
from biaswright.layout import devices, passives, placement, tech
from biaswright.layout.cell import run
from biaswright.layout.router import Router, RoutingError

NAME = "integrator"
PITCH = 0.5
GAP = 3.0
MARGIN = 3.0
PORT_SPACING = 3.0
PORT_HALF = 0.1
RAIL_WIDTH = 2.0
RAIL_GAP = 2.0

# Rows of blocks from the bottom up beside the capacitor array; R is the resistor row
ARRANGEMENTS = [
    [["XCM", "XDDA"], ["R", "XCF", "XCI"]],
    [["XDDA"], ["R", "XCF", "XCI", "XCM"]],
    [["XDDA", "XCM"], ["XCF", "XCI", "R"]],
    [["XDDA"], ["XCF", "XCI", "R"], ["XCM"]],
]

GENERATORS = {
    "dda": "biaswright.layout.dda",
    "chopper": "biaswright.layout.chopper",
    "cmfb": "biaswright.layout.cmfb",
}

# Straps of the capacitor array, in um from the bottom of each unit row, for
# the first and the second capacitor
BOTTOM_STRAPS = {0: 9.0, 1: 21.5}
TOP_STRAPS = {0: 9.0, 1: 21.5}
METAL4_STRAP = 1.0
TOPMETAL2_STRAP = 4.0
VIA4_STEP = 2.0
TOPVIA2_STEP = 2.0
BAR_OFFSET = {"Metal4": 1.5, "TopMetal2": 5.0}
STACK_PAD = 1.5

# Supplies route last, from every block to their rails
SUPPLIES = ["vss", "vdd"]


class LayoutError(ValueError):
    pass


def _snap(value: float) -> float:
    return round(value / PITCH) * PITCH


def _box(centre: db.DPoint, width: float, height: float) -> db.DBox:
    return db.DBox(centre.x - width / 2, centre.y - height / 2, centre.x + width / 2, centre.y + height / 2)


class Subcell:
    """A whole cell from another generator, with its port pieces found by their labels."""

    def __init__(self, layout: db.Layout, name: str, sizing: dict):
        if name not in GENERATORS:
            raise LayoutError(f"no generator for cell {name!r}")
        try:
            module = importlib.import_module(GENERATORS[name])
        except ImportError as error:
            raise LayoutError(f"the {name} generator cannot be loaded: {error}") from error
        source_layout, source = getattr(module, name)(sizing)

        # Copy the cell in, and read its port labels
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(source)
        self.name = name
        self.ports = _labels(layout, self.cell)
        missing = [port for port in cells.SUBCIRCUITS[name][0] if port not in self.ports]
        if missing:
            raise LayoutError(f"{name} has no label for port(s) {', '.join(missing)}")

        # Drop the subcell's own labels, so that only the top cell names nets once flattened
        for layer_index in layout.layer_indexes():
            for subcell in [self.cell.cell_index(), *self.cell.called_cells()]:
                shapes = layout.cell(subcell).shapes(layer_index)
                texts = [shape for shape in shapes.each() if shape.is_text()]
                for shape in texts:
                    shapes.erase(shape)
        box = self.cell.dbbox()
        self.width = box.width()
        self.height = box.height()
        self.origin = box.p1


def _labels(layout: db.Layout, cell: db.Cell) -> dict[str, db.DPoint]:
    """Port labels of a cell on the Metal3 text layer."""
    found = {}
    for shape in cell.shapes(tech.layer(layout, "Metal3.text")).each():
        if shape.is_text():
            found[shape.text_string] = shape.dtext.trans.disp.to_p()
    return found


class Generator:
    def __init__(self, sizing: dict):
        self.sizing = sizing
        integrator = sizing.get("integrator") if isinstance(sizing, dict) else None
        if not isinstance(integrator, dict):
            raise LayoutError("sizing has no integrator section")
        for key in ("r_segments", "c_units", "r_ohm", "c_f"):
            value = integrator.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise LayoutError(f"integrator.{key} is {value!r}")
        self.segments = integrator["r_segments"]
        self.units = integrator["c_units"]
        if int(self.segments) != self.segments or int(self.units) != self.units:
            raise LayoutError("integrator.r_segments and integrator.c_units must be whole numbers")
        self.segments = int(self.segments)
        self.units = int(self.units)
        self.unit_side = netlist.cmim_side(integrator["c_f"] / self.units)
        self.segment_length = netlist.rppd_length(integrator["r_ohm"] / self.segments)

        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.layout.technology_name = devices.TECHNOLOGY
        devices.load_kit()
        self.top = self.layout.create_cell(NAME)
        self.pins: list[tuple[str, list]] = []
        self.instances: dict[str, tuple[Subcell, db.DTrans]] = {}
        self.ports_at: dict[str, tuple[str, db.DPoint]] = {}

    # Units and blocks

    def draw(self, layer_name: str, box: db.DBox) -> None:
        self.top.shapes(tech.layer(self.layout, layer_name)).insert(box)

    def capacitor_array(self, columns: int = 8) -> db.DBox:
        """The CP and CN units in a common-centroid array with their plate straps; returns its outline."""
        unit = passives.cmim(self.layout, self.unit_side)
        pattern = placement.capacitor_array("CP", "CN", self.units, columns)
        step = unit.width
        rows = len(pattern)
        plates = {name: cells.CAPACITORS[name] for name in ("CP", "CN")}
        first_top, first_bottom = plates["CP"]
        second_top, second_bottom = plates["CN"]
        left = 0.0
        right = columns * step
        height = rows * step

        # Place the units row by row
        placed = []
        for row_index, row in enumerate(pattern):
            for column, name in enumerate(row):
                trans = db.DTrans(column * step, row_index * step)
                self.top.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
                placed.append((row_index, column, name, trans))

        # Join the bottom plates on Metal4 straps under each row, to a bar on each side
        bar_left = left - BAR_OFFSET["Metal4"]
        bar_right = right + BAR_OFFSET["Metal4"]
        straps: dict[str, list[db.DBox]] = {first_bottom: [], second_bottom: []}
        for row_index in range(rows):
            for slot, (net, bar_x) in enumerate(((first_bottom, bar_left), (second_bottom, bar_right))):
                y = row_index * step + BOTTOM_STRAPS[slot]
                far = right - 1.0 if slot == 0 else left + 1.0
                straps[net].append(db.DBox(min(bar_x, far), y - METAL4_STRAP / 2, max(bar_x, far), y + METAL4_STRAP / 2))
        for slot, (net, bar_x) in enumerate(((first_bottom, bar_left), (second_bottom, bar_right))):
            ys = [box.center().y for box in straps[net]]
            straps[net].append(db.DBox(bar_x - METAL4_STRAP / 2, min(ys) - METAL4_STRAP / 2, bar_x + METAL4_STRAP / 2, max(ys) + METAL4_STRAP / 2))
        for net, boxes in straps.items():
            for box in boxes:
                self.draw("Metal4", box)
            self.pins.append((net, [("Metal4", box) for box in boxes]))

        # Drop Via4 cuts from each unit's bottom plate onto its own strap
        (_, plate), = unit.terminals["bottom"]
        half = tech.CUT_RULES["Via4"][0] / 2
        for row_index, column, name, trans in placed:
            net = plates[name][1]
            slot = 0 if net == first_bottom else 1
            y = row_index * step + BOTTOM_STRAPS[slot]
            box = plate.transformed(trans)
            x = box.left + 1.0
            while x <= box.right - 1.0:
                self.draw("Via4", db.DBox(x - half, y - half, x + half, y + half))
                x += VIA4_STEP

        # Join the top plates on TopMetal2 straps over each row, to a bar on each side
        tm2_left = left - BAR_OFFSET["TopMetal2"]
        tm2_right = right + BAR_OFFSET["TopMetal2"]
        for slot, (net, bar_x) in enumerate(((first_top, tm2_left), (second_top, tm2_right))):
            ys = []
            for row_index in range(rows):
                y = row_index * step + TOP_STRAPS[slot]
                ys.append(y)
                far = right - 0.3 if slot == 0 else left + 0.3
                self.draw("TopMetal2", db.DBox(min(bar_x, far), y - TOPMETAL2_STRAP / 2, max(bar_x, far), y + TOPMETAL2_STRAP / 2))
            foot = db.DPoint(_snap(bar_x), _snap(ys[0]))
            self.draw("TopMetal2", db.DBox(bar_x - TOPMETAL2_STRAP / 2, min(ys) - TOPMETAL2_STRAP / 2, bar_x + TOPMETAL2_STRAP / 2, max(ys) + TOPMETAL2_STRAP / 2))
            passives.via_stack(self.top, foot, "Metal4", "TopMetal2")
            pad = _box(foot, STACK_PAD, STACK_PAD)
            self.draw("Metal4", pad)
            self.pins.append((net, [("Metal4", pad)]))

        # Drop TopVia2 cuts from each strap onto the top plates of its own net
        (_, top_plate), = unit.terminals["top"]
        size = tech.CUT_RULES["TopVia2"][0]
        enclosure = tech.CUT_RULES["TopVia2"][1]
        for row_index, column, name, trans in placed:
            net = plates[name][0]
            slot = 0 if net == first_top else 1
            y = row_index * step + TOP_STRAPS[slot]
            box = top_plate.transformed(trans)
            x = box.left + enclosure + size / 2 + 0.5
            while x <= box.right - enclosure - size / 2 - 0.5:
                self.draw("TopVia2", _box(db.DPoint(x, y), size, size))
                x += TOPVIA2_STEP

        outline = db.DBox(tm2_left - TOPMETAL2_STRAP / 2, 0.0, tm2_right + TOPMETAL2_STRAP / 2, height)
        return outline

    def resistors(self, x: float, y: float) -> db.DBox:
        """The two strings as one interleaved row of segments, dummies at the ends; returns its outline."""
        segment = passives.rppd(self.layout, netlist.RPPD_WIDTH_UM, self.segment_length)
        pattern = placement.interleave("RP", "RN", self.segments)
        row = placement.place_row(self.top, [(name, segment) for name in pattern], x, y)
        nets = {name: cells.resistor_nets(name, self.segments) for name in cells.RESISTORS}
        seen = {name: 0 for name in cells.RESISTORS}
        for placed in row:
            ends = {role: [(layer, box.transformed(placed.trans)) for layer, box in shapes] for role, shapes in placed.device.terminals.items()}
            if placed.name == placement.DUMMY:
                for shapes in ends.values():
                    self.pins.append(("vss", shapes))
                continue
            index = seen[placed.name]
            seen[placed.name] += 1
            start, end = nets[placed.name][index]

            # Alternate the ends so that each link joins neighbouring ends on one side
            first, second = ("a", "b") if index % 2 == 0 else ("b", "a")
            self.pins.append((start, ends[first]))
            self.pins.append((end, ends[second]))
        outline = db.DBox()
        for placed in row:
            outline += placed.box()
        return outline

    def subcell(self, cache: dict, name: str) -> Subcell:
        if name not in cache:
            cache[name] = Subcell(self.layout, name, self.sizing)
        return cache[name]

    def place_instance(self, instance: str, subcell: Subcell, x: float, y: float) -> db.DBox:
        """Put a subcell's lower left corner at (x, y)."""
        trans = db.DTrans(db.DVector(_snap(x - subcell.origin.x), _snap(y - subcell.origin.y)))
        self.top.insert(db.DCellInstArray(subcell.cell.cell_index(), trans))
        self.instances[instance] = (subcell, trans)
        return subcell.cell.dbbox().transformed(trans)

    def place(self) -> None:
        array = self.capacitor_array()

        # Run the supply rails down the channel beside the array
        self.rails = {}
        x = _snap(array.right + RAIL_GAP)
        for net in SUPPLIES:
            self.rails[net] = db.DBox(x, array.bottom, x + RAIL_WIDTH, array.top)
            x += RAIL_WIDTH + RAIL_GAP

        # Try each arrangement of the other blocks and keep the smallest die
        cache: dict[str, Subcell] = {}
        blocks = {name: self.subcell(cache, cell) for name, (cell, _) in cells.INTEGRATOR.items()}
        segment = passives.rppd(self.layout, netlist.RPPD_WIDTH_UM, self.segment_length)
        sizes = {name: (block.width, block.height) for name, block in blocks.items()}
        sizes["R"] = (segment.width * (2 * self.segments + 2), segment.height)
        x0 = _snap(x + GAP - RAIL_GAP)

        def extent(rows):
            width = max(sum(sizes[name][0] for name in row) + GAP * (len(row) - 1) for row in rows)
            height = sum(max(sizes[name][1] for name in row) for row in rows) + GAP * (len(rows) - 1)
            return width, height

        def die(rows):
            width, height = extent(rows)
            return (x0 + width - array.left) * max(height, array.height())

        rows = min(ARRANGEMENTS, key=die)
        y = array.bottom
        for row in rows:
            x = x0
            for name in row:
                if name == "R":
                    box = self.resistors(_snap(x), _snap(y))
                else:
                    box = self.place_instance(name, blocks[name], x, y)
                x = _snap(box.right + GAP)
            y = _snap(y + max(sizes[name][1] for name in row) + GAP)

    # Routing

    def nets_of(self, instance: str) -> dict[str, str]:
        cell, nets = cells.INTEGRATOR[instance]
        ports = cells.SUBCIRCUITS[cell][0]
        return dict(zip(ports, nets))

    def add_subcell(self, router: Router, instance: str) -> None:
        subcell, trans = self.instances[instance]
        nets = self.nets_of(instance)
        layout = self.layout
        box = subcell.cell.dbbox().transformed(trans)
        shift = trans.to_itype(layout.dbu)
        labels = {port: shift * point.to_itype(layout.dbu) for port, point in subcell.ports.items()}

        # Keep the top routes off the subcell's lower metals
        for name in ("Metal1", "Metal2"):
            router.add_blockage(name, box, None)

        # Make pins of the labelled Metal3 pieces and block the rest
        for name in ("Metal3", "Metal4"):
            region = db.Region(subcell.cell.begin_shapes_rec(tech.layer(layout, name))).merged()
            region.transform(shift)
            for polygon in region.each():
                net = None
                if name == "Metal3":
                    for port, point in labels.items():
                        if polygon.inside(point):
                            net = nets[port]
                            break
                pieces = [piece.bbox().to_dtype(layout.dbu) for piece in db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
                if net is None:
                    for piece in pieces:
                        router.add_blockage(name, piece, None)
                else:
                    router.add_pin(net, [(name, piece) for piece in pieces])

    def route(self) -> Router:
        box = self.top.dbbox()
        area = db.DBox(_snap(box.left - MARGIN), _snap(box.bottom - MARGIN), _snap(box.right + MARGIN), _snap(box.top + MARGIN))
        router = Router(area, pitch=PITCH)

        for instance in self.instances:
            self.add_subcell(router, instance)
        for net, shapes in self.pins:
            router.add_pin(net, shapes)

        # Tie the supplies to the wide rails, and label them there
        for net, rail in self.rails.items():
            self.draw("Metal3", rail)
            router.add_pin(net, [("Metal3", rail)])
            self.ports_at[net] = ("Metal3", db.DPoint(rail.center().x, rail.top - RAIL_WIDTH))

        # Put the other ports on the edge nearest their pins
        self.place_ports(router, area)

        for net in self.clock_nets():
            router.shield(net, shield_net="vss")
        router.route(self.route_order())
        router.draw(self.top)
        self.router = router
        return router

    def clock_nets(self) -> list[str]:
        nets = {net for _, nets in cells.INTEGRATOR.values() for net in nets}
        return [net for net in cells.CLOCKS if net in nets]

    def route_order(self) -> list[str]:
        nets = [net for _, nets in cells.INTEGRATOR.values() for net in nets]
        nets += [net for name in cells.RESISTORS for link in cells.resistor_nets(name, self.segments) for net in link]
        nets += [net for pair in cells.CAPACITORS.values() for net in pair]
        ordered = self.clock_nets() + [net for net in dict.fromkeys(nets) if net not in SUPPLIES]
        return list(dict.fromkeys(ordered)) + SUPPLIES

    def place_ports(self, router: Router, area: db.DBox) -> None:
        centres = {}
        for instance in self.instances:
            subcell, trans = self.instances[instance]
            for port, point in subcell.ports.items():
                net = self.nets_of(instance)[port]
                centres.setdefault(net, []).append(trans * point)
        for net, shapes in self.pins:
            for _, shape in shapes:
                centres.setdefault(net, []).append(shape.center())
        edges = {"bottom": [], "top": []}
        for net in cells.INTEGRATOR_PORTS:
            if net in SUPPLIES:
                continue
            points = centres.get(net)
            if not points:
                raise LayoutError(f"port {net} reaches no pin in the integrator")
            x = sum(point.x for point in points) / len(points)
            y = sum(point.y for point in points) / len(points)
            edge = "bottom" if y - area.bottom < area.top - y else "top"
            edges[edge].append((x, net))
        for edge, wanted in edges.items():
            y = area.bottom + PITCH if edge == "bottom" else area.top - PITCH
            last = area.left + 2 * PORT_SPACING
            for x, net in sorted(wanted):
                x = max(_snap(x), _snap(last + PORT_SPACING))
                if x > area.right - 2 * PORT_SPACING:
                    raise LayoutError(f"no room for port {net} on the {edge} edge")
                point = db.DPoint(x, y)
                router.add_port(net, "Metal3", point)
                self.ports_at[net] = ("Metal3", point)
                last = x

    def label(self) -> None:
        missing = [port for port in cells.INTEGRATOR_PORTS if port not in self.ports_at]
        if missing:
            raise LayoutError(f"ports without a label: {', '.join(missing)}")
        for net, (layer_name, point) in self.ports_at.items():
            self.draw(f"{layer_name}.pin", _box(point, 2 * PORT_HALF, 2 * PORT_HALF))
            self.top.shapes(tech.layer(self.layout, f"{layer_name}.text")).insert(db.DText(net, db.DTrans(point)))


def integrator(sizing: dict) -> tuple[db.Layout, db.Cell]:
    generator = Generator(sizing)
    generator.place()
    generator.route()
    generator.label()
    return generator.layout, generator.top


def main(argv=None) -> int:
    return run(NAME, integrator, argv)


if __name__ == "__main__":
    sys.exit(main())
