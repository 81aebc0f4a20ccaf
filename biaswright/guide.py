"""Integrator sizing tables"""

import argparse
import re
import sys
from pathlib import Path

from biaswright import ROOT, cells
from biaswright.design import DesignError, load
from biaswright.netlist import context

GENERATOR = "biaswright.guide"

PREFIXES = ((1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))

SUPPLIES = set(cells.BULK.values())


def quantity(value: float, unit: str) -> str:
    """A value with an SI prefix and four significant digits at most."""
    value = float(f"{value:.4g}")
    scale, prefix = next(((scale, prefix) for scale, prefix in PREFIXES if abs(value) >= scale), PREFIXES[-1])
    return f"{value / scale:.4g} {prefix}{unit}"


def span(names: list[str], code: bool = False) -> str:
    """Instance names, with runs of three or more consecutive numbers written as a range."""
    runs = []
    for name in names:
        match = re.fullmatch(r"(\D*?)(\d+)(\D*)", name)
        shape = (match.group(1), match.group(3)) if match else None
        number = int(match.group(2)) if match else None
        last = runs[-1] if runs else None
        if last and shape and last["shape"] == shape and last["number"] + 1 == number:
            last["names"].append(name)
            last["number"] = number
        else:
            runs.append({"shape": shape, "number": number, "names": [name]})

    quote = (lambda text: f"`{text}`") if code else (lambda text: text)
    parts = []
    for run in runs:
        if len(run["names"]) >= 3:
            parts.append(f"{quote(run['names'][0])} to {quote(run['names'][-1])}")
        else:
            parts.extend(quote(name) for name in run["names"])
    return ", ".join(parts)


def kind(device: dict, drain: str, gate: str, source: str) -> str:
    """MOS type, with its role where the nets show one."""
    name = device["type"].upper()
    if drain == gate:
        return f"{name} diode"
    if gate in cells.CLOCKS and source not in SUPPLIES and drain not in SUPPLIES:
        return f"{name} switch"
    return name


def groups(instances: dict) -> dict:
    """Instances of each sizing key in the order of the cell's table, with the nets of the first."""
    found = {}
    for name, (key, drain, gate, source) in instances.items():
        entry = found.setdefault(key, {"names": [], "nets": (drain, gate, source)})
        entry["names"].append(name)
    return found


def dda_table(design: dict) -> list[str]:
    devices = design["dda"]["devices"]
    lines = [
        "| Key | Instances | Type | W (um) | L (um) | Fingers | Units | Gate area (um2) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    total = 0.0
    for key, entry in groups(cells.DDA).items():
        device = devices[key]
        area = len(entry["names"]) * device["w_um"] * device["l_um"] * device["units"]
        total += area
        lines.append(f"| `{key}` | {span(entry['names'])} | {kind(device, *entry['nets'])} | {device['w_um']:g} "
                     f"| {device['l_um']:g} | {device['ng']} | {device['units']} | {area:,.2f} |")
    lines.append(f"| Total | | | | | | | {total:,.2f} |")
    return lines


def switch_table(design: dict) -> list[str]:
    lines = [
        "| Cell | Key | Instances | Type | W (um) | L (um) | Fingers | Units |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell in ("chopper", "cmfb"):
        devices = design[cell]["devices"]
        _, instances = cells.SUBCIRCUITS[cell]
        for key, entry in groups(instances).items():
            device = devices[key]
            lines.append(f"| `{cell}` | `{key}` | {span(entry['names'])} | {kind(device, *entry['nets'])} "
                         f"| {device['w_um']:g} | {device['l_um']:g} | {device['ng']} | {device['units']} |")
    return lines


def cmfb_capacitors(key: str) -> list[str]:
    return [name for name, (sizing_key, _, _) in cells.CMFB_CAPS.items() if sizing_key == key]


def passive_table(design: dict, values: dict) -> list[str]:
    integrator = design["integrator"]
    segments = integrator["r_segments"]
    units = integrator["c_units"]
    sides = values["cmfb_sides"]
    lines = [
        "| Part | Key | Value | Drawn as |",
        "|---|---|---|---|",
        f"| R | `r_ohm`, `r_segments` | {quantity(integrator['r_ohm'], 'ohm')} "
        f"| {segments} rppd segments of {quantity(integrator['r_ohm'] / segments, 'ohm')}, "
        f"each {values['r_width_um']:g} um wide and {values['r_segment_um']:g} um long |",
        f"| C | `c_f`, `c_units` | {quantity(integrator['c_f'], 'F')} "
        f"| {units} cap_cmim units of {quantity(integrator['c_f'] / units, 'F')}, "
        f"each {values['c_unit_side_um']:g} um square |",
        f"| Cs | `cs_f` | {quantity(integrator['cs_f'], 'F')} "
        f"| cap_cmim {sides['cs_f']:g} um square ({', '.join(cmfb_capacitors('cs_f'))} in `cmfb`) |",
        f"| Cc | `cc_f` | {quantity(integrator['cc_f'], 'F')} "
        f"| cap_cmim {sides['cc_f']:g} um square ({', '.join(cmfb_capacitors('cc_f'))} in `cmfb`) |",
        f"| fs | `fs_hz` | {quantity(integrator['fs_hz'], 'Hz')} "
        f"| RC = {quantity(integrator['r_ohm'] * integrator['c_f'], 's')} |",
        f"| CMFB clock | `cmfb_clock_hz` | {quantity(integrator['cmfb_clock_hz'], 'Hz')} "
        f"| 1/(f Cs) of the drawn Cs, {quantity(values['r_cmfb_ohm'], 'ohm')}, is the resistor in `dda_ac`. The switches "
        "and the wiring of the switched node add to Cs, so the cell loads the outputs more heavily |",
        f"| Cgg,f | `cggf_f` | {quantity(integrator['cggf_f'], 'F')} "
        "| the gate capacitance of one feedback device at tt, a capacitor to ground at each feedback node in `dda_ac` |",
        f"| Load | `cload_f` | {quantity(integrator['cload_f'], 'F')} "
        f"| cap_cmim {values['cload_side_um']:g} um square on each output in `dda_ac` |",
        f"| Input common mode | `vicm_v` | {' and '.join(f'{value:g} V' for value in integrator['vicm_v'])} "
        "| the levels at which the benches run |",
    ]
    return lines


def instance_table(design: dict) -> list[str]:
    integrator = design["integrator"]
    lines = [
        "| Instance | Cell | Nets |",
        "|---|---|---|",
    ]

    # List the subcircuits with the ports that meet a net of another name
    for name, (cell, nets) in cells.INTEGRATOR.items():
        ports, _ = cells.SUBCIRCUITS[cell]
        moved = [f"`{port}` on `{net}`" for port, net in zip(ports, nets) if port != net]
        lines.append(f"| `{name}` | `{cell}` | {', '.join(moved) if moved else 'every port on the net of its name'} |")

    # List the resistor strings
    for name in cells.RESISTORS:
        pairs = cells.resistor_nets(name, integrator["r_segments"])
        inner = [end for _, end in pairs[:-1]]
        text = f"`{pairs[0][0]}` to `{pairs[-1][1]}`"
        if inner:
            text += f", inner {'node' if len(inner) == 1 else 'nodes'} {span(inner, code=True)}"
        names = [f"X{name}_{index}" for index in range(1, len(pairs) + 1)]
        lines.append(f"| {span(names, code=True)} | rppd | {text} |")

    # List the capacitor units
    for name, (top, bottom) in cells.CAPACITORS.items():
        names = [f"X{name}_{index}" for index in range(1, integrator["c_units"] + 1)]
        lines.append(f"| {span(names, code=True)} | cap_cmim | top plate on `{top}`, bottom plate on `{bottom}` |")
    return lines


def source_name(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def guide(design_path) -> tuple[str, dict]:
    """The tables of sizes from one sizing file, and the sizing they came from."""
    design_path = Path(design_path)
    design = load(design_path)
    values = context(design, design_path)
    source = source_name(design_path)
    integrator = design["integrator"]

    lines = [
        f"Generated by `python -m {GENERATOR}` from `{source}`. Do not edit by hand; edit the sizing file and run "
        "the generator again.",
        "",
        "# Integrator sizes",
        "",
        "The tables below list every size of the integrator that the sizing file holds, with the instances that "
        "carry it. The netlist writer and the layout generators read the same file. The lengths of the resistor "
        "segments and the sides of the capacitors are the drawn dimensions that the netlist writer computes from "
        "the kit's typical values.",
        "",
        "## DDA",
        "",
        f"The DDA is biased from `ibias` at {quantity(design['dda']['ibias_a'], 'A')}. W is the width of one unit "
        "over its fingers, and each instance has `units` units in parallel (`m=` on the kit device). The gate area "
        "counts every instance of the key.",
        "",
        *dda_table(design),
        "",
        "## Choppers and CMFB",
        "",
        "Both choppers (`XCI` and `XCF`) are instances of `chopper`. The DDA's output chopper is the pair of "
        "`switch_n` and `switch_p` above.",
        "",
        *switch_table(design),
        "",
        "## Passives and clocks",
        "",
        "Each side has its own R and C. The keys are those of the section `integrator` of the sizing file.",
        "",
        *passive_table(design, values),
        "",
        "## Instances of `integrator`",
        "",
        f"Each resistor is a string of {integrator['r_segments']} equal rppd segments and each capacitor is "
        f"{integrator['c_units']} equal cap_cmim units in parallel. Ports that are not listed are on the net of "
        "their own name.",
        "",
        *instance_table(design),
    ]
    return "\n".join(lines) + "\n", design


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description="Write the integrator's tables of sizes.")
    parser.add_argument("--design", default=str(ROOT / "designs" / "integrator.json"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "integrator_sizes.md"))
    args = parser.parse_args(argv)

    # Read the sizing and write the tables
    try:
        text, design = guide(args.design)
    except DesignError as error:
        print(f"guide: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        print(f"guide: {out}: cannot write ({error.strerror})", file=sys.stderr)
        return 1

    integrator = design["integrator"]
    print(f"guide: R in {integrator['r_segments']} segments and C in {integrator['c_units']} units on each side")
    print(f"guide: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
