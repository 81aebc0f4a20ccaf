"""Guard-ring and clock-shield rules"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from biaswright import ROOT, cells, outputs
from biaswright.layout import placement, tech

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
SHIELDED_METALS = METALS[:4]

SUPPLIES = ["vss", "vdd"]

# The rppd strings and the cap_cmim units sit in ptap rings as well, so that
# the substrate under a resistor body or a bottom plate is tied to vss close
# by and clock noise in the substrate returns there, not through the passive.
RING = {"nmos": "ptap", "pmos": "ntap", "rppd": "ptap", "cmim": "ptap"}
TIE = {"ptap": "vss", "ntap": "vdd"}
KINDS = list(RING)

# A ring may open only as far as one minimum GatPoly line needs to leave it
# (Gat.a 0.13 um with Gat.d 0.07 um on each side). No generator routes poly
# out of a ring, so any wider opening has no reason to exist.
RING_GAP = tech.GATPOLY_WIDTH + 2 * tech.GATPOLY_TO_ACTIV

# A gap is looked for up to this size when a group has no closed ring
GAP_SEARCH = 10.0

# A side of a clock wire is shielded where no wire of another net fits beside
# it, at the minimum width and spacing, before supply metal or the clock's own
# metal. The farthest shield is therefore two spacings and a width away:
# 0.52 um on Metal1 (M1.a, M1.b) and 0.62 um on Metal2 to Metal4 (Mn.a,
# Mn.b). The router puts its shield tracks 0.3 um from the clock wire.
SPACE = {"Metal1": tech.METAL1_SPACE, "Metal2": tech.METAL_SPACE, "Metal3": tech.METAL_SPACE, "Metal4": tech.METAL_SPACE}
WIDTH = {"Metal1": tech.METAL1_WIDTH, "Metal2": tech.METAL_WIDTH, "Metal3": tech.METAL_WIDTH, "Metal4": tech.METAL_WIDTH}
SHIELD_DISTANCE = {layer: round(2 * SPACE[layer] + WIDTH[layer], 3) for layer in SPACE}

# Edges of at most the largest via pad with convex corners at both ends are
# wire ends and pad faces, and edges of at most the step where that pad meets
# a minimum Metal1 wire are pad steps. Neither is a side of a segment.
PAD = 0.39
PAD_STEP = (PAD - tech.METAL1_WIDTH) / 2

NET_MAP_KEY = "biaswright.net_map"


class InputError(ValueError):
    pass


# Net maps of the generators

def _point(layer: str, point: db.DPoint) -> dict:
    return {"layer": layer, "x": round(point.x, 4), "y": round(point.y, 4)}


def _box(box: db.DBox) -> list:
    return [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]


def _is_clock(net: str) -> bool:
    return net.split(".")[-1] in clock_names()


def cell_net_map(generator) -> dict:
    """The clock and supply points and the guard-ring groups of a CellGenerator after build()."""
    wanted = set(generator.clock_nets()) | set(SUPPLIES)
    nets: dict[str, list] = {net: [] for net in sorted(wanted)}

    # Collect the ports, terminals and rings of each net
    for name, point in generator.ports_at.items():
        if name in wanted:
            nets[name].append(_point("Metal3", point))
    for placed in generator.placed:
        for role, shapes in placed.device.terminals.items():
            net = generator.net_of(placed, role)
            if net in wanted:
                for layer, box in shapes:
                    nets[net].append(_point(layer, box.transformed(placed.trans).center()))
    for net, ring in generator.rings:
        if net in wanted:
            nets[net] += [_point(layer, box.center()) for layer, box in ring]

    groups = []
    for kind, group in generator.group_units:
        names = sorted({placed.name for placed in group if placed.name != placement.DUMMY})
        groups.append({"kind": kind, "devices": names, "units": [_box(placed.box()) for placed in group]})
    groups += _cap_groups(generator)
    return {
        "cell": generator.name,
        "generator": f"biaswright.layout.{generator.name}",
        "nets": {net: points for net, points in nets.items() if points},
        "groups": groups,
    }


def _cap_groups(generator) -> list:
    """The cap_cmim units beside a cell, one group to each column of them."""
    caps = getattr(generator, "caps", {})
    units = []
    for instance in generator.top.each_inst():
        if not instance.cell.name.startswith("cmim"):
            continue
        box = instance.dbbox()
        names = [name for name, (mim, _, _) in caps.items() if box.contains(mim.center())]
        units.append((box, names))
    columns: list[list] = []
    for box, names in sorted(units, key=lambda unit: unit[0].left):
        if columns and columns[-1][-1][0].right > box.left:
            columns[-1].append((box, names))
        else:
            columns.append([(box, names)])
    return [
        {"kind": "cmim", "devices": sorted(name for _, names in column for name in names), "units": [_box(box) for box, _ in column]}
        for column in columns
    ]


def integrator_net_map(generator) -> dict:
    """The net map of the integrator: its own ports and passives, and each subcell's map moved into place."""
    wanted = clock_names() | set(SUPPLIES)
    nets: dict[str, list] = {}
    for net, (layer, point) in generator.ports_at.items():
        if net in wanted:
            nets.setdefault(net, []).append(_point(layer, point))
    for net, shapes in generator.pins:
        if net in wanted:
            nets.setdefault(net, []).extend(_point(layer, box.center()) for layer, box in shapes)

    groups = []
    for instance, (subcell, trans) in generator.instances.items():
        ports = generator.nets_of(instance)
        for net, points in subcell.net_map["nets"].items():
            name = ports.get(net, f"{instance}.{net}")
            for point in points:
                moved = trans * db.DPoint(point["x"], point["y"])
                nets.setdefault(name, []).append(_point(point["layer"], moved))
        for group in subcell.net_map["groups"]:
            units = [_box(db.DBox(*box).transformed(trans)) for box in group["units"]]
            devices = [f"{instance}.{name}" for name in group["devices"]]
            groups.append({"kind": group["kind"], "devices": devices, "units": units})

    # Group the capacitor array and the resistor row
    passives = {"cmim": (["CP", "CN"], []), "rppd": (["RP", "RN"], [])}
    for instance in generator.top.each_inst():
        for kind, (_, units) in passives.items():
            if instance.cell.name.startswith(kind):
                units.append(_box(instance.dbbox()))
    for kind, (names, units) in passives.items():
        if units:
            groups.append({"kind": kind, "devices": names, "units": units})
    return {"cell": generator.top.name, "generator": "biaswright.layout.integrator", "nets": nets, "groups": groups}


def attach_net_map(cell: db.Cell, net_map: dict) -> None:
    """Keep a net map with the cell in memory; it is not written to the GDS."""
    cell.add_meta_info(db.LayoutMetaInfo(NET_MAP_KEY, json.dumps(net_map), "", False))


def net_map_of(cell: db.Cell) -> dict:
    text = cell.meta_info_value(NET_MAP_KEY)
    if not text:
        raise InputError(f"cell {cell.name} carries no net map")
    return json.loads(text)


def write_net_map(cell: db.Cell, path: Path, made_from: dict | None = None) -> None:
    outputs.write_json(path, net_map_of(cell), made_from)


def net_map_path(gds: Path) -> Path:
    return gds.with_suffix(".nets.json")


# Clock nets

def clock_names() -> set[str]:
    """The listed clocks and every net that drives the gate of a switch."""
    names = set(cells.CLOCKS)
    for _, instances in cells.SUBCIRCUITS.values():
        for key, _, gate, _ in instances.values():
            if key.startswith("switch"):
                names.add(gate)
    return names


def expected_nets(cell: str) -> set[str]:
    """Nets that the net map of one of the project's cells must name."""
    clocks = clock_names()
    if cell in cells.SUBCIRCUITS:
        _, instances = cells.SUBCIRCUITS[cell]
        used = {net for _, drain, gate, source in instances.values() for net in (drain, gate, source)}
        return (used & clocks) | set(SUPPLIES)
    if cell == "integrator":
        nets = set(SUPPLIES)
        for instance, (subcell, ports) in cells.INTEGRATOR.items():
            nets |= set(ports) & clocks
            inner = expected_nets(subcell) - set(cells.SUBCIRCUITS[subcell][0])
            nets |= {f"{instance}.{net}" for net in inner}
        return nets
    return set()


# Input

def read_net_map(path: Path, cell: str) -> dict:
    if not path.is_file():
        raise InputError(f"net map {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"net map {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise InputError(f"net map {path} is not an object")
    if data.get("cell") != cell:
        raise InputError(f"net map {path} is of cell {data.get('cell')!r}, not {cell!r}")
    nets = data.get("nets")
    if not isinstance(nets, dict) or not nets:
        raise InputError(f"net map {path} has no nets")
    for net, points in nets.items():
        if not _is_clock(net) and net not in SUPPLIES:
            raise InputError(f"net map {path} names net {net!r}, which is neither a clock nor a supply")
        if not isinstance(points, list) or not points:
            raise InputError(f"net map {path}: net {net} has no points")
        for point in points:
            if not isinstance(point, dict) or point.get("layer") not in METALS or not all(_number(point.get(axis)) for axis in "xy"):
                raise InputError(f"net map {path}: net {net} has a bad point {point!r}")
    groups = data.get("groups")
    if not isinstance(groups, list):
        raise InputError(f"net map {path} has no list of groups")
    for index, group in enumerate(groups):
        if not isinstance(group, dict) or group.get("kind") not in KINDS:
            raise InputError(f"net map {path}: group {index} has no kind of {', '.join(KINDS)}")
        devices = group.get("devices")
        if not isinstance(devices, list) or not all(isinstance(name, str) for name in devices):
            raise InputError(f"net map {path}: group {index} has no list of device names")
        units = group.get("units")
        if not isinstance(units, list) or not units:
            raise InputError(f"net map {path}: group {index} has no units")
        for box in units:
            if not isinstance(box, list) or len(box) != 4 or not all(_number(value) for value in box) or box[0] >= box[2] or box[1] >= box[3]:
                raise InputError(f"net map {path}: group {index} has a bad unit box {box!r}")
    return data


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_layout(path: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise InputError(f"layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"layout {path} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise InputError(f"layout {path} has no cell {cell}")
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise InputError(f"layout {path} has a database unit of {layout.dbu} um, not {tech.DBU}")
    return layout, top


# Checks

@dataclass
class Result:
    cell: str
    counts: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)

    def fail(self, text: str) -> None:
        self.violations.append(text)


class Checker:
    def __init__(self, layout: db.Layout, top: db.Cell, net_map: dict):
        self.layout = layout
        self.dbu = layout.dbu
        top.flatten(-1, True)
        self.top = top
        self.map = net_map
        self.result = Result(top.name)
        self.regions = {name: self._region(name) for name in ["Activ", "GatPoly", "Cont", "pSD", "NWell", "PolyRes", "MIM", *METALS]}
        self._extract()

    def _region(self, name: str) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(tech.layer(self.layout, name))).merged()

    def _um(self, value: float) -> int:
        return int(round(value / self.dbu))

    def _where(self, box: db.Box) -> str:
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"

    # Connectivity

    def _extract(self) -> None:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n
        self.metal = {name: l2n.make_layer(tech.layer(self.layout, name), name) for name in METALS}
        cuts = [l2n.make_layer(tech.layer(self.layout, name), name) for name in CUTS]
        for metal in self.metal.values():
            l2n.connect(metal)
        for index, cut in enumerate(cuts):
            l2n.connect(cut)
            l2n.connect(self.metal[METALS[index]], cut)
            l2n.connect(cut, self.metal[METALS[index + 1]])
        l2n.extract_netlist()

        # Find each named net, from the map and from the cell's own labels
        self.nets: dict[str, dict] = {}
        for name, points in self.map["nets"].items():
            for point in points:
                found = l2n.probe_net(self.metal[point["layer"]], db.DPoint(point["x"], point["y"]))
                if found is None:
                    raise InputError(f"net map puts {name} at ({point['x']}, {point['y']}) on {point['layer']}, where there is no metal")
                self.nets.setdefault(name, {})[found.cluster_id] = found
        for name, layer, point in self._labels():
            found = l2n.probe_net(self.metal[layer], point)
            if found is None:
                continue
            if name in self.nets and found.cluster_id not in self.nets[name]:
                raise InputError(f"label {name} at ({point.x:g}, {point.y:g}) on {layer} lies on other metal than the net map's {name}")
            if name not in self.nets and (_is_clock(name) or name in SUPPLIES):
                self.nets[name] = {found.cluster_id: found}
        missing = sorted(expected_nets(self.top.name) - set(self.nets))
        if missing:
            raise InputError(f"net map of {self.top.name} lacks net(s) {', '.join(missing)}")

        owners: dict[int, str] = {}
        for name, found in self.nets.items():
            for cluster in found:
                if cluster in owners:
                    self.result.fail(f"short: nets {owners[cluster]} and {name} share metal")
                owners[cluster] = name

    def _labels(self):
        for layer in METALS:
            shapes = self.top.shapes(tech.layer(self.layout, f"{layer}.text"))
            for shape in shapes.each():
                if shape.is_text():
                    yield shape.text_string, layer, shape.dtext.trans.disp.to_p()

    def net_metal(self, name: str, layer: str) -> db.Region:
        region = db.Region()
        for net in self.nets.get(name, {}).values():
            region += self.l2n.shapes_of_net(net, self.metal[layer], True)
        return region.merged()

    def supply_metal(self, layer: str) -> db.Region:
        region = db.Region()
        for name in self.nets:
            if name.split(".")[-1] in SUPPLIES:
                region += self.net_metal(name, layer)
        return region.merged()

    # Guard rings

    def check_rings(self) -> None:
        regions = self.regions
        activ = regions["Activ"]
        gates = (regions["GatPoly"] & activ).merged()

        # Take n+ as Activ without pSD, as the kit's own ntap draws no nSD
        taps = {
            "ptap": (activ & regions["pSD"]) - regions["NWell"],
            "ntap": (activ - regions["pSD"]) & regions["NWell"],
        }

        # Keep the tap pieces tied to their supply by Metal1
        rings = {}
        for kind, region in taps.items():
            tie = self.net_metal(TIE[kind], "Metal1") & regions["Cont"]
            region = (region - gates).merged()
            tied = region.interacting(tie)
            for polygon in (region - tied).each():
                self.result.fail(f"ring: {kind} at {self._where(polygon.bbox())} is not tied to {TIE[kind]} on Metal1")
            rings[kind] = tied
        half = (self._um(RING_GAP) + 1) // 2
        closed = {kind: region.sized(half).sized(-half) for kind, region in rings.items()}
        holes = [(kind, hole) for kind, region in closed.items() for hole in _holes(region)]

        devices = {
            "mos": gates,
            "rppd": regions["PolyRes"],
            "cmim": regions["MIM"],
        }
        claimed = {name: db.Region() for name in devices}
        units = 0
        for index, group in enumerate(self.map["groups"]):
            kind = group["kind"]
            source = "mos" if kind in ("nmos", "pmos") else kind
            found = db.Region()
            wrong = []
            for box in group["units"]:
                units += 1
                unit = db.DBox(*box).to_itype(self.dbu).enlarged(1, 1)
                inside = devices[source].interacting(db.Region(unit)) & db.Region(unit)
                if inside.is_empty():
                    raise InputError(f"group {index} ({kind}) has a unit at {box} with no {source} device in the layout")
                if source == "mos":
                    wrong += [polygon for polygon in inside.each() if self._mos_type(polygon) != kind]
                found += inside
            if wrong:
                drawn = self._mos_type(wrong[0])
                self.result.fail(f"ring: group {index} lists {kind} units, but {len(wrong)} gate(s) are not {kind}; the one at {self._where(wrong[0].bbox())} is {drawn}")
            claimed[source] += found
            self._enclose(index, group, found.merged(), holes, rings[RING[kind]])
        self.result.counts["groups"] = len(self.map["groups"])
        self.result.counts["units"] = units
        self.result.counts["rings"] = sum(len(_holes(region)) for region in closed.values())

        # Every device in the layout belongs to a group
        for source, region in devices.items():
            for polygon in (region - claimed[source]).each():
                self.result.fail(f"ring: {source} device at {self._where(polygon.bbox())} is in no group of the net map")

    def _mos_type(self, gate: db.Polygon) -> str:
        piece = db.Region(gate)
        in_well = not piece.interacting(self.regions["NWell"]).is_empty()
        p_doped = not piece.interacting(self.regions["pSD"]).is_empty()
        if in_well and p_doped:
            return "pmos"
        if not in_well and not p_doped:
            return "nmos"
        return "of neither type"

    def _enclose(self, index: int, group: dict, found: db.Region, holes: list, ring: db.Region) -> None:
        kind = group["kind"]
        wanted = RING[kind]
        names = ", ".join(group["devices"][:6]) + (" ..." if len(group["devices"]) > 6 else "")
        label = f"group {index} ({kind}: {names})"
        around = [(kind_, hole) for kind_, hole in holes if (found - db.Region(hole)).is_empty()]
        if around:
            drawn, hole = min(around, key=lambda item: item[1].area())
            if drawn != wanted:
                self.result.fail(f"ring: {label} lies in a {drawn} ring, not a {wanted} ring")
            return

        # Find the smallest gap that would close a ring of the right type. A wide
        # closing fills the hole itself, so the widths are tried from the narrow end.
        box = found.bbox().enlarged(self._um(GAP_SEARCH), self._um(GAP_SEARCH))
        near = ring.interacting(db.Region(box))
        low = (self._um(RING_GAP) + 1) // 2
        fine = self._um(0.5)
        halves = list(range(low + 1, fine)) + list(range(fine, self._um(GAP_SEARCH) // 2 + 1, 25))
        half = next((half for half in halves if not near.is_empty() and self._closes(near, found, half)), None)
        if half is None:
            self.result.fail(f"ring: {label} at {self._where(found.bbox())} has no {wanted} ring around it")
            return
        gap = (near.sized(half).sized(-half) - near.sized(low).sized(-low)).merged()
        where = self._where(gap.bbox()) if not gap.is_empty() else self._where(found.bbox())
        self.result.fail(
            f"ring: {label} has a {wanted} ring with a gap of about {2 * half * self.dbu:.3f} um at {where}, "
            f"more than {RING_GAP:.3f} um"
        )

    def _closes(self, ring: db.Region, found: db.Region, half: int) -> bool:
        return any((found - db.Region(hole)).is_empty() for hole in _holes(ring.sized(half).sized(-half)))

    # Clock shields

    def check_shields(self) -> None:
        regions = self.regions
        channel = regions["Activ"].interacting(regions["GatPoly"] & regions["Activ"])
        gate_poly = regions["GatPoly"].interacting(regions["Cont"]) - regions["Activ"]
        strip_contacts = regions["Cont"] & channel
        strap_cuts = self._region("Via1") & channel
        supplies = {layer: self.supply_metal(layer) for layer in METALS}
        clocks = sorted(name for name in self.nets if _is_clock(name))
        checked = 0
        edges_checked = 0
        length_checked = 0.0
        for name in clocks:
            for position, layer in enumerate(SHIELDED_METALS):
                metal = self.net_metal(name, layer)
                if metal.is_empty():
                    continue
                checked += 1

                # Leave out the transistors' own metal and via landings. A unit's gate
                # bar, source and drain strips and drain strap belong to the device,
                # and its row pitch leaves no track for a shield beside them.
                exempt = db.Region()
                if layer == "Metal1":
                    exempt = (metal & gate_poly) + (metal & channel).interacting(strip_contacts)
                elif layer == "Metal2":
                    exempt = (metal & channel).interacting(strap_cuts)
                rest = (metal - exempt).merged()
                landings = db.Region([polygon for polygon in rest.each() if _fits(polygon.bbox(), self._um(PAD))])
                rest = rest - landings
                sides = self._sides(rest)
                sides -= sides & exempt
                edges_checked += sides.count()
                length_checked += sides.length() * self.dbu

                # Find the room where a wire of another net fits beside the clock
                space = self._um(SPACE[layer])
                width = self._um(WIDTH[layer])
                window = metal.sized(space + width + 2)
                safe = (supplies[layer] & window.sized(space)) + metal
                room = window - safe.sized(space)
                room = room.sized(-(width // 2)).sized(width // 2)
                exposed = sides & room.sized(space)

                # Accept supply metal on the metals above and below instead
                if 0 < position < len(METALS) - 1:
                    above_below = supplies[METALS[position - 1]] & supplies[METALS[position + 1]]
                    exposed -= exposed & above_below
                for facing, part in _by_facing(exposed):
                    for edge in part.merged().each():
                        self.result.fail(
                            f"shield: {name} on {layer} facing {facing} from ({edge.p1.x * self.dbu:.3f}, {edge.p1.y * self.dbu:.3f}) "
                            f"to ({edge.p2.x * self.dbu:.3f}, {edge.p2.y * self.dbu:.3f}), {edge.length() * self.dbu:.3f} um unshielded"
                        )
        self.result.counts["clock nets"] = len(clocks)
        self.result.counts["clock layers"] = checked
        self.result.counts["clock edges"] = edges_checked
        self.result.counts["clock edge length um"] = round(length_checked, 2)

    def _sides(self, region: db.Region) -> db.Edges:
        """Edges of the region that are sides of a segment, not wire ends, pad faces or pad steps."""
        pad = self._um(PAD)
        step = self._um(PAD_STEP)
        sides = db.Edges()
        for polygon in region.each():
            contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
            for points in contours:
                count = len(points)
                for index in range(count):
                    before, start, end, after = (points[(index + k) % count] for k in (-1, 0, 1, 2))
                    edge = db.Edge(start, end)
                    convex = _turn(before, start, end) < 0, _turn(start, end, after) < 0
                    length = edge.length()
                    if length <= pad and all(convex):
                        continue
                    if length <= step and any(convex):
                        continue
                    sides.insert(edge)
        return sides


def _turn(a: db.Point, b: db.Point, c: db.Point) -> int:
    return (b.x - a.x) * (c.y - b.y) - (b.y - a.y) * (c.x - b.x)


def _fits(box: db.Box, size: int) -> bool:
    return box.width() <= size and box.height() <= size


def _holes(region: db.Region) -> list[db.Polygon]:
    found = []
    for polygon in region.merged().each():
        for index in range(polygon.holes()):
            found.append(db.Polygon(list(polygon.each_point_hole(index))))
    return found


def _by_facing(edges: db.Edges):
    """Edges split by the side their metal faces; the metal lies to the right of each edge."""
    parts = {"north": db.Edges(), "south": db.Edges(), "east": db.Edges(), "west": db.Edges(), "askew": db.Edges()}
    for edge in edges.each():
        dx, dy = edge.dx(), edge.dy()
        if dx == 0:
            parts["west" if dy > 0 else "east"].insert(edge)
        elif dy == 0:
            parts["north" if dx > 0 else "south"].insert(edge)
        else:
            parts["askew"].insert(edge)
    return [(facing, part) for facing, part in parts.items() if not part.is_empty()]


# Report

def check(cell: str, gds: Path, nets: Path) -> Result:
    net_map = read_net_map(nets, cell)
    layout, top = read_layout(gds, cell)
    checker = Checker(layout, top, net_map)
    checker.check_rings()
    checker.check_shields()
    return checker.result


def report_lines(result: Result) -> list[str]:
    lines = [f"rules {result.cell}: {'PASS' if not result.violations else 'FAIL'}"]
    distances = ", ".join(f"{layer} {distance:.2f}" for layer, distance in SHIELD_DISTANCE.items())
    lines.append(f"limits: ring gap {RING_GAP:.3f} um, shield distance {distances} um")
    lines += [f"checked {name}: {value}" for name, value in result.counts.items()]
    lines.append(f"violations: {len(result.violations)}")
    lines += [f"  {text}" for text in result.violations]
    return lines


def check_cell(cell: str, gds: Path, nets: Path, report: Path, design: Path | None) -> int:
    """Check one cell and write its report; 1 on a violation, 2 on input that cannot be read."""
    print(f"rules {cell}: checking {gds} with {nets}")
    made_from = None
    try:
        # Refuse a layout or a net map made from another design
        if design is not None:
            made_from = outputs.check(gds, design)
            outputs.check(nets, design)
        result = check(cell, gds, nets)
    except (InputError, outputs.OutputError) as error:
        lines = [f"rules {cell}: INPUT ERROR", f"  {error}"]
        status = 2
    else:
        lines = report_lines(result)
        status = 1 if result.violations else 0
    if made_from is not None:
        lines.insert(1, outputs.record_line(made_from))
    outputs.write_text(report, "\n".join(lines) + "\n")
    shown = lines if len(lines) <= 60 else lines[:60] + [f"  ... {len(lines) - 60} more lines in {report}"]
    print("\n".join(shown))
    print(f"rules {cell}: report written to {report}")
    return status


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Check the guard rings and the clock shields of cells")
    parser.add_argument("cells", nargs="+", metavar="cell")
    parser.add_argument("--gds", help="layout, build/gds/CELL.gds by default; with one cell only")
    parser.add_argument("--nets", help="net map, build/gds/CELL.nets.json by default; with one cell only")
    parser.add_argument("--report", help="report, build/reports/rules_CELL.txt by default; with one cell only")
    parser.add_argument("--design", default=str(ROOT / "designs" / "integrator.json"),
                        help="sizing file that the layouts must be made from")
    parser.add_argument("--no-design", action="store_true",
                        help="check layouts that no design made, such as the test cases")
    args = parser.parse_args(argv)
    if len(args.cells) > 1 and (args.gds or args.nets or args.report):
        parser.error("--gds, --nets and --report go with one cell")
    design = None if args.no_design else Path(args.design)

    # Remove every cell's older report first. When a cell fails, the reports
    # of the others are removed as well and only the failing one is kept.
    reports = {}
    for cell in args.cells:
        gds = Path(args.gds or f"build/gds/{cell}.gds")
        nets = Path(args.nets or net_map_path(gds))
        reports[cell] = (gds, nets, Path(args.report or f"build/reports/rules_{cell}.txt"))
    outputs.remove(report for _, _, report in reports.values())
    for cell, (gds, nets, report) in reports.items():
        status = check_cell(cell, gds, nets, report, design)
        if status:
            outputs.remove(other for name, (_, _, other) in reports.items() if name != cell)
            return status
    return 0


if __name__ == "__main__":
    sys.exit(main())
