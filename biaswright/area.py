"""Integrator area model"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from biaswright import ROOT, cells, kit, outputs, pending, spice
from biaswright.design import DesignError, load

# Sweep of the front; the design point keeps fs = 1 MHz
FS_HZ = (0.5e6, 1e6, 2e6, 4e6)
R_OHM = (50e3, 100e3, 150e3, 200e3, 300e3, 400e3, 500e3, 700e3, 1e6, 1.5e6, 2e6)
CHOSEN_FS_HZ = 1e6
MISS = 0.25
PENDING_ITEM = "bias-wright:engine:area_integrator"

# Kit values at typical
CMIM_F_UM2 = 1.5e-15
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_UM = 0.5

# Outlines as the generators draw them: a cap_cmim unit is its plate plus
# 1.8 um, the array adds its plate straps and bars on both sides, and an
# rppd segment stands in a 2 um pitch with 2.5 um of heads.
CMIM_BORDER_UM = 1.8
CMIM_ARRAY_MARGIN_UM = 14.0
RPPD_PITCH_UM = 2.0
RPPD_HEAD_UM = 2.5

# MOS unit: fingers side by side with contacted diffusion between them, and
# the source and gate bars above and below the fingers
MOS_DIFFUSION_UM = 0.35
MOS_MARGIN_UM = {"nmos": 0.0, "pmos": 0.4}
MOS_BARS_UM = {"nmos": 1.3, "pmos": 1.75}

# Routing, dummies and guard rings, as the ratio of each drawn outline to
# its priced parts, taken from the layouts of the paper's point
# (R = 100 kohm, C = 20 pF; dda 7,125 um2, chopper 138 um2, cmfb 764 um2,
# integrator 46,569 um2)
BLOCK_FACTOR = {"dda": 2.55, "chopper": 5.40, "cmfb": 2.53}
ASSEMBLY_FACTOR = 1.11

SWEEP_DIR = ROOT / "build" / "area"


class AreaError(ValueError):
    pass


def _number(table: dict, key: str, where: str) -> float:
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise AreaError(f"{where}.{key} is {value!r}, not a positive number")
    return float(value)


def mos_unit(device: dict, where: str = "device") -> float:
    """Outline of one unit of a MOS device in um2."""
    kind = device.get("type") if isinstance(device, dict) else None
    if kind not in MOS_BARS_UM:
        raise AreaError(f"{where}.type is {kind!r}")
    width = _number(device, "w_um", where)
    length = _number(device, "l_um", where)
    fingers = _number(device, "ng", where)
    across = fingers * length + (fingers + 1) * MOS_DIFFUSION_UM + 2 * MOS_MARGIN_UM[kind]
    return across * (width / fingers + MOS_BARS_UM[kind])


def mos_block(instances: dict, devices: dict, cell: str) -> float:
    """The summed unit outlines of a cell's instance table."""
    total = 0.0
    for name, (key, *_) in instances.items():
        if key not in devices:
            raise AreaError(f"{cell}: no sizing for {key} ({name})")
        device = devices[key]
        total += _number(device, "units", f"{cell}.{key}") * mos_unit(device, f"{cell}.{key}")
    return total


def cmim_unit(capacitance: float) -> float:
    """Outline of a square cap_cmim unit in um2."""
    side = math.sqrt(capacitance / CMIM_F_UM2)
    return (side + CMIM_BORDER_UM) ** 2


def capacitor_array(capacitance: float, units: int) -> float:
    """Both integrating capacitors as one near-square array with its straps."""
    side = math.sqrt(2 * units * cmim_unit(capacitance / units))
    return (side + CMIM_ARRAY_MARGIN_UM) * side


def resistor_strings(resistance: float, segments: int) -> float:
    """Both resistors as interleaved segments with a dummy at each end."""
    length = resistance / segments / RPPD_SHEET_OHM * RPPD_WIDTH_UM
    return (2 * segments + 2) * RPPD_PITCH_UM * (length + RPPD_HEAD_UM)


@dataclass
class Price:
    parts: dict = field(default_factory=dict)

    @property
    def total(self) -> float:
        return ASSEMBLY_FACTOR * sum(self.parts.values())


def price(design: dict) -> Price:
    """The integrator's outline in um2 from a sizing file's contents."""
    try:
        integrator = design["integrator"]
        dda = design["dda"]["devices"]
        chopper = design["chopper"]["devices"]
        cmfb = design["cmfb"]["devices"]
    except (KeyError, TypeError) as error:
        raise AreaError(f"the sizing has no section {error}") from None
    resistance = _number(integrator, "r_ohm", "integrator")
    capacitance = _number(integrator, "c_f", "integrator")
    segments = _number(integrator, "r_segments", "integrator")
    units = _number(integrator, "c_units", "integrator")
    if segments != int(segments) or units != int(units):
        raise AreaError("integrator.r_segments and integrator.c_units must be whole numbers")

    # Price each block, then the passives
    plates = sum(cmim_unit(_number(integrator, cells.CMFB_CAPS[name][0], "integrator")) for name in cells.CMFB_CAPS)
    copies = sum(cell == "chopper" for cell, _ in cells.INTEGRATOR.values())
    parts = {
        "dda": BLOCK_FACTOR["dda"] * mos_block(cells.DDA, dda, "dda"),
        "choppers": copies * BLOCK_FACTOR["chopper"] * mos_block(cells.CHOPPER, chopper, "chopper"),
        "cmfb": BLOCK_FACTOR["cmfb"] * (mos_block(cells.CMFB, cmfb, "cmfb") + plates),
        "capacitors": capacitor_array(capacitance, int(units)),
        "resistors": resistor_strings(resistance, int(segments)),
    }
    return Price(parts)


# Sweep

@dataclass
class Candidate:
    fs_hz: float
    r_ohm: float
    c_f: float
    design: dict | None = None
    sizing: object = None
    price: Price | None = None
    refused: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @property
    def kept(self) -> bool:
        return self.price is not None and not self.refused


def design_of(sizing) -> dict:
    """A sizing result in the layout of the sizing file."""
    return {
        "integrator": sizing.integrator,
        "dda": {"devices": sizing.devices},
        "chopper": {"devices": sizing.cells["chopper"]},
        "cmfb": {"devices": sizing.cells["cmfb"]},
    }


def judge(candidate: Candidate, sizing, limits) -> Candidate:
    """Keep a sized point that meets the noise row with margin, the UGF row at max(row, fs) and the tail-fault rule."""
    from biaswright.sizing import dda

    figures = sizing.figures
    candidate.sizing = sizing
    candidate.design = design_of(sizing)
    candidate.price = price(candidate.design)
    candidate.figures = {
        "noise_nv": figures["noise_nv"],
        "ugf_hz": figures["ugf_slow_hz"],
        "halved_ugf_hz": sizing.halved_ugf_hz,
        "idd_ua": figures["idd_ua"],
        "ai_db": figures["ai_slow_db"],
        "tail_f_ua": sizing.devices["tail_f"]["units"] * dda.PMOS_UNIT["current"] * 1e6,
    }
    if figures["noise_nv"] > dda.NOISE_MARGIN * limits.noise_nv:
        candidate.refused.append(f"noise {figures['noise_nv']:.1f} nV/rtHz over {dda.NOISE_MARGIN:g} times the row")
    if not figures["ugf_slow_hz"] >= max(limits.ugf_hz, candidate.fs_hz):
        candidate.refused.append(f"UGF {figures['ugf_slow_hz'] / 1e6:.2f} MHz under max(row, fs)")
    if sizing.halved_miss:
        candidate.refused.append(f"a halved feedback tail still gives {sizing.halved_ugf_hz / 1e6:.2f} MHz")
    candidate.refused += dda.row_failures(sizing, limits)
    candidate.refused += [text for text in sizing.unmet if "flicker corner" not in text]
    return candidate


def least_area(candidates: list, fs: float = CHOSEN_FS_HZ) -> Candidate:
    """The kept point of least area at this clock."""
    kept = [candidate for candidate in candidates if candidate.fs_hz == fs and candidate.kept]
    if not kept:
        raise AreaError(f"no point at fs = {fs / 1e6:g} MHz meets every rule")
    return min(kept, key=lambda candidate: (candidate.price.total, candidate.r_ohm))


def passive_floor(limits, fs: float, resistance: float) -> float:
    """Least price of a point, from its capacitors and resistors alone."""
    from biaswright.sizing import dda, switches

    values = dda.integrator_values(limits, fs, resistance=resistance)
    units = switches.passive_units(values["r_ohm"], values["c_f"])
    passives = capacitor_array(values["c_f"], units["c_units"]) + resistor_strings(values["r_ohm"], units["r_segments"])
    return ASSEMBLY_FACTOR * passives


def sweep(frequencies, resistances, tables, limits, pool, progress=print, least_only=False) -> list[Candidate]:
    """Size every point, or with least_only only those that can still be the least area at their clock."""
    from biaswright.sizing import dda

    found = []
    for fs in frequencies:
        floors = {resistance: passive_floor(limits, fs, resistance) for resistance in resistances}
        order = sorted(resistances, key=floors.get) if least_only else list(resistances)
        least = math.inf
        for resistance in order:
            c_f = dda.integrator_values(limits, fs, resistance=resistance)["c_f"]
            candidate = Candidate(fs, resistance, c_f)

            # Skip a point whose passives alone cost more than a kept point in total
            if least_only and floors[resistance] >= least:
                candidate.refused.append(f"not sized: the passives alone price at {floors[resistance]:,.0f} um2, "
                                         f"over the kept {least:,.0f} um2")
                progress(line(candidate))
                found.append(candidate)
                continue

            try:
                judge(candidate, dda.size(tables, limits, pool, fs=fs, resistance=resistance), limits)
            except dda.SizingError as error:
                candidate.refused.append(f"not sized: {error}")
            if candidate.kept:
                least = min(least, candidate.price.total)
            progress(line(candidate))
            found.append(candidate)
    return sorted(found, key=lambda candidate: (frequencies.index(candidate.fs_hz), resistances.index(candidate.r_ohm)))


# Report

def line(candidate: Candidate) -> str:
    head = f"area: fs {candidate.fs_hz / 1e6:g} MHz, R {candidate.r_ohm / 1e3:g} kohm, C {candidate.c_f * 1e12:.3g} pF"
    if candidate.price is None:
        return f"{head}: {candidate.refused[0]}"
    figures = candidate.figures
    verdict = "kept" if candidate.kept else "refused: " + "; ".join(candidate.refused)
    return (f"{head}: {candidate.price.total:,.0f} um2, noise {figures['noise_nv']:.1f} nV/rtHz, "
            f"UGF {figures['ugf_hz'] / 1e6:.2f} MHz, {figures['idd_ua']:.1f} uA, {verdict}")


def table(candidates: list) -> list[str]:
    rows = ["| fs (MHz) | R (kohm) | C (pF) | DDA (um2) | R (um2) | C (um2) | Total (um2) | Noise (nV/rtHz) "
            "| UGF (MHz) | Halved tail (MHz) | Current (uA) | Kept |",
            "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for candidate in candidates:
        head = f"| {candidate.fs_hz / 1e6:g} | {candidate.r_ohm / 1e3:g} | {candidate.c_f * 1e12:.3g} "
        if candidate.price is None:
            rows.append(head + "| | | | | | | | | " + candidate.refused[0].replace("|", "/") + " |")
            continue
        parts, figures = candidate.price.parts, candidate.figures
        reason = "yes" if candidate.kept else "no: " + "; ".join(candidate.refused).replace("|", "/")
        rows.append(head + f"| {parts['dda']:,.0f} | {parts['resistors']:,.0f} | {parts['capacitors']:,.0f} "
                    f"| {candidate.price.total:,.0f} | {figures['noise_nv']:.1f} | {figures['ugf_hz'] / 1e6:.2f} "
                    f"| {figures['halved_ugf_hz'] / 1e6:.2f} | {figures['idd_ua']:.1f} | {reason} |")
    return rows


def plot(candidates: list, path: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for fs in sorted({candidate.fs_hz for candidate in candidates}):
        points = [candidate for candidate in candidates if candidate.fs_hz == fs and candidate.price is not None]
        if not points:
            continue
        line_, = axes.plot([p.r_ohm / 1e3 for p in points], [p.price.total for p in points], marker="o",
                           fillstyle="none", label=f"fs = {fs / 1e6:g} MHz")
        kept = [p for p in points if p.kept]
        axes.plot([p.r_ohm / 1e3 for p in kept], [p.price.total for p in kept], "o", color=line_.get_color())
    axes.set_xscale("log")
    axes.set_xlabel("R (kohm)")
    axes.set_ylabel("Integrator area (um2)")
    axes.set_title("Area over R and fs (filled: meets every rule)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def write_report(candidates: list, chosen: Candidate, path: Path, picture: str) -> None:
    lines = [
        "# Integrator area front",
        "",
        "Written by `python -m biaswright.area` (`make area`); do not edit.",
        "",
        f"The chosen point is fs = {chosen.fs_hz / 1e6:g} MHz, R = {chosen.r_ohm / 1e3:g} kohm and "
        f"C = {chosen.c_f * 1e12:.3g} pF, priced at {chosen.price.total:,.0f} um2. "
        "A point is kept when the engine sizes it, the noise at the slow corner is at most 0.9 times the row, "
        "the UGF at the slow corner reaches the row or fs, whichever is higher, every binding row holds in the "
        "tables, and a halved feedback tail falls below the UGF row. The current is the most that the DDA draws "
        "at tt and at the slow corner.",
        "",
        f"![Area over R and fs]({picture})",
        "",
        *table(candidates),
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# Model against the drawing

def drawn_area(gds: Path, cell: str = "integrator") -> float:
    import klayout.db as db

    if not Path(gds).is_file():
        raise AreaError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"{gds}: not readable ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise AreaError(f"{gds}: no cell {cell}")
    box = top.dbbox()
    if box.empty():
        raise AreaError(f"{gds}: cell {cell} is empty")
    return box.width() * box.height()


def compare(design_path: Path, gds: Path) -> tuple[float, float, bool]:
    """Model and drawn area, and whether they differ by more than MISS."""
    try:
        sizing = load(design_path)
    except DesignError as error:
        raise AreaError(str(error)) from None
    model = price(sizing).total
    drawn = drawn_area(gds)
    return model, drawn, abs(model / drawn - 1) > MISS


def _compare_main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m biaswright.area compare",
                                     description="Compare the model's area with the drawn outline.")
    parser.add_argument("--design", default=str(ROOT / "designs" / "integrator.json"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "integrator.gds"))
    parser.add_argument("--pending", default=str(pending.DEFAULT))
    args = parser.parse_args(argv)
    try:
        model, drawn, miss = compare(Path(args.design), Path(args.gds))
        # Refuse a layout made from another design
        try:
            outputs.check(args.gds, args.design)
        except outputs.OutputError as error:
            raise AreaError(str(error)) from None
        rows = pending.read(Path(args.pending))
    except (AreaError, pending.PendingError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"area: model {model:,.0f} um2, drawn {drawn:,.0f} um2, {100 * (model / drawn - 1):+.1f}%")
    failure = f"miss: the model is more than {100 * MISS:.0f}% from the drawn outline" if miss else None
    return pending.verdict("area", failure, PENDING_ITEM, rows, Path(args.pending))


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["compare"]:
        return _compare_main(argv[1:])

    from biaswright.sizing import __main__ as sizer
    from biaswright.sizing import dda, model
    from biaswright.tables import DEFAULT_DIR, TableError, load_all

    parser = argparse.ArgumentParser(prog="python -m biaswright.area",
                                     description="Size the integrator over fs and R and keep the least area.")
    parser.add_argument("--fs", type=float, nargs="+", default=list(FS_HZ))
    parser.add_argument("--tables", default=str(DEFAULT_DIR))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "integrator.limits.toml"))
    parser.add_argument("--out", default=str(ROOT / "designs" / "integrator.json"))
    parser.add_argument("--predict", default=str(ROOT / "build" / "predict" / "integrator.json"))
    parser.add_argument("--report", help="write the front as Markdown here, with the plot beside it")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    if CHOSEN_FS_HZ not in args.fs:
        print(f"area: the sweep must hold fs = {CHOSEN_FS_HZ / 1e6:g} MHz, where the design point lies", file=sys.stderr)
        return 1

    # Read the kit's least sizes, the tables and the limits
    try:
        kit.device_limits()
        limits = model.read_limits(Path(args.limits))
        tables = load_all(Path(args.tables))
    except (kit.KitError, model.ModelError, TableError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"area: {len(args.fs)} clocks and {len(R_OHM)} resistances")

    # Size every point and keep the least area at the design clock; without a
    # report only the points that can still be the least are sized
    with spice.executor(args.workers, dda.load_tables, (Path(args.tables),)) as pool:
        candidates = sweep(args.fs, R_OHM, tables, limits, pool, least_only=not args.report)
    try:
        chosen = least_area(candidates)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"area: chosen fs {chosen.fs_hz / 1e6:g} MHz, R {chosen.r_ohm / 1e3:g} kohm, "
          f"C {chosen.c_f * 1e12:.3g} pF, {chosen.price.total:,.0f} um2 "
          + ", ".join(f"{name} {value:,.0f}" for name, value in chosen.price.parts.items()))
    if args.report:
        report = Path(args.report)
        picture = report.with_name(report.stem + "_front.png")
        plot(candidates, picture)
        write_report(candidates, chosen, report, picture.name)
        print(f"area: wrote {report} and {picture}")
    sizer.report(chosen.sizing, limits)
    return sizer.write(chosen.sizing, Path(args.out), Path(args.predict))


if __name__ == "__main__":
    sys.exit(main())
