"""RC extraction from the kit's LVS deck and per-layer values."""

import argparse
import math
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse import linalg as sparse_linalg

from biaswright import ROOT, outputs
from biaswright import kit as kit_files

EPSILON0 = 8.854187817e-18  # F/um

KIT = "ihp-sg13g2"
KIT_DEVICES = {
    "sg13_lv_nmos": "mos",
    "sg13_lv_pmos": "mos",
    "sg13_hv_nmos": "mos",
    "sg13_hv_pmos": "mos",
    "rppd": "res",
    "rsil": "res",
    "rhigh": "res",
    "cap_cmim": "cap",
}

# ITF conductor: (deck layers that carry its nets, own capacitance, R network)
CONDUCTORS = {
    "Activ": (["nsd_fet", "psd_fet", "ntap", "ptap"], False, False),
    "GatPoly": (["poly_con"], True, False),
    "Metal1": (["metal1_con"], True, True),
    "Metal2": (["metal2_con"], True, True),
    "Metal3": (["metal3_con"], True, True),
    "Metal4": (["metal4_con"], True, True),
    "Metal5": (["metal5_con"], True, True),
    "TopMetal1": (["topmetal1_con"], True, True),
    "TopMetal2": (["topmetal2_con"], True, True),
}
VIAS = {
    "Via1": "via1_drw",
    "Via2": "via2_drw",
    "Via3": "via3_drw",
    "Via4": "via4_drw",
    "TopVia1": "topvia1_n_cap",
    "TopVia2": "topvia2_drw",
    "Cont": "cont_drw",
    "ContIntActiv": "cont_drw",
}
WELL_LAYERS = {"nwell": "nwell_drw", "substrate": "pwell_sub"}
MARKER_LAYERS = {"activ": "activ_drw", "mim": "mim_drw"}
LABEL_LAYERS = {
    "Metal1": "metal1_text",
    "Metal2": "metal2_text",
    "Metal3": "metal3_text",
    "Metal4": "metal4_text",
    "Metal5": "metal5_text",
    "TopMetal1": "topmetal1_text",
    "TopMetal2": "topmetal2_text",
}


class ExtractionError(RuntimeError):
    pass


def read_text(path, kind):
    """The text of an input file, or ExtractionError with the file named."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such {kind}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot read the {kind} ({type(error).__name__}: {error})") from None


# ITF stack

@dataclass
class Dielectric:
    name: str
    bottom: float
    thickness: float
    permittivity: float

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass
class Conductor:
    name: str
    bottom: float
    thickness: float
    sheet_resistance: float
    min_width: float
    min_space: float
    kind: str = ""

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclass
class Via:
    name: str
    lower: str
    upper: str
    area: float
    resistance: float


@dataclass
class Stack:
    dielectrics: list
    conductors: dict
    vias: dict

    def column(self, low, high):
        """Return the series permittivity length from low to high, in um."""
        if high <= low:
            raise ExtractionError(f"no dielectric between {low} and {high} um")
        total = 0.0
        for layer in self.dielectrics:
            span = min(high, layer.top) - max(low, layer.bottom)
            if span > 0:
                total += span / layer.permittivity
        if high > self.dielectrics[-1].top + 1e-9 or low < -1e-9:
            raise ExtractionError(f"{low}..{high} um leaves the ITF stack")
        return total

    def area_capacitance(self, low, high):
        return EPSILON0 / self.column(low, high)

    def fringe_capacitance(self, thickness, low, high):
        # Sakurai and Tamaru, one edge of a line over a plane
        gap = high - low
        permittivity = gap / self.column(low, high)
        return EPSILON0 * permittivity * 1.40 * (thickness / gap) ** 0.222

    def lateral_capacitance(self, name, space):
        # Sakurai and Tamaru, two minimum lines over the substrate
        conductor = self.conductors[name]
        height = conductor.bottom
        permittivity = self.embedding(conductor)
        width = conductor.min_width
        shape = (0.03 * width / height + 0.83 * conductor.thickness / height
                 - 0.07 * (conductor.thickness / height) ** 0.222)
        return EPSILON0 * permittivity * shape * (space / height) ** -1.34

    def embedding(self, conductor):
        for layer in self.dielectrics:
            if layer.bottom <= conductor.top - 1e-9 < layer.top:
                return layer.permittivity
        raise ExtractionError(f"{conductor.name} sits in no dielectric")


ITF_STATEMENT = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}\s*$")
ITF_ENTRY = re.compile(r"(\w+)\s*=\s*([^\s}]+)")
ITF_KEYS = {
    "DIELECTRIC": {"THICKNESS", "ER"},
    "CONDUCTOR": {"THICKNESS", "WMIN", "SMIN", "RPSQ", "LAYER_TYPE"},
    "VIA": {"FROM", "TO", "AREA", "RPV"},
}
ITF_NEEDED = {
    "DIELECTRIC": {"THICKNESS", "ER"},
    "CONDUCTOR": {"THICKNESS", "WMIN", "SMIN", "RPSQ"},
    "VIA": {"FROM", "TO", "AREA", "RPV"},
}


def read_itf(path):
    path = Path(path)

    # Read the statements top down
    statements = []
    for number, raw in enumerate(read_text(path, "ITF file").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("$"):
            continue
        if re.match(r"^TECHNOLOGY\s*=\s*\w+$", line):
            continue
        match = ITF_STATEMENT.match(line)
        if not match:
            raise ExtractionError(f"{path}:{number}: cannot read '{line}'")
        kind, name, body = match.groups()
        entries = dict(ITF_ENTRY.findall(body))
        leftover = ITF_ENTRY.sub("", body).strip()
        unknown = set(entries) - ITF_KEYS[kind]
        missing = ITF_NEEDED[kind] - set(entries)
        if leftover or unknown or missing:
            raise ExtractionError(f"{path}:{number}: cannot read '{line}'")
        for key, value in entries.items():
            if key not in ("FROM", "TO", "LAYER_TYPE"):
                try:
                    entries[key] = float(value)
                except ValueError:
                    raise ExtractionError(f"{path}:{number}: {key}={value} is no number") from None
        statements.append((kind, name, entries))

    # Stack the layers from the substrate up; a conductor sits on the
    # dielectric below it and adds no height of its own
    dielectrics, conductors, vias = [], {}, {}
    height = 0.0
    for kind, name, entries in reversed(statements):
        if kind == "DIELECTRIC":
            dielectrics.append(Dielectric(name, height, entries["THICKNESS"], entries["ER"]))
            height += entries["THICKNESS"]
        elif kind == "CONDUCTOR":
            conductors[name] = Conductor(name, height, entries["THICKNESS"], entries["RPSQ"],
                                         entries["WMIN"], entries["SMIN"], entries.get("LAYER_TYPE", ""))
        else:
            vias[name] = Via(name, entries["FROM"], entries["TO"], entries["AREA"], entries["RPV"])
    if not dielectrics or not conductors:
        raise ExtractionError(f"{path}: no layer stack")

    # Check every name against the deck's layers
    for name in conductors:
        if name not in CONDUCTORS:
            raise ExtractionError(f"{path}: unknown conductor layer {name}")
    for via in vias.values():
        if via.name not in VIAS:
            raise ExtractionError(f"{path}: unknown via layer {via.name}")
        for end in (via.lower, via.upper):
            if end not in conductors:
                raise ExtractionError(f"{path}: via {via.name} ends on unknown layer {end}")
    return Stack(dielectrics, conductors, vias)


# Kit files

def kit_paths(kit):
    if kit != KIT:
        raise ExtractionError(f"kit {kit} is not supported; only {KIT} is")
    try:
        base = kit_files.pdk_root() / "libs.tech"
    except kit_files.KitError as error:
        raise ExtractionError(str(error)) from None
    paths = {
        "deck": base / "klayout/tech/lvs/sg13g2.lvs",
        "layers": base / "klayout/tech/lvs/rule_decks/layers_definitions.lvs",
        "itf": base / "parasitics/itf/sg13g2_typ.itf",
    }
    for key, path in paths.items():
        if not path.is_file():
            raise ExtractionError(f"{path}: the kit has no {key} file")
    return paths


def kit_layers(path):
    layers = set()
    for number, datatype in re.findall(r"(?:get_polygons|get_texts|polygons|labels|input)\(\s*(\d+)\s*,\s*(\d+)\s*\)",
                                       read_text(path, "layer definition file")):
        layers.add((int(number), int(datatype)))
    if not layers:
        raise ExtractionError(f"{path}: no layer definitions found")
    return layers


def check_layers(gds, cell, known):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractionError(f"{gds}: not a readable layout ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds}: no cell {cell}")
    unknown = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in known:
            continue
        if not db.Region(top.begin_shapes_rec(index)).is_empty() or \
                not db.Texts(top.begin_shapes_rec(index)).is_empty():
            unknown.append(f"{info.layer}/{info.datatype}")
    if unknown:
        raise ExtractionError(f"{gds}: unknown layers {', '.join(sorted(unknown))}")
    return layout.dbu


# Deck run

DUMP_SCRIPT = """\
# %include {deck}
dump = File.open($dump, "w")
l2n = l2n_data
dump.puts "dbu #{{l2n.internal_layout.dbu}}"
net_layers = {{ {net_layers} }}
marker_layers = {{ {marker_layers} }}
keys = {{}}
net_layers.each {{ |key, layer| keys[l2n.layer_of(layer.data)] = key }}
# A cell without devices or pins comes out without a circuit
top = l2n.netlist.circuit_by_name($topcell) || l2n.netlist.top_circuit
top && top.each_net do |net|
  dump.puts "net #{{net.cluster_id}} #{{net.name.to_s.empty? ? '-' : net.name}}"
  net_layers.each do |key, layer|
    l2n.shapes_of_net(net, layer.data, true).each {{ |p| dump.puts "shape #{{key}} #{{p}}" }}
  end
end
top && top.each_pin {{ |pin| net = top.net_for_pin(pin); dump.puts "pin #{{pin.name}} #{{net ? net.cluster_id : -1}}" }}
top && top.each_device do |device|
  cls = device.device_class
  dump.puts "device #{{device.id}} #{{cls.name}}"
  cls.parameter_definitions.each {{ |p| dump.puts "param #{{p.name}} #{{device.parameter(p.id)}}" }}
  cls.terminal_definitions.each do |t|
    net = device.net_for_terminal(t.id)
    dump.puts "terminal #{{t.name}} #{{net ? net.cluster_id : -1}}"
    next unless net
    l2n.shapes_of_terminal(device.terminal_ref(t.id)).each do |index, region|
      key = keys[index]
      region.each {{ |p| dump.puts "port #{{key}} #{{p}}" }} if key
    end
  end
end
marker_layers.each {{ |key, layer| layer.data.each {{ |p| dump.puts "marker #{{key}} #{{p}}" }} }}
label_layers = {{ {label_layers} }}
label_layers.each do |key, layer|
  layer.data.each {{ |t| dump.puts "label #{{key}} #{{t.bbox.center.x}} #{{t.bbox.center.y}} #{{t.string}}" }}
end
dump.puts "end"
dump.close
"""


def run_deck(deck, gds, cell, workdir):
    layers = {}
    for name in CONDUCTORS:
        for index, layer in enumerate(CONDUCTORS[name][0]):
            layers[f"{name}.{index}"] = layer
    for via in VIAS.values():
        layers[via] = via
    layers.update(WELL_LAYERS)
    net_layers = ", ".join(f'"{key}" => {layer}' for key, layer in layers.items())
    markers = dict(MARKER_LAYERS)
    for name, (deck_layers, own, _) in CONDUCTORS.items():
        if own:
            markers[f"all.{name}.0"] = deck_layers[0]
    marker_layers = ", ".join(f'"{key}" => {layer}' for key, layer in markers.items())
    label_layers = ", ".join(f'"{name}.0" => {layer}' for name, layer in LABEL_LAYERS.items())
    script = Path(workdir) / "dump.lvs"
    script.write_text(DUMP_SCRIPT.format(deck=deck, net_layers=net_layers, marker_layers=marker_layers,
                                         label_layers=label_layers))
    dump = Path(workdir) / "dump.txt"
    switches = {
        "run_mode": "flat", "no_net_names": "false", "spice_comments": "false",
        "net_only": "true", "top_lvl_pins": "true", "no_simplify": "true",
        "no_series_res": "true", "no_parallel_res": "true", "combine_devices": "false",
        "purge": "false", "purge_nets": "false", "topcell": cell,
        "input": str(Path(gds).resolve()), "ignore_top_ports_mismatch": "false",
        "implicit_nets": "", "log": str(Path(workdir) / "deck.log"),
        "target_netlist": str(Path(workdir) / "deck.cir"), "dump": str(dump),
    }
    command = ["klayout", "-b", "-r", str(script)]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise ExtractionError("klayout is not on the PATH") from None
    log = Path(workdir) / "deck.out"
    log.write_text(result.stdout + result.stderr)
    lines = dump.read_text().splitlines() if dump.is_file() else []
    if result.returncode != 0 or not lines or lines[-1] != "end":
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise ExtractionError(f"the kit's LVS deck failed on {gds} (exit {result.returncode}):\n{tail}")
    return lines


@dataclass
class Device:
    ident: int
    model: str
    params: dict = field(default_factory=dict)
    terminals: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)


@dataclass
class Layout:
    dbu: float
    names: dict
    shapes: dict
    pins: dict
    devices: list
    markers: dict


def read_dump(lines):
    names, shapes, pins, devices, markers, labels = {}, {}, {}, [], {}, []
    dbu = None
    net = device = terminal = None
    for line in lines:
        kind, _, rest = line.partition(" ")
        if kind == "dbu":
            dbu = float(rest)
        elif kind == "net":
            ident, name = rest.split()
            net = int(ident)
            names[net] = None if name == "-" else name
        elif kind == "shape":
            key, text = rest.split(" ", 1)
            shapes.setdefault((net, key), db.Region()).insert(db.Polygon.from_s(text))
        elif kind == "pin":
            name, ident = rest.split()
            pins[name] = int(ident)
        elif kind == "device":
            ident, model = rest.split()
            device = Device(int(ident), model)
            devices.append(device)
        elif kind == "param":
            name, value = rest.split()
            device.params[name] = float(value)
        elif kind == "terminal":
            name, ident = rest.split()
            terminal = (name, int(ident))
            device.terminals.append(terminal)
        elif kind == "port":
            key, text = rest.split(" ", 1)
            device.ports.setdefault(terminal[0], {}).setdefault(key, db.Region()).insert(db.Polygon.from_s(text))
        elif kind == "marker":
            key, text = rest.split(" ", 1)
            markers.setdefault(key, db.Region()).insert(db.Polygon.from_s(text))
        elif kind == "label":
            key, x, y, text = rest.split(" ", 3)
            labels.append((key, db.Point(int(x), int(y)), text))
        elif kind != "end":
            raise ExtractionError(f"unexpected line from the deck: {line}")
    if dbu is None:
        raise ExtractionError("the deck wrote no database unit")
    for region in shapes.values():
        region.merge()
    layout = Layout(dbu, names, shapes, pins, devices, markers)
    add_floating(layout, labels)
    return layout


def add_floating(layout, labels):
    """Make a net of each conductor piece that the deck left out, as it does with wires that reach no device."""
    serial = max(layout.names, default=0) + 1
    for key in [key for key in layout.markers if key.startswith("all.")]:
        layer = key[len("all."):]
        used = db.Region()
        for (_, shape_key), region in layout.shapes.items():
            if shape_key == layer:
                used += region
        for polygon in (layout.markers[key] - used).merged().each():
            name = next((text for label_key, point, text in labels
                         if label_key == layer and polygon.inside(point)), None)
            layout.names[serial] = name
            layout.shapes[(serial, layer)] = db.Region(polygon)
            if name and name not in layout.pins:
                layout.pins[name] = serial
            serial += 1


# Schematic

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ExtractionError(f"'{text}' is no SPICE number")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


def read_spice(paths):
    circuits = {}
    current = None
    for path in paths:
        path = Path(path)

        # Join continued lines
        lines = []
        for raw in read_text(path, "schematic").splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = circuits[words[1]] = {"ports": ports, "elements": []}
            elif head == ".ends":
                current = None
            elif head.startswith("."):
                continue
            elif current is None:
                raise ExtractionError(f"{path}: element outside a subcircuit: {line}")
            elif head.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0], nodes[-1], nodes[:-1], params))
            else:
                raise ExtractionError(f"{path}: cannot use element {words[0]}; the kit's devices are subcircuits")
    return circuits


def flatten(circuits, cell):
    if cell not in circuits:
        raise ExtractionError(f"no subcircuit {cell} in the schematic")
    devices = []

    def visit(name, nets, prefix, depth):
        if depth > 20:
            raise ExtractionError(f"{name} instantiates itself")
        circuit = circuits[name]
        for instance, model, nodes, params in circuit["elements"]:
            mapped = [nets.get(node, f"{prefix}{node}") for node in nodes]
            if model in KIT_DEVICES:
                values = {key.lower(): spice_number(value) for key, value in params.items()}
                devices.append((f"{prefix}{instance.lower()}", model, mapped, values))
            elif model in circuits:
                inner = circuits[model]["ports"]
                if len(inner) != len(mapped):
                    raise ExtractionError(f"{instance} gives {len(mapped)} nodes to {model}, which has {len(inner)}")
                visit(model, dict(zip(inner, mapped)), f"{prefix}{instance.lower()}_", depth + 1)
            else:
                raise ExtractionError(f"{instance} uses {model}, which is neither a kit device nor a subcircuit")

    ports = circuits[cell]["ports"]
    visit(cell, {port: port for port in ports}, "", 0)
    return ports, devices


# Netlist matching

def device_classes(netlist):
    classes = {}
    for model, kind in KIT_DEVICES.items():
        if kind == "mos":
            device_class = db.DeviceClassMOS4Transistor()
            device_class.equal_parameters = (db.EqualDeviceParameters(device_class.parameter_id("W"), 0.0, 0.01)
                                             + db.EqualDeviceParameters(device_class.parameter_id("L"), 0.0, 0.01))
        elif kind == "res":
            device_class = db.DeviceClassResistorWithBulk()
            device_class.equal_parameters = db.EqualDeviceParameters(device_class.parameter_id("R"), 0.0, 0.01)
        else:
            device_class = db.DeviceClassCapacitor()
            device_class.equal_parameters = db.EqualDeviceParameters(device_class.parameter_id("C"), 0.0, 0.01)
        device_class.name = model
        netlist.add(device_class)
        classes[model] = device_class
    return classes


def layout_values(device):
    kind = KIT_DEVICES[device.model]
    params = device.params
    if kind == "mos":
        return {"W": params["W"], "L": params["L"]}
    if kind == "res":
        return {"R": params["l"] * (params.get("b", 0.0) + 1) / params["w"]}
    return {"C": params["w"] * params["l"]}


def schematic_values(model, values):
    kind = KIT_DEVICES[model]
    multiplier = values.get("m", 1.0)
    if kind == "mos":
        return {"W": values["w"] * 1e6 * multiplier, "L": values["l"] * 1e6}
    if kind == "res":
        return {"R": values["l"] * (values.get("b", 0.0) + 1) / values["w"] / multiplier}
    return {"C": values["w"] * values["l"] * 1e12 * multiplier}


MATCH_TRIES = 8
SHORT = 1e-3  # ohm
OPEN = 1e6  # ohm
TERMINALS = {"mos": ["D", "G", "S", "B"], "res": ["A", "B", "W"], "cap": ["A", "B"]}


def terminal_nets(device):
    """Return the device's nets under the generic terminal names, in schematic order."""
    kind = KIT_DEVICES[device.model]
    if kind == "mos":
        terminals = dict(device.terminals)
        return {key: terminals[key] for key in TERMINALS[kind]}
    names = TERMINALS[kind]
    if len(device.terminals) != len(names):
        raise ExtractionError(f"a {device.model} came with terminals {device.terminals}")
    return {key: net for key, (_, net) in zip(names, device.terminals)}


def build_netlist(cell, ports, devices):
    """Build a KLayout netlist from (model, {terminal: net}, values) entries."""
    netlist = db.Netlist()
    classes = device_classes(netlist)
    circuit = db.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(str(name))
        return nets[name]

    for port in ports:
        pin = circuit.create_pin(str(port))
        circuit.connect_pin(pin, net(port))
    for model, terminals, values in devices:
        if len(set(terminals.values())) == 1:
            continue
        device = circuit.create_device(classes[model])
        for key, value in values.items():
            device.set_parameter(key, value)
        for terminal, name in terminals.items():
            device.connect_terminal(terminal, net(name))
    netlist.combine_devices()
    netlist.purge_nets()
    return netlist, nets


def match(cell, layout, schematic_ports, schematic_devices):
    """Pair every layout net with its schematic name, or fail."""
    names = {}
    for name, ident in layout.pins.items():
        names.setdefault(ident, name)
    missing = [port for port in schematic_ports if port not in layout.pins]
    if missing:
        raise ExtractionError(f"{cell}: the layout has no pin for {', '.join(missing)}")

    # Layout side
    entries = []
    for device in layout.devices:
        entries.append((device.model, terminal_nets(device), layout_values(device)))
    layout_ports = [layout.pins[port] for port in schematic_ports]
    layout_netlist, layout_nets = build_netlist(cell, layout_ports, entries)

    # Schematic side
    entries = []
    for _, model, nodes, values in schematic_devices:
        kind = KIT_DEVICES[model]
        entries.append((model, dict(zip(TERMINALS[kind], nodes)), schematic_values(model, values)))
    schematic_netlist, schematic_nets = build_netlist(cell, schematic_ports, entries)

    # Pair the ports by name, so that a symmetric circuit cannot swap them
    hints = [(layout_nets[layout.pins[port]], schematic_nets[port]) for port in schematic_ports]
    layout_circuit = layout_netlist.circuit_by_name(cell)
    schematic_circuit = schematic_netlist.circuit_by_name(cell)
    tried = set()
    for _ in range(MATCH_TRIES):
        comparer = db.NetlistComparer()
        for layout_net, schematic_net in hints:
            comparer.same_nets(layout_circuit, schematic_circuit, layout_net, schematic_net)
        crossref = db.NetlistCrossReference()
        if comparer.compare(layout_netlist, schematic_netlist, crossref):
            break

        # KLayout's comparer can pick the wrong branch between two symmetric
        # nets, so the first guessed pair is tried the other way round
        guessed = [(pair.first(), pair.second()) for circuit in crossref.each_circuit_pair()
                   for pair in crossref.each_net_pair(circuit)
                   if pair.status() == db.NetlistCrossReference.MatchWithWarning and pair.first() and pair.second()]
        guessed = [pair for pair in guessed if pair[0].name not in tried]
        if len(guessed) < 2:
            break
        (first_layout, first_schematic), (second_layout, second_schematic) = guessed[:2]
        tried.update((first_layout.name, second_layout.name))
        hints += [(first_layout, second_schematic), (second_layout, first_schematic)]
    else:
        crossref = None

    if crossref is None or not any(circuit.status() in (db.NetlistCrossReference.Match,
                                                         db.NetlistCrossReference.MatchWithWarning)
                                   for circuit in crossref.each_circuit_pair()):
        problems = []
        for pair in crossref.each_circuit_pair() if crossref else []:
            for net_pair in crossref.each_net_pair(pair):
                if net_pair.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                    first, second = net_pair.first(), net_pair.second()
                    problems.append(f"{first.name if first else '-'} / {second.name if second else '-'}")
        raise ExtractionError(f"{cell}: the layout does not match the schematic (nets {', '.join(problems[:8])})")

    for pair in crossref.each_circuit_pair():
        for net_pair in crossref.each_net_pair(pair):
            first, second = net_pair.first(), net_pair.second()
            if first is not None and second is not None:
                names.setdefault(int(first.name), second.name)
    return names


# Capacitance

@dataclass
class Parasitics:
    coupling: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    nodes: dict = field(default_factory=dict)

    def add(self, first, second, value):
        if first == second or value <= 0:
            return
        key = (first, second) if str(first) < str(second) else (second, first)
        self.coupling[key] = self.coupling.get(key, 0.0) + value


def conductor_regions(layout, stack):
    """Return the regions with their own capacitance and those that others face, per conductor and net."""
    regions, targets = {}, {}
    activ = layout.markers.get("activ", db.Region())
    for name in stack.conductors:
        per_net = {}
        for (net, key), region in layout.shapes.items():
            if key.split(".")[0] == name:
                per_net.setdefault(net, db.Region()).insert(region)
        for net in per_net:
            per_net[net].merge()
        targets[name] = {net: region for net, region in per_net.items() if not region.is_empty()}
        if name == "GatPoly":
            # The gate over Activ is the device's own capacitance
            per_net = {net: region - activ for net, region in per_net.items()}
        regions[name] = {net: region for net, region in per_net.items() if not region.is_empty()}
    return regions, targets


def capacitances(layout, stack, substrate, lateral_reach=None):
    dbu = layout.dbu
    result = Parasitics()
    regions, targets = conductor_regions(layout, stack)
    order = sorted(stack.conductors.values(), key=lambda conductor: conductor.bottom)
    mim = layout.markers.get("mim", db.Region())
    wells = {net: region for (net, key), region in layout.shapes.items() if key == "nwell" and not region.is_empty()}

    def near(region, others, reach):
        box = region.bbox().enlarged(reach, reach)
        return [(net, other) for net, other in others.items() if other.bbox().overlaps(box) or other.bbox().touches(box)]

    lateral_edges = {}

    # Lateral coupling on one layer
    for conductor in order:
        name = conductor.name
        if not CONDUCTORS[name][1]:
            continue
        reach = conductor.bottom if lateral_reach is None else lateral_reach
        distance = int(round(reach / dbu))
        nets = sorted(regions[name], key=str)
        for index, net in enumerate(nets):
            region = regions[name][net]
            for other, other_region in near(region, {n: regions[name][n] for n in nets[index + 1:]}, distance):
                pairs = region.separation_check(other_region, distance, False, db.Metrics.Projection)
                for pair in pairs.each():
                    length = 0.5 * (pair.first.length() + pair.second.length()) * dbu
                    space = pair.distance() * dbu
                    if length <= 0 or space <= 0:
                        continue
                    result.add(net, other, length * stack.lateral_capacitance(name, space))
                    lateral_edges.setdefault((name, net), db.Edges()).insert(pair.first)
                    lateral_edges.setdefault((name, other), db.Edges()).insert(pair.second)

    # Area and fringe down to lower conductors, wells and substrate
    for upper_index, conductor in enumerate(order):
        name = conductor.name
        if not CONDUCTORS[name][1]:
            continue
        for net, region in regions[name].items():
            remaining = region.dup()
            edges = region.edges() - lateral_edges.get((name, net), db.Edges())
            for lower in reversed(order[:upper_index]):
                if not targets[lower.name]:
                    continue
                gap_area = stack.area_capacitance(lower.top, conductor.bottom) * dbu * dbu
                fringe = stack.fringe_capacitance(conductor.thickness, lower.top, conductor.bottom) * dbu
                reach = int(round((conductor.bottom - lower.top) / dbu))
                facing = remaining - mim if {name, lower.name} == {"TopMetal1", "Metal5"} else remaining
                for other, other_region in near(remaining, targets[lower.name], reach):
                    if other != net:
                        result.add(net, other, (facing & other_region).area() * gap_area)
                        result.add(net, other, edges.inside_part(other_region.sized(reach)).length() * fringe)
                shield = db.Region()
                for _, other_region in near(remaining, targets[lower.name], reach):
                    shield += other_region
                remaining -= shield
                edges = edges.outside_part(shield.sized(reach))
                if remaining.is_empty() and edges.is_empty():
                    break

            ground_area = stack.area_capacitance(0.0, conductor.bottom) * dbu * dbu
            ground_fringe = stack.fringe_capacitance(conductor.thickness, 0.0, conductor.bottom) * dbu
            for well, well_region in wells.items():
                result.add(net, well, (remaining & well_region).area() * ground_area)
                result.add(net, well, edges.inside_part(well_region).length() * ground_fringe)
                remaining -= well_region
                edges = edges.outside_part(well_region)
            result.add(net, substrate, remaining.area() * ground_area + edges.length() * ground_fringe)

    # Fringe of lower edges up to the plates above them
    for lower_index, lower in enumerate(order):
        if not CONDUCTORS[lower.name][1]:
            continue
        for net, region in regions[lower.name].items():
            edges = region.edges() - lateral_edges.get((lower.name, net), db.Edges())
            for conductor in order[lower_index + 1:]:
                if not CONDUCTORS[conductor.name][1] or edges.is_empty():
                    continue
                reach = int(round((conductor.bottom - lower.top) / dbu))
                fringe = stack.fringe_capacitance(lower.thickness, lower.top, conductor.bottom) * dbu
                shield = db.Region()
                for other, other_region in near(region, regions[conductor.name], reach):
                    if other != net:
                        result.add(net, other, edges.inside_part(other_region.sized(reach)).length() * fringe)
                    shield += other_region
                edges = edges.outside_part(shield.sized(reach))
    return result


# Resistance

def resistance_tech(stack):
    metals = [name for name, entry in CONDUCTORS.items() if entry[2] and name in stack.conductors]
    index = {name: number for number, name in enumerate(metals)}
    tech = pex.RExtractorTech()
    for name in metals:
        conductor = pex.RExtractorTechConductor()
        conductor.layer = index[name]
        conductor.resistance = stack.conductors[name].sheet_resistance
        conductor.algorithm = pex.Algorithm.Tesselation
        tech.add_conductor(conductor)
    cuts = {}
    for via in stack.vias.values():
        if via.lower in index and via.upper in index:
            cuts[VIAS[via.name]] = len(metals) + len(cuts)
            entry = pex.RExtractorTechVia()
            entry.cut_layer = cuts[VIAS[via.name]]
            entry.bottom_conductor = index[via.lower]
            entry.top_conductor = index[via.upper]
            entry.resistance = via.resistance * via.area
            tech.add_via(entry)
    return tech, index, cuts


def terminal_contacts(layout, device):
    """Return {terminal: contact box} for the MOS terminals that are reached through contacts."""
    if KIT_DEVICES[device.model] != "mos":
        return {}
    boxes = {}
    for terminal, net in device.terminals:
        if terminal == "B":
            continue
        contacts = layout.shapes.get((net, "cont_drw"))
        if contacts is None:
            continue
        touched = db.Region()
        for region in device.ports.get(terminal, {}).values():
            touched += contacts.interacting(region)
        if not touched.is_empty():
            boxes[terminal] = touched.bbox()
    return boxes


def transistors(devices):
    """The fingers of each transistor: one model, W, L, gate and bulk, and one pair of drain and source nets."""
    groups = {}
    for device in sorted(devices, key=lambda item: item.ident):
        if KIT_DEVICES[device.model] != "mos":
            continue
        nets = terminal_nets(device)
        key = (device.model, round(device.params["W"], 4), round(device.params["L"], 4), nets["G"], nets["B"],
               frozenset((nets["D"], nets["S"])))
        groups.setdefault(key, []).append(device)
    return list(groups.values())


def resistances(layout, stack, names, result):
    """Split each net into a node per transistor terminal, joined by its wire resistance."""
    tech, index, cuts = resistance_tech(stack)
    metal1 = index["Metal1"]

    # Terminal contacts per net; the fingers of one transistor share a node
    owner = {}
    for group in transistors(layout.devices):
        for device in group:
            owner[device.ident] = group[0].ident
    terminals = {}
    for device in sorted(layout.devices, key=lambda item: item.ident):
        for terminal, box in terminal_contacts(layout, device).items():
            net = dict(device.terminals)[terminal]
            terminals.setdefault(net, []).append(((owner[device.ident], net), box))

    extractor = pex.RNetExtractor(layout.dbu)
    for net, entries in terminals.items():
        if len(entries) < 2:
            continue
        geometry = {}
        for name, layer in index.items():
            region = layout.shapes.get((net, f"{name}.0"))
            if region is not None and not region.is_empty():
                geometry[layer] = region
        for key, layer in cuts.items():
            region = layout.shapes.get((net, key))
            if region is not None and not region.is_empty():
                geometry[layer] = region
        if metal1 not in geometry:
            continue
        owners = list(dict.fromkeys(key for key, _ in entries))
        if len(owners) < 2:
            continue
        ports = [db.Polygon(box) for _, box in entries]
        network = extractor.extract(tech, geometry, {}, {metal1: ports})
        reduced = reduce_network(network, [owners.index(key) for key, _ in entries])

        # The first terminal keeps the net's name; the others become NET__k
        labels = [names[net]] + [f"{names[net]}__{number}" for number in range(1, len(owners))]
        for key, label in zip(owners, labels):
            result.nodes[key] = label
        for first, second, value in reduced:
            result.resistors.append((labels[first], labels[second], value))


def reduce_network(network, owners):
    """Eliminate the inner nodes and return (owner, owner, ohms), where owners[port] names each port's node.

    Ports of one owner, such as the fingers of one transistor, are joined
    into a single node before the reduction.
    """
    ports = max(owners) + 1
    numbers, port_of, shared = {}, {}, {}
    size = 0
    for node in network.each_node():
        if node.type() == pex.RNodeType.PolygonPort:
            target = owners[node.port_index()]
            if target not in shared:
                shared[target] = size
                port_of[size] = target
                size += 1
            numbers[node.object_id()] = shared[target]
        else:
            numbers[node.object_id()] = size
            size += 1
    rows, columns, values = [], [], []
    for element in network.each_element():
        first, second = numbers[element.a().object_id()], numbers[element.b().object_id()]
        conductance = 1.0 / max(element.resistance(), SHORT)
        rows += [first, second, first, second]
        columns += [first, second, second, first]
        values += [conductance, conductance, -conductance, -conductance]
    matrix = sparse.csr_matrix((values, (rows, columns)), shape=(size, size))

    # Join the pieces that only poly or diffusion connects
    count, component = csgraph.connected_components(matrix, directed=False)
    outer = sorted(port_of)
    inner = [node for node in range(size) if node not in port_of]
    anchors = {}
    ties = []
    for node in outer:
        piece = component[node]
        if piece in anchors:
            continue
        anchors[piece] = node
        if len(anchors) > 1:
            ties.append((port_of[anchors[component[outer[0]]]], port_of[node], SHORT))
    inner = [node for node in inner if component[node] in anchors]

    # Kron reduction onto the ports
    grounded = sparse.csc_matrix(matrix[inner][:, inner]) if inner else None
    port_block = matrix[outer][:, outer].toarray()
    if inner:
        coupling = matrix[inner][:, outer].toarray()
        port_block -= coupling.T @ sparse_linalg.splu(grounded + sparse.identity(len(inner)) * 1e-12).solve(coupling)
    resistors = list(ties)
    for i, first in enumerate(outer):
        for j in range(i + 1, len(outer)):
            conductance = -port_block[i, j]
            if conductance > 1.0 / OPEN:
                resistors.append((port_of[first], port_of[outer[j]], 1.0 / conductance))

    # Tie a port that fell off the wires to the first one
    present = sorted(set(port_of.values()))
    if present and present[0] != 0:
        resistors.append((0, present[0], SHORT))
    resistors += [(0, port, SHORT) for port in range(1, ports) if port not in present]
    return resistors


# Writer

def spice_value(value, unit=""):
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "meg")):
        if abs(value) < scale * 999.9995 or prefix == "meg":
            return f"{value / scale:.6g}{prefix}{unit}"
    return f"{value:.6g}"


def net_name(names, net, substrate_name):
    if net == "substrate":
        return substrate_name
    name = names.get(net)
    return name if name else f"n{net}"


def write_netlist(path, cell, ports, layout, names, parasitics, substrate_name, source, made_from=None):
    lines = [f"* {cell}, extracted by biaswright.layout.extract from {source}",
             f".subckt {cell} {' '.join(ports)}"]

    # Devices, each terminal on its own piece of the net
    def node(device, terminal, net):
        return parasitics.nodes.get((device.ident, terminal)) or net_name(names, net, substrate_name)

    # Write each transistor once, its fingers in parallel with their mean junctions
    fingers = {group[0].ident: group for group in transistors(layout.devices)}
    lines_of = []
    for device in sorted(layout.devices, key=lambda item: item.ident):
        kind = KIT_DEVICES[device.model]
        if kind == "mos" and device.ident not in fingers:
            continue
        terminals = terminal_nets(device)
        params = device.params
        if kind == "mos":
            group = fingers[device.ident]
            nodes = [node(device, terminals[key], terminals[key]) for key in ("D", "G", "S", "B")]
            sums = {"AS": 0.0, "AD": 0.0, "PS": 0.0, "PD": 0.0}
            for finger in group:
                turned = terminal_nets(finger)["D"] != terminals["D"]
                values = finger.params
                sums["AS"] += values["AD" if turned else "AS"]
                sums["AD"] += values["AS" if turned else "AD"]
                sums["PS"] += values["PD" if turned else "PS"]
                sums["PD"] += values["PS" if turned else "PD"]
            mean = {key: value / len(group) for key, value in sums.items()}
            values = (f"w={spice_value(params['W'] * 1e-6)} l={spice_value(params['L'] * 1e-6)} ng=1 m={len(group)} "
                      f"as={spice_value(mean['AS'] * 1e-12)} ad={spice_value(mean['AD'] * 1e-12)} "
                      f"ps={spice_value(mean['PS'] * 1e-6)} pd={spice_value(mean['PD'] * 1e-6)} pre_layout=0")
        elif kind == "res":
            nodes = [node(device, key, terminals[key]) for key in ("A", "B", "W")]
            values = (f"w={spice_value(params['w'] * 1e-6)} l={spice_value(params['l'] * 1e-6)} "
                      f"b={int(params.get('b', 0))}")
        else:
            nodes = [node(device, "A", terminals["A"]), node(device, "B", terminals["B"])]
            values = f"w={spice_value(params['w'] * 1e-6)} l={spice_value(params['l'] * 1e-6)}"
        lines_of.append(f"{' '.join(nodes)} {device.model} {values}")
    lines += [f"X{count} {text}" for count, text in enumerate(lines_of)]

    for count, (first, second, value) in enumerate(parasitics.resistors):
        lines.append(f"Rw{count} {first} {second} {value:.6g}")
    # Capacitors, one per pair of net names
    totals = {}
    for (first, second), value in parasitics.coupling.items():
        pair = sorted((net_name(names, first, substrate_name), net_name(names, second, substrate_name)))
        if pair[0] != pair[1]:
            totals[tuple(pair)] = totals.get(tuple(pair), 0.0) + value
    for count, ((first, second), value) in enumerate(sorted(totals.items())):
        lines.append(f"Cw{count} {first} {second} {value:.6g}")
    lines.append(f".ends {cell}")
    outputs.write_spice(path, "\n".join(lines) + "\n", made_from)
    return sum(totals.values())


def find_schematics(cell, design=None):
    """The netlists under build/netlist, only those made from the design when one is given."""
    folder = Path("build/netlist")
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []

    # Leave out the netlists of other design files, and refuse those of other bytes of this one
    if design is not None:
        try:
            name = outputs.design_name(design)
            files = [path for path in files if outputs.read_record(path)["design"] == name]
            for path in files:
                outputs.check(path, design)
        except outputs.OutputError as error:
            raise ExtractionError(str(error)) from None
    if not any(re.search(rf"^\.subckt\s+{re.escape(cell)}\s", read_text(path, "netlist"), re.M | re.I) for path in files):
        raise ExtractionError(f"no netlist under {folder} defines {cell}; give --schematic")
    return files


def extract(cell, gds, schematics, out, kit=KIT, itf=None, lateral_reach=None, resistance=True, made_from=None):
    started = time.monotonic()
    paths = kit_paths(kit)
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractionError(f"{gds}: no such layout")
    stack = read_itf(itf or paths["itf"])
    check_layers(gds, cell, kit_layers(paths["layers"]))
    circuits = read_spice(schematics) if schematics else None

    # Devices and connectivity from the kit's deck
    with tempfile.TemporaryDirectory(prefix="extract-") as workdir:
        layout = read_dump(run_deck(paths["deck"], gds, cell, workdir))
    unknown = sorted({device.model for device in layout.devices if device.model not in KIT_DEVICES})
    if unknown:
        raise ExtractionError(f"{cell}: the deck found {', '.join(unknown)}, which this extractor cannot write")

    # Net names from the schematic
    if circuits is not None:
        ports, schematic_devices = flatten(circuits, cell)
        names = match(cell, layout, ports, schematic_devices)
    else:
        ports = sorted(layout.pins)
        names = {ident: name for name, ident in layout.pins.items()}
    for net, name in layout.names.items():
        if name and net not in names:
            names[net] = name.replace("$", "n")
    used = set(names.values())
    for net in layout.names:
        if net not in names:
            candidate = f"n{net}"
            while candidate in used:
                candidate += "_"
            names[net] = candidate
            used.add(candidate)

    # Substrate node: the largest well-free substrate piece
    substrate_nets = [(region.area(), net) for (net, key), region in layout.shapes.items() if key == "substrate"]
    substrate = max(substrate_nets)[1] if substrate_nets else None
    connected = set(layout.pins.values())
    substrate_name = names[substrate] if substrate in connected else "0"

    parasitics = capacitances(layout, stack, "substrate", lateral_reach)
    if resistance:
        resistances(layout, stack, names, parasitics)
    total = write_netlist(Path(out), cell, ports, layout, names, parasitics, substrate_name, gds, made_from)
    return {"seconds": time.monotonic() - started, "capacitance": total, "devices": len(layout.devices),
            "nets": len(layout.names), "resistors": len(parasitics.resistors)}


# Comparison

TOLERANCE = 1.5
SMALL_NET = 1e-15
SMALL_DIFFERENCE = 0.5e-15


def read_capacitance(path):
    path = Path(path)
    lines = []
    for raw in read_text(path, "netlist").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1:
        raise ExtractionError(f"{path}: not one subcircuit")
    ports = [word for word in subckts[0].split()[2:] if "=" not in word]
    totals = {}
    for line in lines:
        if line.startswith("*") or line.startswith("."):
            continue
        words = line.split()
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise ExtractionError(f"{path}: cannot read '{line}'")
            value = spice_number(words[3])
            for node in words[1:3]:
                base = node.split("__")[0]
                totals[base] = totals.get(base, 0.0) + value
        elif words[0][0] in "XxRrMm":
            continue
        else:
            raise ExtractionError(f"{path}: cannot read '{line}'")
    if not totals:
        raise ExtractionError(f"{path}: no capacitance")
    totals.pop("0", None)
    return totals, ports


def judge(own, reference, ports, tolerance=TOLERANCE):
    """Judge every net named in both files; a port must be in both."""
    rows, unpaired = [], []
    failed = False
    for net in sorted(set(own) | set(reference)):
        if (net not in own or net not in reference) and net not in ports:
            unpaired.append((net, own.get(net), reference.get(net)))
            continue
        first, second = own.get(net, 0.0), reference.get(net, 0.0)
        ratio = first / second if second > 0 else math.inf
        if max(first, second) < SMALL_NET:
            ok = abs(first - second) <= SMALL_DIFFERENCE
        else:
            ok = second > 0 and 1 / tolerance <= ratio <= tolerance
        failed |= not ok
        rows.append((net, first, second, ratio, ok))
    if not rows:
        failed = True
    return rows, unpaired, failed


def compare(own_path, reference_path, report=None, tolerance=TOLERANCE, run=""):
    own_path, reference_path = Path(own_path), Path(reference_path)
    for path in (own_path, reference_path):
        if not path.is_file():
            raise ExtractionError(f"{path}: no such netlist")
    if own_path.read_bytes() == reference_path.read_bytes():
        raise ExtractionError(f"{own_path} and {reference_path} are the same file; there is nothing to compare")

    # A cell with extracted = set gets the own netlist back from signoff extract, under a new title
    if _elements(own_path) == _elements(reference_path):
        raise ExtractionError(f"{reference_path} holds the same elements as {own_path}, so it is not Magic's; "
                              f"extract it from a configuration without extracted =")
    own, own_ports = read_capacitance(own_path)
    reference, reference_ports = read_capacitance(reference_path)
    if own_ports != reference_ports:
        raise ExtractionError(f"the ports differ: {' '.join(own_ports)} against {' '.join(reference_ports)}")
    rows, unpaired, failed = judge(own, reference, set(own_ports), tolerance)

    print(f"{'net':<24}{'own fF':>12}{'Magic fF':>12}{'ratio':>9}")
    for net, first, second, ratio, ok in rows:
        mark = "" if ok else "  out of tolerance"
        print(f"{net:<24}{first * 1e15:>12.3f}{second * 1e15:>12.3f}{ratio:>9.3f}{mark}")
    for net, first, second in unpaired:
        side = "own" if second is None else "Magic"
        print(f"{net:<24}{(first or 0) * 1e15:>12.3f}{(second or 0) * 1e15:>12.3f}{'':>9}  only in the {side} file")
    own_total, reference_total = total_capacitance(own_path), total_capacitance(reference_path)
    print(f"{'total':<24}{own_total * 1e15:>12.3f}{reference_total * 1e15:>12.3f}"
          f"{own_total / reference_total:>9.3f}")
    if report:
        write_report(report, own_path, reference_path, rows, unpaired, own_total, reference_total, run)
    return not failed


def _elements(path):
    """The netlist's lines without comments and blank lines."""
    return [line.split() for line in read_text(path, "netlist").splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def total_capacitance(path):
    total = 0.0
    for line in read_text(path, "netlist").splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            total += spice_number(words[3])
    return total


def write_report(path, own_path, reference_path, rows, unpaired, own_total, reference_total, run):
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    marker = f"<!-- compare {own_path.stem} -->"
    table = [marker, "",
             f"Comparison of `{own_path}` with `{reference_path}`{run}.", "",
             "| net | own (fF) | Magic (fF) | ratio | within tolerance |",
             "| --- | ---: | ---: | ---: | --- |"]
    for net, first, second, ratio, ok in rows:
        table.append(f"| {net} | {first * 1e15:.3f} | {second * 1e15:.3f} | {ratio:.3f} | {'yes' if ok else 'no'} |")
    for net, first, second in unpaired:
        table.append(f"| {net} | {'-' if first is None else f'{first * 1e15:.3f}'} | "
                     f"{'-' if second is None else f'{second * 1e15:.3f}'} | | not paired |")
    table.append(f"| all capacitors | {own_total * 1e15:.3f} | {reference_total * 1e15:.3f} | "
                 f"{own_total / reference_total:.3f} | |")
    table.append(f"<!-- end {own_path.stem} -->")
    block = "\n".join(table)
    pattern = re.compile(re.escape(marker) + r".*?<!-- end " + re.escape(own_path.stem) + r" -->", re.S)
    if pattern.search(text):
        text = pattern.sub(lambda _: block, text)
    else:
        text = text.rstrip() + "\n\n" + block + "\n"
    path.write_text(text)


# Command line

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "compare":
        parser = argparse.ArgumentParser(prog="python -m biaswright.layout.extract compare")
        parser.add_argument("own")
        parser.add_argument("reference")
        parser.add_argument("--report", default="doc/extraction.md")
        parser.add_argument("--no-report", action="store_true")
        parser.add_argument("--run", default="", help="words on the run that made the figures")
        parser.add_argument("--design", default=str(ROOT / "designs" / "integrator.json"),
                            help="sizing file that the own netlist must be made from")
        parser.add_argument("--no-design", action="store_true", help="compare netlists that no design made")
        args = parser.parse_args(argv[1:])
        try:
            if not args.no_design:
                try:
                    outputs.check(args.own, args.design)
                except outputs.OutputError as error:
                    raise ExtractionError(str(error)) from None
            ok = compare(args.own, args.reference, None if args.no_report else args.report, run=args.run)
        except ExtractionError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print("compare: " + ("within tolerance" if ok else f"FAIL, a net is outside 1/{TOLERANCE} to {TOLERANCE}"))
        return 0 if ok else 1

    parser = argparse.ArgumentParser(prog="python -m biaswright.layout.extract")
    parser.add_argument("cells", nargs="+", metavar="cell")
    parser.add_argument("--gds", help="layout, build/gds/CELL.gds by default; with one cell only")
    parser.add_argument("--schematic", action="append", help="SPICE file; repeat for more (default: build/netlist/*.spice)")
    parser.add_argument("--no-schematic", action="store_true", help="name nets from the layout's labels alone")
    parser.add_argument("--out", help="build/pex/CELL.spice by default; with one cell only")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--itf")
    parser.add_argument("--no-resistance", action="store_true")
    parser.add_argument("--design", default=str(ROOT / "designs" / "integrator.json"),
                        help="sizing file that the layouts and netlists must be made from")
    parser.add_argument("--no-design", action="store_true", help="extract layouts that no design made, such as the test cases")
    args = parser.parse_args(argv)
    if len(args.cells) > 1 and (args.gds or args.out or args.schematic):
        parser.error("--gds, --out and --schematic go with one cell")
    design = None if args.no_design else Path(args.design)

    targets = {cell: Path(args.out or f"build/pex/{cell}.spice") for cell in args.cells}
    if any(Path("build/extracted").resolve() in out.resolve().parents for out in targets.values()):
        print("error: build/extracted/ holds signoff's own extraction; write elsewhere", file=sys.stderr)
        return 1

    # Remove every cell's older extraction first, and all of them when one cell fails
    outputs.remove(targets.values())
    for cell, out in targets.items():
        gds = Path(args.gds or f"build/gds/{cell}.gds")
        try:
            # Refuse a layout or a netlist made from another design
            made_from = None
            if design is not None:
                try:
                    made_from = outputs.check(gds, design)
                    for path in args.schematic or []:
                        outputs.check(path, design)
                except outputs.OutputError as error:
                    raise ExtractionError(str(error)) from None
            schematics = None if args.no_schematic else (args.schematic or find_schematics(cell, design))
            summary = extract(cell, gds, schematics, out, kit=args.kit, itf=args.itf,
                              resistance=not args.no_resistance, made_from=made_from)
        except ExtractionError as error:
            outputs.remove(targets.values())
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {out}: {summary['devices']} devices, {summary['nets']} nets, "
              f"{summary['capacitance'] * 1e15:.1f} fF, {summary['resistors']} resistors, "
              f"{summary['seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
