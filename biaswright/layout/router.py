"""Grid router for the project's analog cells.

Wires run on a square grid of nodes on Metal1 to Metal4. Every wire is drawn
at the minimum metal width and every via with a pad on both of its metals, so
that wires of different nets on neighbouring grid nodes are always far enough
apart. A grid node is taken away from a net when that net's pad there would
come closer to other metal than the spacing rule allows, or would sit near
metal of its own net without joining it.

Nets are routed one after the other, each as a tree: a path is searched from
everything the net has reached so far to the nearest pin it has not. When a
net cannot be routed, it moves to the front of the order and all nets are
routed again, a bounded number of times. Nothing is drawn unless every net
routed.

A shielded net routes only where the tracks on both sides of each of its
segments are free for its shield net. Those side tracks become wires of the
shield net, and each run of them is a pin that the shield net must reach, so
a shield that cannot be tied down fails the routing like any other pin.
Shielded nets start at the front of the order, because each needs three free
tracks where other nets need one, and always route before their shield nets.
"""

import heapq
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from biaswright.layout import tech

LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = ["Via1", "Via2", "Via3"]

# Preferred direction of each metal; Metal1 is kept for short hops into pins
DIRECTION = {"Metal1": "h", "Metal2": "h", "Metal3": "v", "Metal4": "h"}
STEP_COST = {"Metal1": 6, "Metal2": 1, "Metal3": 1, "Metal4": 1}
WRONG_WAY = 3
VIA_COST = 3

WIRE = tech.um(tech.METAL_WIDTH)
VIA = tech.um(tech.VIA_SIZE)
PAD = VIA + 2 * tech.um(tech.VIA_ENCLOSURE)
SPACE = {
    "Metal1": tech.um(tech.METAL1_SPACE),
    "Metal2": tech.um(tech.METAL_SPACE),
    "Metal3": tech.um(tech.METAL_SPACE),
    "Metal4": tech.um(tech.METAL_SPACE),
}
VIA_SPACE = tech.um(tech.VIA_SPACE)

# Nodes on a port's stub, so that the port's metal meets the minimum area
PORT_STUB = 3

FREE = 0
BLOCKED = -1


class RoutingError(Exception):
    pass


@dataclass
class Pin:
    net: str
    shapes: list
    nodes: set = field(default_factory=set)


@dataclass
class Route:
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    vias: set = field(default_factory=set)


class Router:
    def __init__(self, area: db.DBox, pitch: float = 0.5, attempts: int | None = None):
        self.pitch = tech.um(pitch)
        box = area.to_itype(tech.DBU)
        if box.empty() or box.width() < self.pitch or box.height() < self.pitch:
            raise RoutingError(f"routing area {area} is empty")
        self.x0 = box.left
        self.y0 = box.bottom
        self.nx = box.width() // self.pitch + 1
        self.ny = box.height() // self.pitch + 1
        self.attempts = attempts
        self.shapes: list[tuple[str, db.Box, str | None]] = []
        self.pins: list[Pin] = []
        self.stubs: dict[str, tuple[int, list]] = {}
        self.routes: dict[str, Route] = {}
        self.shielded: dict[str, str] = {}

    # Input

    def shield(self, net: str, shield_net: str = "vss") -> None:
        """Route net between wires of shield_net on the neighbouring tracks of its own layer."""
        if net == shield_net:
            raise RoutingError(f"net {net} cannot shield itself")
        if net in self.shielded.values() or shield_net in self.shielded:
            raise RoutingError(f"net {net} or {shield_net} is both shielded and a shield")
        if self.shielded.get(net, shield_net) != shield_net:
            raise RoutingError(f"net {net} is already shielded by {self.shielded[net]}")
        self.shielded[net] = shield_net

    def add_blockage(self, layer: str, box: db.DBox, net: str | None = None) -> None:
        """Metal or via already drawn; net None blocks every net."""
        if layer not in LAYERS and layer not in VIAS:
            raise RoutingError(f"blockage on {layer!r}, which the router does not know")
        self.shapes.append((layer, box.to_itype(tech.DBU), net))

    def add_pin(self, net: str, shapes: list) -> None:
        """One terminal of a net: a list of (layer, DBox) that are already joined."""
        if not shapes:
            raise RoutingError(f"net {net}: pin with no shapes")
        pin_shapes = []
        for layer, box in shapes:
            if layer not in LAYERS:
                raise RoutingError(f"net {net}: pin on {layer!r}, which the router does not know")
            pin_shapes.append((layer, box.to_itype(tech.DBU)))
            self.shapes.append((layer, box.to_itype(tech.DBU), net))
        self.pins.append(Pin(net, pin_shapes))

    def add_port(self, net: str, layer: str, point: db.DPoint) -> None:
        """A short stub at the edge of the area, pointing inwards, that becomes the net's port."""
        if layer not in LAYERS:
            raise RoutingError(f"port {net} on {layer!r}, which the router does not know")
        index = LAYERS.index(layer)
        i, j = self._node(point.to_itype(tech.DBU))
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            raise RoutingError(f"port {net} at {point} lies outside the routing area")
        if DIRECTION[layer] == "v":
            step = (0, -1) if j > self.ny // 2 else (0, 1)
        else:
            step = (-1, 0) if i > self.nx // 2 else (1, 0)
        nodes = [(index, i + k * step[0], j + k * step[1]) for k in range(PORT_STUB)]
        if net in self.stubs:
            raise RoutingError(f"port {net} is given twice")
        self.stubs[net] = (index, nodes)
        stub = db.Box()
        for node in nodes:
            stub += db.Box(self._point(node), self._point(node))
        stub = stub.enlarged(WIRE // 2, WIRE // 2)
        self.shapes.append((layer, stub, net))
        self.pins.append(Pin(net, [(layer, stub)]))

    # Grid

    def _node(self, point: db.Point) -> tuple[int, int]:
        return (round((point.x - self.x0) / self.pitch), round((point.y - self.y0) / self.pitch))

    def _point(self, node: tuple) -> db.Point:
        return db.Point(self.x0 + node[1] * self.pitch, self.y0 + node[2] * self.pitch)

    def _range(self, low: int, high: int, origin: int, count: int) -> range:
        """Grid indices whose coordinate lies strictly between low and high."""
        first = (low - origin) // self.pitch + 1
        last = -((origin - high) // self.pitch) - 1
        return range(max(first, 0), min(last, count - 1) + 1)

    def _inside(self, low: int, high: int, origin: int, count: int) -> range:
        """Grid indices whose coordinate lies between low and high, both included."""
        return self._range(low - 1, high + 1, origin, count)

    def _prepare(self) -> None:
        """Label each node with the one net that may use it, FREE or BLOCKED."""
        self.net_ids = {}
        for _, _, net in self.shapes:
            if net is not None and net not in self.net_ids:
                self.net_ids[net] = len(self.net_ids) + 1
        for pin in self.pins:
            self.net_ids.setdefault(pin.net, len(self.net_ids) + 1)
        for net, shield_net in self.shielded.items():
            self.net_ids.setdefault(net, len(self.net_ids) + 1)
            self.net_ids.setdefault(shield_net, len(self.net_ids) + 1)
        self.id_nets = {net_id: net for net, net_id in self.net_ids.items()}

        self.label = np.zeros((len(LAYERS), self.nx, self.ny), dtype=np.int32)
        self.via_block = np.zeros((len(VIAS), self.nx, self.ny), dtype=bool)
        for layer, box, net in self.shapes:
            if layer in VIAS:
                reach = VIA // 2 + VIA_SPACE
                xs = self._range(box.left - reach, box.right + reach, self.x0, self.nx)
                ys = self._range(box.bottom - reach, box.top + reach, self.y0, self.ny)
                if xs and ys:
                    self.via_block[VIAS.index(layer), xs.start:xs.stop, ys.start:ys.stop] = True
                continue
            index = LAYERS.index(layer)
            reach = PAD // 2 + SPACE[layer]
            xs = self._range(box.left - reach, box.right + reach, self.x0, self.nx)
            ys = self._range(box.bottom - reach, box.top + reach, self.y0, self.ny)
            if not xs or not ys:
                continue
            value = np.full((len(xs), len(ys)), BLOCKED, dtype=np.int32)
            if net is not None:
                tx = self._inside(box.left, box.right, self.x0, self.nx)
                ty = self._inside(box.bottom, box.top, self.y0, self.ny)
                if tx and ty:
                    value[tx.start - xs.start:tx.stop - xs.start, ty.start - ys.start:ty.stop - ys.start] = self.net_ids[net]
            current = self.label[index, xs.start:xs.stop, ys.start:ys.stop]
            merged = np.where(current == FREE, value, np.where(current == value, current, BLOCKED))
            self.label[index, xs.start:xs.stop, ys.start:ys.stop] = merged

        for pin in self.pins:
            net_id = self.net_ids[pin.net]
            pin.nodes = set()
            for layer, box in pin.shapes:
                index = LAYERS.index(layer)
                for i in self._inside(box.left, box.right, self.x0, self.nx):
                    for j in self._inside(box.bottom, box.top, self.y0, self.ny):
                        if self.label[index, i, j] == net_id:
                            pin.nodes.add((index, i, j))
            if not pin.nodes:
                layer, box = pin.shapes[0]
                where = box.to_dtype(tech.DBU)
                raise RoutingError(f"net {pin.net}: the pin at {where} on {layer} has no grid node free to reach it")

    # Search

    def _on_grid(self, node: tuple) -> bool:
        return 0 <= node[1] < self.nx and 0 <= node[2] < self.ny

    def _usable(self, net_id: int, node: tuple) -> bool:
        layer, i, j = node
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            return False
        label = self.label[layer, i, j]
        if label != FREE and label != net_id:
            return False
        owner = self.occupied.get(node)
        return owner is None or owner == net_id

    def _via_free(self, layer: int, i: int, j: int) -> bool:
        """A via between layer and layer + 1 at node (i, j) keeps its spacing to drawn vias."""
        return not self.via_block[layer, i, j]

    def _sides_free(self, net_id: int, shield_id: int, route: Route, a: tuple, b: tuple) -> bool:
        """Both ends of the step from a to b have a node for a shield wire, or the net's own metal, on either side."""
        for node in (a, b):
            for offset in (1, -1):
                side = _side(a, b, node, offset)
                if side in route.nodes:
                    continue
                if not self._on_grid(side):
                    return False
                if self.label[side] == net_id:
                    continue
                if not self._usable(shield_id, side):
                    return False
        return True

    def _search(self, net_id: int, route: Route, target: set) -> list | None:
        """Cheapest path from the route's nodes to any target node, as a list of nodes."""
        layers = {node[0] for node in target}
        box_i = (min(node[1] for node in target), max(node[1] for node in target))
        box_j = (min(node[2] for node in target), max(node[2] for node in target))

        def guess(node: tuple) -> int:
            di = max(box_i[0] - node[1], 0, node[1] - box_i[1])
            dj = max(box_j[0] - node[2], 0, node[2] - box_j[1])
            dl = min(abs(node[0] - layer) for layer in layers)
            return di + dj + dl * VIA_COST

        # A path that arrives by a via leaves on that layer before the next via:
        # a lone via pad is under the minimum metal area. The state carries
        # whether the node was entered by a via.
        shield_id = self.net_ids.get(self.shielded.get(self.id_nets[net_id]))
        stacked = {(node[1], node[2]) for node in route.vias}
        heap = []
        cost = {}
        parent = {}
        for node in route.nodes:
            state = (node, (node[1], node[2]) in stacked)
            cost[state] = 0
            parent[state] = None
            heapq.heappush(heap, (guess(node), 0, state))

        while heap:
            _, spent, state = heapq.heappop(heap)
            if spent > cost.get(state, spent):
                continue
            node, via_here = state
            if node in target:
                path = []
                while state is not None:
                    path.append(state[0])
                    state = parent[state]
                return path[::-1]
            layer, i, j = node
            name = LAYERS[layer]
            moves = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                along = (DIRECTION[name] == "h") == (di != 0)
                step = STEP_COST[name] * (1 if along else WRONG_WAY)
                moves.append(((layer, i + di, j + dj), step, False))
            if not via_here:
                for other in (layer - 1, layer + 1):
                    if 0 <= other < len(LAYERS) and self._via_free(min(layer, other), i, j):
                        moves.append(((other, i, j), VIA_COST, True))
            for nxt, step, is_via in moves:
                if not self._usable(net_id, nxt):
                    continue
                if shield_id is not None and not is_via and not self._sides_free(net_id, shield_id, route, node, nxt):
                    continue
                next_state = (nxt, is_via)
                total = spent + step
                if total < cost.get(next_state, total + 1):
                    cost[next_state] = total
                    parent[next_state] = state
                    heapq.heappush(heap, (total + guess(nxt), total, next_state))
        return None

    def _shield_pieces(self, net: str) -> list[Pin]:
        """Each connected run of shield wire of a shield net, as a pin."""
        edges = self.shield_wires.get(net, set())
        parent = {}

        def find(node):
            while parent.setdefault(node, node) != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for a, b in edges:
            parent[find(a)] = find(b)
        groups: dict[tuple, set] = {}
        for node in parent:
            groups.setdefault(find(node), set()).add(node)
        pieces = []
        for nodes in groups.values():
            layer = next(iter(nodes))[0]
            box = db.Box()
            for node in nodes:
                box += db.Box(self._point(node), self._point(node))
            pieces.append(Pin(net, [(LAYERS[layer], box)], nodes))
        return sorted(pieces, key=lambda pin: min(pin.nodes))

    def _lay_shield(self, net: str, route: Route) -> str | None:
        """Claim the tracks beside every segment of a routed net for its shield net."""
        net_id = self.net_ids[net]
        shield_net = self.shielded[net]
        shield_id = self.net_ids[shield_net]
        edges = set()

        # Shield the port stub too, which is a pin and not a routed edge
        stub = self.stubs.get(net, (None, []))[1]
        for a, b in route.edges | set(zip(stub, stub[1:])):
            for offset in (1, -1):
                ends = [_side(a, b, node, offset) for node in (a, b)]
                if any(end in route.nodes or (self._on_grid(end) and self.label[end] == net_id) for end in ends):
                    continue
                if not all(self._on_grid(end) and self._usable(shield_id, end) for end in ends):
                    where = self._point(a).to_dtype(tech.DBU)
                    return f"net {net}: no room for its {shield_net} shield beside {where} on {LAYERS[a[0]]}"
                edges.add((min(ends), max(ends)))
        for edge in edges:
            for node in edge:
                self.occupied[node] = shield_id
        self.shield_wires.setdefault(shield_net, set()).update(edges)
        return None

    def _route_net(self, net: str) -> str | None:
        """Route one net; return the reason it failed, or None."""
        net_id = self.net_ids[net]
        pins = [pin for pin in self.pins if pin.net == net] + self._shield_pieces(net)
        route = Route()
        route.edges |= self.shield_wires.get(net, set())
        route.nodes |= pins[0].nodes
        for node in pins[0].nodes:
            self.occupied[node] = net_id
        waiting = pins[1:]
        while waiting:
            waiting.sort(key=lambda pin: _distance(pin.nodes, route.nodes))
            pin = waiting.pop(0)
            if pin.nodes & route.nodes:
                route.nodes |= pin.nodes
                continue
            path = self._search(net_id, route, pin.nodes)
            if path is None:
                layer, box = pin.shapes[0]
                return f"net {net}: no path to the pin at {box.to_dtype(tech.DBU)} on {layer}"
            for a, b in zip(path, path[1:]):
                if a[0] == b[0]:
                    route.edges.add((min(a, b), max(a, b)))
                else:
                    low = min(a[0], b[0])
                    route.vias.add((low, a[1], a[2]))
            for node in path:
                self.occupied[node] = net_id
            route.nodes |= set(path) | pin.nodes
            for node in pin.nodes:
                self.occupied[node] = net_id
        self.routes[net] = route
        if net in self.shielded:
            return self._lay_shield(net, route)
        return None

    def _in_shield_order(self, nets: list[str]) -> list[str]:
        """Move each shield net behind the last net it shields."""
        ordered = list(nets)
        for shield_net in dict.fromkeys(self.shielded.values()):
            shielded = [net for net in ordered if self.shielded.get(net) == shield_net]
            if not shielded or shield_net not in ordered:
                continue
            ordered.remove(shield_net)
            ordered.insert(max(ordered.index(net) for net in shielded) + 1, shield_net)
        return ordered

    def route(self, order: list[str]) -> None:
        """Route every net in the given order; raise RoutingError if any net fails."""
        self._prepare()
        nets = list(dict.fromkeys(order))
        known = {pin.net for pin in self.pins}
        missing = sorted(known - set(nets))
        if missing:
            raise RoutingError(f"nets with pins but no place in the order: {', '.join(missing)}")
        nets = [net for net in nets if net in known]
        for net, shield_net in self.shielded.items():
            if net in known and shield_net not in known:
                raise RoutingError(f"net {net} is shielded by {shield_net}, which has no pin to tie the shield to")
        nets = [net for net in nets if net in self.shielded] + [net for net in nets if net not in self.shielded]
        nets = self._in_shield_order(nets)
        attempts = self.attempts if self.attempts is not None else len(nets)
        failures = []
        for _ in range(max(attempts, 1)):
            self.routes = {}
            self.occupied = {}
            self.shield_wires = {}
            # pins are reserved for their own net before any net routes
            for pin in self.pins:
                for node in pin.nodes:
                    self.occupied[node] = self.net_ids[pin.net]
            failed = None
            for net in nets:
                reason = self._route_net(net)
                if reason is not None:
                    failed = net
                    failures.append(reason)
                    break
            if failed is None:
                return
            nets.remove(failed)
            nets.insert(0, failed)
            nets = self._in_shield_order(nets)
        self.routes = {}
        raise RoutingError(f"gave up after {attempts} orders; last: {failures[-1]}")

    # Output

    def draw(self, cell: db.Cell) -> None:
        if not self.routes:
            raise RoutingError("nothing routed to draw")
        layout = cell.layout()
        for net, route in self.routes.items():
            for a, b in route.edges:
                box = db.Box(self._point(a), self._point(b)).enlarged(WIRE // 2, WIRE // 2)
                cell.shapes(tech.layer(layout, LAYERS[a[0]])).insert(box)
            for layer, i, j in route.vias:
                centre = self._point((layer, i, j))
                via = db.Box(centre, centre).enlarged(VIA // 2, VIA // 2)
                pad = db.Box(centre, centre).enlarged(PAD // 2, PAD // 2)
                cell.shapes(tech.layer(layout, VIAS[layer])).insert(via)
                cell.shapes(tech.layer(layout, LAYERS[layer])).insert(pad)
                cell.shapes(tech.layer(layout, LAYERS[layer + 1])).insert(pad)
        for net, (layer, nodes) in self.stubs.items():
            box = db.Box()
            for node in nodes:
                box += db.Box(self._point(node), self._point(node))
            cell.shapes(tech.layer(layout, LAYERS[layer])).insert(box.enlarged(WIRE // 2, WIRE // 2))

    def wire_length(self) -> dict[str, float]:
        """Drawn wire of each net in um, vias not counted."""
        return {net: len(route.edges) * self.pitch * tech.DBU for net, route in self.routes.items()}


def _side(a: tuple, b: tuple, node: tuple, offset: int) -> tuple:
    """The node beside node, offset tracks across the direction from a to b."""
    layer, i, j = node
    if a[1] != b[1]:
        return (layer, i, j + offset)
    return (layer, i + offset, j)


def _distance(a: set, b: set) -> int:
    ai = [node[1] for node in a]
    aj = [node[2] for node in a]
    bi = [node[1] for node in b]
    bj = [node[2] for node in b]
    di = max(min(ai) - max(bi), min(bi) - max(ai), 0)
    dj = max(min(aj) - max(bj), min(bj) - max(aj), 0)
    return di + dj
