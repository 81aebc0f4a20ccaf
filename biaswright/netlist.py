"""Netlist and bench writer"""

import argparse
import sys
from pathlib import Path

import jinja2

from biaswright import ROOT, cells, kit, outputs
from biaswright.design import DesignError, load, load_brownout
from biaswright.spice import environment

GENERATOR = "biaswright.netlist"

# template and its output under the build folder
RENDERS = (
    ("templates/dda.spice.j2", "netlist/dda.spice"),
    ("templates/integrator.spice.j2", "netlist/integrator.spice"),
    ("benches/dda_ac.spice.j2", "bench/dda_ac.spice"),
    ("benches/integ_noise.spice.j2", "bench/integ_noise.spice"),
    ("benches/chopped.spice.j2", "bench/chopped.spice"),
    ("benches/integ_ac.spice.j2", "bench/integ_ac.spice"),
    ("benches/integ_swing.spice.j2", "bench/integ_swing.spice"),
)

BROWNOUT_RENDERS = (
    ("templates/brownout.spice.j2", "netlist/brownout.spice"),
    ("benches/ramp.spice.j2", "bench/ramp.spice"),
    ("benches/bor_op.spice.j2", "bench/bor_op.spice"),
    ("benches/bor_cmp.spice.j2", "bench/bor_cmp.spice"),
    ("benches/ramp_return.spice.j2", "bench/ramp_return.spice"),
)

def context(design: dict, source: Path) -> dict:
    integrator = design["integrator"]
    try:
        source = source.resolve().relative_to(ROOT)
    except ValueError:
        pass
    return {
        "generator": GENERATOR,
        "source": str(source),
        "design": design,
        "cells": cells,
        "bulk": cells.BULK,
        "models": cells.MODELS,
        "resistor_nets": cells.resistor_nets,
        "cmfb_sides": {key: cells.cmim_side(integrator[key]) for key in ("cc_f", "cs_f")},
        "c_unit_side_um": cells.cmim_side(integrator["c_f"] / integrator["c_units"]),
        "r_segment_um": cells.rppd_length(integrator["r_ohm"] / integrator["r_segments"]),
        "ibias_a": design["dda"]["ibias_a"],
        "devices": design["dda"]["devices"],
        "integrator": integrator,
        "c_side_um": cells.cmim_side(integrator["c_f"]),
        "cload_side_um": cells.cmim_side(integrator["cload_f"]),
        "cc_side_um": cells.cmim_side(integrator["cc_f"]),
        "cs_side_um": cells.cmim_side(integrator["cs_f"]),
        "r_width_um": cells.RPPD_WIDTH_UM,
        "r_length_um": cells.rppd_length(integrator["r_ohm"]),
        "r_cmfb_ohm": 1.0 / (integrator["cmfb_clock_hz"] * integrator["cs_f"]),
    }


def texts(design_path) -> dict[str, str]:
    """The integrator's netlists and benches by target, each with the record of its design."""
    design_path = Path(design_path)
    values = context(load(design_path), design_path)
    made_from = outputs.record(design_path)
    templates = environment()
    return {target: outputs.with_record(templates.get_template(template).render(values), made_from)
            for template, target in RENDERS}


def write(rendered: dict[str, str], out_dir) -> list[Path]:
    return [outputs.write_text(Path(out_dir) / target, text) for target, text in rendered.items()]


def render(design_path, out_dir) -> list[Path]:
    return write(texts(design_path), out_dir)


def brownout_context(design: dict, source: Path) -> dict:
    try:
        source = source.resolve().relative_to(ROOT)
    except ValueError:
        pass
    monitor = design["monitor"]
    lengths = {key: cells.rppd_length(monitor[key], monitor["rppd_width_um"])
               for key in ("r_unit_ohm", "tap_unit_ohm", "beta_unit_ohm")}
    return {
        "generator": GENERATOR,
        "source": str(source),
        "design": design,
        "cells": cells,
        "bulk": cells.BULK,
        "models": cells.MODELS,
        "devices": design["devices"],
        "monitor": monitor,
        "lengths": lengths,
        "stdcells": kit.kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"),
    }


def brownout_texts(design_path) -> dict[str, str]:
    design_path = Path(design_path)
    values = brownout_context(load_brownout(design_path), design_path)
    made_from = outputs.record(design_path)
    templates = environment()
    return {target: outputs.with_record(templates.get_template(template).render(values), made_from)
            for template, target in BROWNOUT_RENDERS}


def render_brownout(design_path, out_dir) -> list[Path]:
    return write(brownout_texts(design_path), out_dir)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m biaswright.netlist", description="Write the netlists and the benches.")
    parser.add_argument("--design", default=str(ROOT / "designs" / "integrator.json"))
    parser.add_argument("--brownout", default=str(ROOT / "designs" / "brownout.json"))
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args(argv)

    # Render every template before writing any, and leave none of the older
    # files when one fails, so that no later step reads a netlist of another design
    targets = [Path(args.out) / target for _, target in RENDERS + BROWNOUT_RENDERS]
    try:
        rendered = texts(args.design) | brownout_texts(args.brownout)
        written = write(rendered, args.out)
    except (DesignError, kit.KitError, jinja2.TemplateError, outputs.OutputError, OSError) as error:
        outputs.remove(targets)
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
