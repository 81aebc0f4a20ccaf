"""Integrator layout generator."""

import importlib
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from biaswright import cells
from biaswright.layout import devices, passives, placement, rules, tech
from biaswright.layout.cell import drop_unused_cells, run
from biaswright.layout.router import Router, RoutingError

NAME = "integrator"
PITCH = 0.5
MARGIN = 3.0
PORT_SPACING = 3.0
PORT_HALF = 0.1

# Room between blocks for the top-level wires, in um, and how many
# floorplans are routed, least die first, before the generator gives up
GAPS = [1.0, 2.0, 3.0]
TRIES = 6

# Longest side of the die over its shortest; a die that is long and thin
# saves little area and is hard to place
MAX_ASPECT = 3.0

GENERATORS = {
    "dda": "biaswright.layout.dda",
    "chopper": "biaswright.layout.chopper",
    "cmfb": "biaswright.layout.cmfb",
}

# Capacitor array straps. Each unit row has one strap of each capacitor on
# Metal4 under the bottom plates and on TopMetal2 over the top plates, at
# these fractions of the unit pitch; the first capacitor's straps end in bars
# on the left, the second's on the right.
STRAP_AT = (0.3, 0.7)
METAL4_STRAP = 1.0
TOPMETAL2_STRAP = 2.0
TOPMETAL2_SPACE = 2.0
VIA4_STEP = 2.0
TOPVIA2_STEP = 2.0
METAL4_BAR = 1.5
TOPMETAL2_BAR = 2.75
METAL4_END = 1.0
TOPMETAL2_END = 0.5
FOOT_DROP = 2.5
STACK_PAD = 1.5

# Room between resistor rows for the links of both rows, and the pitches
# of the segments in a row
ROW_GAP = 2.0
RESISTOR_PITCHES = [passives.PACKED_PITCH, passives.RESISTOR_PITCH]
BODY_CLEARANCE = 0.5

ROUTED_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4"]

SUPPLIES = ["vss", "vdd"]


class LayoutError(ValueError):
    pass


def _snap(value: float) -> float:
    return round(value / PITCH) * PITCH


def _snap_up(value: float) -> float:
    return math.ceil(round(value / PITCH, 6)) * PITCH


def _box(centre: db.DPoint, width: float, height: float) -> db.DBox:
    return db.DBox(centre.x - width / 2, centre.y - height / 2, centre.x + width / 2, centre.y + height / 2)


def build_source(name: str, sizing: dict) -> tuple[db.Layout, db.Cell]:
    """A whole cell drawn by its own generator."""
    if name not in GENERATORS:
        raise LayoutError(f"no generator for cell {name!r}")
    try:
        module = importlib.import_module(GENERATORS[name])
    except ImportError as error:
        raise LayoutError(f"the {name} generator cannot be loaded: {error}") from error
    return getattr(module, name)(sizing)


class Subcell:
    """A whole cell from another generator, with its port pieces found by their labels."""

    def __init__(self, layout: db.Layout, name: str, sizing: dict, source: tuple | None = None):
        _, source_cell = source if source is not None else build_source(name, sizing)

        # Copy the cell in, and read its port labels
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(source_cell)
        self.name = name
        self.ports = _labels(layout, self.cell)
        missing = [port for port in cells.SUBCIRCUITS[name][0] if port not in self.ports]
        if missing:
            raise LayoutError(f"{name} has no label for port(s) {', '.join(missing)}")
        self.net_map = rules.net_map_of(source_cell)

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


@dataclass
class Passive:
    """A capacitor array or the resistor strings, drawn in a cell of their own until placed."""

    cell: db.Cell
    option: object
    pins: list = field(default_factory=list)
    blockages: list = field(default_factory=list)

    @property
    def box(self) -> db.DBox:
        return self.cell.dbbox()


# Floorplan

def floorplans(shapes: dict[str, list[tuple[float, float, int]]], gap: float) -> list[tuple]:
    """Slicing floorplans of the blocks, least bounding box first.

    shapes gives each block its drawable (width, height, option) choices.
    A plan is a tree of ("leaf", width, height, name, option) and
    ("beside" or "above", width, height, first, second) nodes.
    """
    names = sorted(shapes)
    if not names or any(not options for options in shapes.values()):
        raise LayoutError("a floorplan needs every block with at least one shape")
    best: dict[int, list] = {}
    for index, name in enumerate(names):
        best[1 << index] = _pareto([(w, h, ("leaf", w, h, name, option)) for w, h, option in shapes[name]])
    full = (1 << len(names)) - 1
    for mask in range(1, full + 1):
        if mask in best:
            continue
        low = mask & -mask
        found = []
        part = (mask - 1) & mask
        while part:
            if part & low:
                rest = mask ^ part
                for wa, ha, a in best[part]:
                    for wb, hb, b in best[rest]:
                        width, height = wa + gap + wb, max(ha, hb)
                        found.append((width, height, ("beside", width, height, a, b)))
                        width, height = max(wa, wb), ha + gap + hb
                        found.append((width, height, ("above", width, height, a, b)))
            part = (part - 1) & mask
        best[mask] = _pareto(found)
    plans = [tree for _, _, tree in sorted(best[full], key=lambda item: (plan_area(item[2]), item[0]))]
    squat = [plan for plan in plans if max(plan[1], plan[2]) <= MAX_ASPECT * min(plan[1], plan[2])]
    return squat or plans


def _pareto(items: list) -> list:
    """The shapes that no other is both narrower and lower than."""
    kept = []
    for width, height, tree in sorted(items, key=lambda item: (item[0], item[1])):
        if kept and height >= kept[-1][1]:
            continue
        kept.append((width, height, tree))
    return kept


def plan_area(plan: tuple) -> float:
    return (plan[1] + 2 * MARGIN) * (plan[2] + 2 * MARGIN)


class Generator:
    def __init__(self, sizing: dict, sources: dict | None = None, gap: float = GAPS[0]):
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
        self.unit_side = cells.cmim_side(integrator["c_f"] / self.units)
        self.segment_length = cells.rppd_length(integrator["r_ohm"] / self.segments)
        self.sources = sources if sources is not None else {}
        self.gap = gap

        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.layout.technology_name = devices.TECHNOLOGY
        devices.load_kit()
        self.top = self.layout.create_cell(NAME)
        self.pins: list[tuple[str, list]] = []
        self.blockages: list[tuple[str, db.DBox, str | None]] = []
        self.instances: dict[str, tuple[Subcell, db.DTrans]] = {}
        self.ports_at: dict[str, tuple[str, db.DPoint]] = {}
        self.passives: dict[str, dict[int, Passive]] = {}
        self.blocks: dict[str, Subcell] = {}
        self.plan: tuple | None = None

    def draw(self, cell: db.Cell, layer_name: str, box: db.DBox) -> None:
        cell.shapes(tech.layer(self.layout, layer_name)).insert(box)

    # Capacitor array

    def capacitor_array(self, columns: int) -> Passive:
        """The CP and CN units in a common-centroid array with plate straps and a ptap ring, in a cell of its own."""
        unit = passives.cmim(self.layout, self.unit_side)
        pattern = placement.capacitor_array("CP", "CN", self.units, columns)
        step = unit.width
        rows = len(pattern)
        width = columns * step
        height = rows * step
        slots = [_snap(fraction * step) for fraction in STRAP_AT]
        (_, top_plate), = unit.terminals["top"]
        (_, bottom_plate), = unit.terminals["bottom"]
        cut, enclosure = tech.CUT_RULES["TopVia2"][:2]
        if slots[1] - slots[0] < TOPMETAL2_STRAP + TOPMETAL2_SPACE or slots[0] - TOPMETAL2_STRAP / 2 < top_plate.bottom:
            raise LayoutError(f"cap_cmim of {self.unit_side:g} um is too small for two plate straps")
        cell = self.layout.create_cell(f"capacitors_{columns}")
        result = Passive(cell, columns)

        # Place the units row by row
        placed = []
        for row_index, row in enumerate(pattern):
            for column, name in enumerate(row):
                trans = db.DTrans(column * step, row_index * step)
                cell.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
                placed.append((row_index, name, trans))

        # Strap each capacitor's plates row by row, to bars on its own side
        for slot, name in enumerate(("CP", "CN")):
            top_net, bottom_net = cells.CAPACITORS[name]
            side = -1 if slot == 0 else 1
            edge = 0.0 if slot == 0 else width
            far = width if slot == 0 else 0.0
            ys = [_snap(row_index * step + slots[slot]) for row_index in range(rows)]

            # Join the bottom plates on Metal4 under each row
            bar_x = edge + side * METAL4_BAR
            end = far + side * METAL4_END
            metal4 = [db.DBox(min(bar_x, end), y - METAL4_STRAP / 2, max(bar_x, end), y + METAL4_STRAP / 2) for y in ys]
            metal4.append(db.DBox(bar_x - METAL4_STRAP / 2, ys[0] - METAL4_STRAP / 2, bar_x + METAL4_STRAP / 2, ys[-1] + METAL4_STRAP / 2))
            for box in metal4:
                self.draw(cell, "Metal4", box)
            result.pins.append((bottom_net, [("Metal4", box) for box in metal4]))

            # Join the top plates on TopMetal2 over each row, down to a Metal4 pad below the first strap
            bar_x = edge + side * TOPMETAL2_BAR
            end = far + side * TOPMETAL2_END
            foot = db.DPoint(_snap(bar_x), _snap(ys[0] - FOOT_DROP))
            for y in ys:
                self.draw(cell, "TopMetal2", db.DBox(min(foot.x, end), y - TOPMETAL2_STRAP / 2, max(foot.x, end), y + TOPMETAL2_STRAP / 2))
            self.draw(cell, "TopMetal2", db.DBox(foot.x - TOPMETAL2_STRAP / 2, foot.y - TOPMETAL2_STRAP / 2, foot.x + TOPMETAL2_STRAP / 2, ys[-1] + TOPMETAL2_STRAP / 2))
            passives.via_stack(cell, foot, "Metal4", "TopMetal2")
            pad = _box(foot, STACK_PAD, STACK_PAD)
            self.draw(cell, "Metal4", pad)
            result.pins.append((top_net, [("Metal4", pad)]))

        # Drop the cuts of each unit onto its own straps
        half = tech.CUT_RULES["Via4"][0] / 2
        for row_index, name, trans in placed:
            slot = 0 if name == "CP" else 1
            y = _snap(row_index * step + slots[slot])
            box = bottom_plate.transformed(trans)
            x = box.left + 1.0
            while x <= box.right - 1.0:
                self.draw(cell, "Via4", db.DBox(x - half, y - half, x + half, y + half))
                x += VIA4_STEP
            box = top_plate.transformed(trans)
            x = box.left + enclosure + cut / 2 + 0.5
            while x <= box.right - enclosure - cut / 2 - 0.5:
                self.draw(cell, "TopVia2", _box(db.DPoint(x, y), cut, cut))
                x += TOPVIA2_STEP

        # Ring the units in a ptap tie
        ring = devices.guard_ring(cell, "ptap", db.DBox(0, 0, width, height))
        result.pins.append(("vss", ring))

        # Keep every other wire from under the plates; the straps are reached at their bars
        for layer in ROUTED_LAYERS:
            result.blockages.append((layer, db.DBox(0, 0, width, height), None))
        return result

    # Resistor strings

    def resistors(self, rows: int, pitch: float = passives.PACKED_PITCH) -> Passive:
        """The two strings interleaved in rows with dummies at the row ends and a ptap ring, in a cell of their own.

        Each string runs along a row and back along the next, so that a row
        of an odd number of segments ends next to the start of the row above.
        """
        segment = passives.rppd(self.layout, cells.RPPD_WIDTH_UM, self.segment_length, pitch)
        pattern = placement.interleave_rows("RP", "RN", self.segments, rows)
        cell = self.layout.create_cell(f"resistors_{rows}_{round(pitch * 1000)}n")
        result = Passive(cell, (rows, pitch))
        placed_rows = []
        row_step = _snap_up(segment.height + ROW_GAP)
        for row_index, row in enumerate(pattern):
            y = row_index * row_step
            placed_rows.append(placement.place_row(cell, [(name, segment) for name in row], 0.0, y))
            if passives.rppd_packed(segment):
                passives.join_rppd_row(cell, segment, 0.0, len(row) * segment.width, y)
        inner = db.DBox()
        for row in placed_rows:
            for placed in row:
                inner += placed.box()
        # Keep the ring's pSD clear of the EXTBlock, which reaches the outline of a packed segment
        if passives.rppd_packed(segment):
            inner = inner.enlarged(PITCH, 0)
        ring = devices.guard_ring(cell, "ptap", inner)
        result.pins.append(("vss", ring))
        _, left_side = ring[2]
        _, right_side = ring[3]

        nets = {name: cells.resistor_nets(name, self.segments) for name in cells.RESISTORS}
        per_row = self.segments // rows
        for row_index, row in enumerate(placed_rows):
            # Tie both ends of each dummy to the ring side beside it
            for placed, side in ((row[0], left_side), (row[-1], right_side)):
                for shapes in placed.device.terminals.values():
                    for layer, bar in shapes:
                        bar = bar.transformed(placed.trans)
                        strap = db.DBox(min(side.left, bar.left), bar.bottom, max(side.right, bar.right), bar.top)
                        self.draw(cell, layer, strap)
                        result.blockages.append((layer, strap, "vss"))

            # Keep every wire from over the resistor bodies; the links run beyond their ends
            (_, lower), = row[0].device.terminals["a"]
            (_, upper), = row[0].device.terminals["b"]
            y = row[0].trans.disp.y
            body = db.DBox(row[0].box().left, y + lower.top + BODY_CLEARANCE, row[-1].box().right, y + upper.bottom - BODY_CLEARANCE)
            for layer in ROUTED_LAYERS:
                result.blockages.append((layer, body, None))

            # Link each string's segments in order, alternating their ends
            for name in cells.RESISTORS:
                mine = [placed for placed in row if placed.name == name]
                if row_index % 2:
                    mine.reverse()
                for position, placed in enumerate(mine):
                    start, end = nets[name][row_index * per_row + position]
                    first, second = ("a", "b") if position % 2 == 0 else ("b", "a")
                    ends = {role: [(layer, box.transformed(placed.trans)) for layer, box in shapes] for role, shapes in placed.device.terminals.items()}
                    result.pins.append((start, ends[first]))
                    result.pins.append((end, ends[second]))
        return result

    # Blocks and floorplan

    def subcell(self, cell: str) -> Subcell:
        if cell not in self.blocks:
            if cell not in self.sources:
                self.sources[cell] = build_source(cell, self.sizing)
            self.blocks[cell] = Subcell(self.layout, cell, self.sizing, self.sources[cell])
        return self.blocks[cell]

    def shapes(self) -> dict[str, list[tuple[float, float, int]]]:
        """Every block's choices of shape for the floorplan."""
        self.passives = {
            "C": {columns: self.capacitor_array(columns) for columns in placement.array_columns(self.units)},
            "R": {(rows, pitch): self.resistors(rows, pitch) for rows in placement.string_rows(self.segments) for pitch in RESISTOR_PITCHES},
        }
        shapes = {}
        for name, options in self.passives.items():
            if not options:
                raise LayoutError(f"no common-centroid arrangement of {name} exists")
            shapes[name] = [(passive.box.width(), passive.box.height(), option) for option, passive in options.items()]
        for instance, (cell, _) in cells.INTEGRATOR.items():
            block = self.subcell(cell)
            shapes[instance] = [(block.width, block.height, 0)]
        return shapes

    def plans(self) -> list[tuple]:
        return floorplans(self.shapes(), self.gap)

    def place(self, plan: tuple) -> None:
        self.plan = plan
        self._place(plan, 0.0, 0.0)

        # Drop the passive choices that were not taken
        for options in self.passives.values():
            for passive in options.values():
                if passive.cell.parent_cells() == 0:
                    self.layout.delete_cell(passive.cell.cell_index())

    def _place(self, node: tuple, x: float, y: float) -> None:
        kind, width, height, first, second = node
        if kind == "leaf":
            if first in self.passives:
                self.place_passive(self.passives[first][second], x, y)
            else:
                self.place_instance(first, self.subcell(cells.INTEGRATOR[first][0]), x, y)
            return
        self._place(first, x, y)
        if kind == "beside":
            self._place(second, _snap_up(x + first[1] + self.gap), y)
        else:
            self._place(second, x, _snap_up(y + first[2] + self.gap))

    def place_passive(self, passive: Passive, x: float, y: float) -> None:
        """Put a passive block's lower left corner at (x, y) and flatten it into the top cell."""
        box = passive.box
        shift = db.DTrans(db.DVector(_snap(x - box.left), _snap(y - box.bottom)))
        instance = self.top.insert(db.DCellInstArray(passive.cell.cell_index(), shift))
        instance.flatten(1)
        for net, shapes in passive.pins:
            self.pins.append((net, [(layer, shape.transformed(shift)) for layer, shape in shapes]))
        for layer, shape, net in passive.blockages:
            self.blockages.append((layer, shape.transformed(shift), net))

    def place_instance(self, instance: str, subcell: Subcell, x: float, y: float) -> db.DBox:
        """Put a subcell's lower left corner at (x, y)."""
        trans = db.DTrans(db.DVector(_snap(x - subcell.origin.x), _snap(y - subcell.origin.y)))
        self.top.insert(db.DCellInstArray(subcell.cell.cell_index(), trans))
        self.instances[instance] = (subcell, trans)
        return subcell.cell.dbbox().transformed(trans)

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
        for layer, shape, net in self.blockages:
            router.add_blockage(layer, shape, net)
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
        """Put each port on the top or bottom edge, over the middle of its pins."""
        centres: dict[str, list] = {}
        for instance in self.instances:
            subcell, trans = self.instances[instance]
            for port, point in subcell.ports.items():
                net = self.nets_of(instance)[port]
                centres.setdefault(net, []).append(trans * point)
        for net, shapes in self.pins:
            for _, shape in shapes:
                centres.setdefault(net, []).append(shape.center())
        edges: dict[str, list] = {"bottom": [], "top": []}
        for net in cells.INTEGRATOR_PORTS:
            points = centres.get(net)
            if not points:
                raise LayoutError(f"port {net} reaches no pin in the integrator")
            x = sum(point.x for point in points) / len(points)
            y = sum(point.y for point in points) / len(points)
            edge = "bottom" if y - area.bottom < area.top - y else "top"
            edges[edge].append((x, net))

        low = area.left + 2 * PORT_SPACING
        high = area.right - 2 * PORT_SPACING
        room = int((high - low) // PORT_SPACING) + 1
        if len(cells.INTEGRATOR_PORTS) > 2 * room:
            raise LayoutError(f"no room for {len(cells.INTEGRATOR_PORTS)} ports on the two edges")

        # Move the ports of a crowded edge that lie nearest the middle to the other edge
        for edge, other in (("bottom", "top"), ("top", "bottom")):
            while len(edges[edge]) > room:
                x, net = min(edges[edge], key=lambda item: abs(item[0] - area.center().x))
                edges[edge].remove((x, net))
                edges[other].append((x, net))

        for edge, wanted in edges.items():
            y = area.bottom + PITCH if edge == "bottom" else area.top - PITCH
            for x, net in _spread_ports(sorted(wanted), low, high):
                point = db.DPoint(x, y)
                router.add_port(net, "Metal3", point)
                self.ports_at[net] = ("Metal3", point)

    def label(self) -> None:
        missing = [port for port in cells.INTEGRATOR_PORTS if port not in self.ports_at]
        if missing:
            raise LayoutError(f"ports without a label: {', '.join(missing)}")
        for net, (layer_name, point) in self.ports_at.items():
            self.draw(self.top, f"{layer_name}.pin", _box(point, 2 * PORT_HALF, 2 * PORT_HALF))
            self.top.shapes(tech.layer(self.layout, f"{layer_name}.text")).insert(db.DText(net, db.DTrans(point)))


def _spread_ports(wanted: list[tuple[float, str]], low: float, high: float) -> list[tuple[float, str]]:
    """Grid places near the wanted ones, PORT_SPACING apart, between low and high."""
    if not wanted:
        return []
    if (len(wanted) - 1) * PORT_SPACING > high - low:
        raise LayoutError(f"no room for ports {', '.join(net for _, net in wanted)} on one edge")
    places = []
    last = low - PORT_SPACING
    for x, _ in wanted:
        last = max(_snap(x), _snap_up(last + PORT_SPACING), _snap_up(low))
        places.append(last)

    # Push back from the right end where the row of ports ran over
    limit = math.floor(round(high / PITCH, 6)) * PITCH
    for index in range(len(places) - 1, -1, -1):
        places[index] = min(places[index], limit)
        limit = places[index] - PORT_SPACING
    return [(x, net) for x, (_, net) in zip(places, wanted)]


def integrator(sizing: dict) -> tuple[db.Layout, db.Cell]:
    # Draw the subcells once and route the floorplans of least die first
    sources: dict = {}
    candidates = []
    for gap in GAPS:
        for index, plan in enumerate(Generator(sizing, sources, gap).plans()):
            candidates.append((plan_area(plan), gap, index))
    candidates.sort()
    failures = []
    for area, gap, index in candidates[:TRIES]:
        generator = Generator(sizing, sources, gap)
        plan = generator.plans()[index]
        generator.place(plan)
        try:
            generator.route()
        except RoutingError as error:
            print(f"{NAME}: plan of {area:.0f} um2 at a gap of {gap:g} um does not route: {error}")
            failures.append(str(error))
            continue
        generator.label()
        drop_unused_cells(generator.layout, generator.top)
        rules.attach_net_map(generator.top, rules.integrator_net_map(generator))
        return generator.layout, generator.top
    raise RoutingError(f"{NAME}: none of {min(TRIES, len(candidates))} floorplans routes; the last try: {failures[-1] if failures else 'none'}")


def main(argv=None) -> int:
    return run(NAME, integrator, argv)


if __name__ == "__main__":
    sys.exit(main())
