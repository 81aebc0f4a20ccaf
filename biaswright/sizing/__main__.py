"""DDA sizing from the device tables"""

import argparse
import json
import sys
from pathlib import Path

from biaswright import ROOT, kit, outputs, spice
from biaswright.design import CELL_DEVICES, DEVICES, DesignError, load
from biaswright.sizing import dda, model
from biaswright.tables import DEFAULT_DIR, TableError, load_all

GENERATOR = "biaswright.sizing"


def design_text(sizing: dict, integrator: dict, cells: dict) -> str:
    """The sizing file, one device a line, so that a patch of one device stays one line."""
    lines = ["{", f'  "generator": "{GENERATOR} from the device tables in build/tables (make size); do not edit",']
    lines.append('  "integrator": {')
    items = [f'    "{key}": {json.dumps(value)}' for key, value in integrator.items()]
    lines.append(",\n".join(items))
    lines.append("  },")
    sections = [("dda", DEVICES, sizing, f'    "ibias_a": {dda.IBIAS:g},')]
    sections += [(cell, CELL_DEVICES[cell], cells[cell], None) for cell in ("chopper", "cmfb")]
    blocks = []
    for name, keys, devices, extra in sections:
        block = [f'  "{name}": {{']
        if extra:
            block.append(extra)
        block.append('    "devices": {')
        block.append(",\n".join(f'      "{key}": {json.dumps(devices[key])}' for key in keys))
        block.append("    }")
        block.append("  }")
        blocks.append("\n".join(block))
    lines.append(",\n".join(blocks))
    lines.append("}")
    return "\n".join(lines) + "\n"


def predictions(sizing: dda.Sizing) -> dict:
    rows = (
        ("dda_gain", "dda_ac.gain_db", "dB", "ai_db"),
        ("dda_ugf", "dda_ac.ugf_hz", "Hz", "ugf_hz"),
        ("white_noise", "integ_noise.white_nv", "nV/rtHz", "noise_nv"),
        ("supply_current", "integ_noise.idd_ua", "uA", "idd_ua"),
    )
    entries = []
    for row, figure, unit, key in rows:
        for result in sizing.results:
            entries.append({"row": row, "figure": figure, "unit": unit, "where": result.point.where(),
                            "value": float(getattr(result, key))})
    return {"generator": GENERATOR, "block": "integrator", "predictions": entries}


def report(sizing: dda.Sizing, limits: model.Limits) -> None:
    figures = sizing.figures
    print(f"size: {sizing.considered} signal-pair and sink candidates judged")
    print("size: device sizes")
    for key in DEVICES:
        device = sizing.devices[key]
        print(f"  {key:10s} {device['type']}  W/L = {device['w_um']:g}/{device['l_um']:g} um  ng = {device['ng']}  units = {device['units']}")
    integrator = sizing.integrator
    print(f"size: R = {integrator['r_ohm'] / 1e3:g} kohm, C = {integrator['c_f'] * 1e12:g} pF, "
          f"Cs = {integrator['cs_f'] * 1e15:g} fF, Cgg,f = {integrator['cggf_f'] * 1e15:.0f} fF")

    # Review rows R1, R3 and R5
    print(f"R1: Ai {figures['ai_tt_db']:.2f} dB at tt, {figures['ai_slow_db']:.2f} dB at the slow corner; "
          f"Af {figures['af_tt_db']:.2f} dB at tt, {figures['af_slow_db']:.2f} dB at the slow corner")
    print(f"R3: UGF at the slow corner {figures['ugf_slow_hz'] / 1e6:.3f} MHz, "
          f"with the feedback tail halved {sizing.halved_ugf_hz / 1e6:.3f} MHz (row {limits.ugf_hz / 1e6:g} MHz)")
    print(f"R5: noise at 20 kHz with flicker {figures['dda_noise_nv']:.1f} nV/rtHz from the DDA, "
          f"{figures['noise_nv']:.1f} nV/rtHz with the resistors; flicker corner {figures['flicker_corner_hz'] / 1e3:.2f} kHz")
    parts = model.flicker_parts(max(figures["slow"], key=lambda result: result.flicker_corner_hz))
    print("R5: flicker corner by device " + ", ".join(f"{name} {value / 1e3:.2f} kHz" for name, value in parts.items()))
    best = sizing.best_flicker
    print(f"size: the least flicker corner of any candidate is {best['flicker_corner_hz'] / 1e3:.2f} kHz "
          f"(gate area {best['gate_area_um2']:.0f} um2)")
    print(f"size: supply current {figures['idd_ua']:.1f} uA at most at tt and the slow corner")
    switch = sizing.switch_figures
    print(f"size: input chopper {sizing.cells['chopper']['switch_n']['w_um']:g} um switches, "
          f"{switch['chopper_ohm'] / 1e3:.2f} kohm at the slow corner, {switch['chopper_noise_nv']:.1f} nV/rtHz from both")
    print(f"size: output chopper NMOS {sizing.devices['switch_n']['w_um']:g} um, PMOS {sizing.devices['switch_p']['w_um']:g} um; "
          f"CMFB switches {sizing.cells['cmfb']['switch_n']['w_um']:g} um")
    print(f"size: R in {integrator['r_segments']} rppd segments, C in {integrator['c_units']} cap_cmim units")
    offsets = [1e3 * (result.nodes["vtop"] - result.nodes["cmfb"]) for result in figures["slow"]]
    print(f"S2: the replica sets the CMFB level {min(offsets):+.1f} to {max(offsets):+.1f} mV from the top sources' gate at the slow corner")
    for miss in (sizing.halved_miss, sizing.feedback_miss):
        if miss:
            print(f"miss: {miss}")
    for text in sizing.unmet:
        print(f"unmet: {text}")


def write(sizing: dda.Sizing, out: Path, predict: Path) -> int:
    """Write the sizing file and the predictions, or nothing when the sizing fails a row or does not load."""
    limits = sizing.limits
    failures = dda.row_failures(sizing, limits)
    if failures:
        for text in failures:
            print(f"size: row unmet in the tables: {text}", file=sys.stderr)
        print("size: refused, nothing written", file=sys.stderr)
        return 1
    # Load the new file before it replaces the committed one
    try:
        outputs.write_checked(out, design_text(sizing.devices, sizing.integrator, sizing.cells), load)
    except DesignError as error:
        print(f"size: the sizing does not load, nothing written: {error}", file=sys.stderr)
        return 1
    outputs.write_json(predict, predictions(sizing), outputs.record(out))
    print(f"size: wrote {out} and {predict}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m biaswright.sizing", description="Size the DDA from the device tables.")
    parser.add_argument("--tables", default=str(DEFAULT_DIR))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "integrator.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "designs" / "integrator.json"))
    parser.add_argument("--predict", default=str(ROOT / "build" / "predict" / "integrator.json"))
    parser.add_argument("--fs", type=float, default=1e6)
    parser.add_argument("--resistance", type=float, default=1e5)
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    # Read the kit's least sizes, the tables and the limits
    try:
        kit.device_limits()
        limits = model.read_limits(Path(args.limits))
        tables = load_all(Path(args.tables))
    except (kit.KitError, model.ModelError, TableError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    print(f"size: {len(tables)} tables, {len(limits.points)} points of {args.limits}")

    # Size, then hold every binding row at every point
    try:
        with spice.executor(args.workers, dda.load_tables, (Path(args.tables),)) as pool:
            sizing = dda.size(tables, limits, pool, fs=args.fs, resistance=args.resistance)
    except (dda.SizingError, TableError) as error:
        print(f"size: refused: {error}", file=sys.stderr)
        return 1
    report(sizing, limits)
    return write(sizing, Path(args.out), Path(args.predict))


if __name__ == "__main__":
    sys.exit(main())
