"""Unit transistors and guard rings."""

import sys
import tempfile
from dataclasses import dataclass

import klayout.db as db

from biaswright import kit
from biaswright.layout import tech

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# Lengths in nm, the database unit
PITCH = 500
BAR = 290
VIA = 190
GRID = 5
MIN_FINGER = 1000
FINGER_STEP = 10
MIN_LENGTH = 130

PSD_OVER_BAR = 100

RING_OFFSET = 500
RING_HALF = 150
RING_PSD_HALF = 250


@dataclass
class Device:
    cell: db.Cell
    width: float
    height: float
    kind: str
    terminals: dict


def _nm(value: float) -> int:
    return tech.um(value)


def _ceil(value: int, step: int) -> int:
    return -(-value // step) * step


def _floor(value: int, step: int) -> int:
    return value // step * step


def _half_space(rule: float) -> int:
    return _ceil(_nm(rule), 2 * GRID) // 2


ACTIV_HALF = _half_space(tech.ACTIV_SPACE)
GATPOLY_HALF = _half_space(tech.GATPOLY_SPACE)
METAL1_HALF = _half_space(tech.METAL1_SPACE)
PSD_HALF = _half_space(tech.PSD_SPACE)

_loaded = False


def load_kit() -> None:
    global _loaded
    if _loaded:
        return
    for path in kit.klayout_python():
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    # The kit writes preprocessed modules under one fixed name in the temporary
    # folder and removes them again, so two builds loading it at once trip over
    # each other. Give this process a folder of its own while it loads.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="biaswright-kit-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the library
        finally:
            tempfile.tempdir = saved

    if db.Library.library_by_name(LIBRARY) is None:
        raise RuntimeError(f"the kit's PCell library {LIBRARY} did not load")
    _loaded = True


def _length_text(value_nm: int) -> str:
    return f"{value_nm / 1000:g}u"


def _check(kind: str, w: float, l: float, ng: int) -> tuple[int, int]:
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"device kind {kind!r} is neither 'nmos' nor 'pmos'")
    if int(ng) != ng or ng < 1:
        raise ValueError(f"ng = {ng} must be a whole number of fingers, at least 1")
    finger = w / ng
    finger_nm = round(finger * 1000)
    if abs(finger * 1000 - finger_nm) > 1e-6 or finger_nm % FINGER_STEP:
        raise ValueError(
            f"finger width w/ng = {finger:g} um is not a multiple of 0.01 um; "
            "the kit's PCell drops contacts on such fingers"
        )
    if finger_nm < MIN_FINGER:
        raise ValueError(
            f"finger width w/ng = {finger:g} um is below 1.0 um, "
            "which leaves no room for the drain strap"
        )
    length_nm = round(l * 1000)
    if abs(l * 1000 - length_nm) > 1e-6 or length_nm % GRID:
        raise ValueError(f"gate length l = {l:g} um is off the 5 nm grid")
    if length_nm < MIN_LENGTH:
        raise ValueError(f"gate length l = {l:g} um is below the kit's minimum of 0.13 um")
    return finger_nm, length_nm


def _prepare(layout: db.Layout) -> None:
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise ValueError(f"layout dbu is {layout.dbu}, the generators draw with {tech.DBU}")
    if not layout.technology_name:
        layout.technology_name = TECHNOLOGY
    elif layout.technology_name != TECHNOLOGY:
        raise ValueError(f"layout technology is {layout.technology_name!r}, not {TECHNOLOGY!r}")


def _pieces(layout: db.Layout, cell: db.Cell, name: str) -> list[db.Box]:
    region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def _pcell(layout: db.Layout, kind: str, ng: int, finger: int, length: int) -> tuple[db.Cell, db.Box, list, list]:
    parameters = {"w": _length_text(finger * ng), "l": _length_text(length), "ng": str(ng)}
    cell = layout.create_cell(kind, LIBRARY, parameters)
    if cell is None:
        raise RuntimeError(f"{LIBRARY} gave no {kind} PCell for {parameters}")

    # Check what the PCell drew, because it draws broken devices without a word
    activ = _pieces(layout, cell, "Activ")
    strips = _pieces(layout, cell, "Metal1")
    fingers = _pieces(layout, cell, "GatPoly")
    problem = None
    if len(activ) != 1 or activ[0].height() != finger:
        problem = "its Activ is not one finger high"
    elif len(strips) != ng + 1 or any(s.bottom != activ[0].bottom or s.top != activ[0].top for s in strips):
        problem = f"it has {len(strips)} source and drain strips, not {ng + 1}"
    elif len(fingers) != ng or any(f.width() != length for f in fingers):
        problem = f"its gates are not {ng} fingers of {length} nm"
    elif not db.Region(cell.begin_shapes_rec(tech.layer(layout, "Cont"))).count():
        problem = "it has no contacts"
    if problem:
        raise RuntimeError(f"{kind} PCell {parameters} is broken: {problem}")
    return cell, activ[0], strips, fingers


def _grid_lines(low: int, high: int) -> list[int]:
    return list(range(_ceil(low, PITCH), high + 1, PITCH))


def _unit_name(kind: str, finger: int, length: int, ng: int, role: str) -> str:
    return f"{kind}_{role}_w{finger * ng}n_l{length}n_ng{ng}"


def _build(layout: db.Layout, kind: str, w: float, l: float, ng: int, name, is_dummy: bool) -> Device:
    finger, length = _check(kind, w, l, ng)
    ng = int(ng)
    load_kit()
    _prepare(layout)
    pcell, activ, strips, fingers = _pcell(layout, kind, ng, finger, length)
    active_width = activ.width()

    # Fit the outline around the active area
    margin_x = ACTIV_HALF
    if kind == "pmos":
        margin_x = max(margin_x, _nm(tech.SD_ACTIV_ENCLOSURE) + PSD_HALF, _nm(tech.NWELL_ACTIV_ENCLOSURE))
    width = _ceil(active_width + 2 * margin_x, PITCH)
    left = _floor((width - active_width) // 2, GRID)
    right = left + active_width

    # Stack source bar, active area and gate bar on grid lines
    bar_half = BAR // 2
    metal1_space = _nm(tech.METAL1_SPACE)
    source_y = _ceil(bar_half + METAL1_HALF, PITCH)
    lowest = source_y + bar_half + metal1_space
    gate_y = _ceil(lowest + finger + bar_half + metal1_space, PITCH)
    highest = gate_y - bar_half - metal1_space - finger
    bottom = lowest + _floor((highest - lowest) // 2, GRID)
    top = bottom + finger
    drain_lines = _grid_lines(bottom + bar_half, top - bar_half)
    drain_y = min(drain_lines, key=lambda y: abs(2 * y - bottom - top))
    poly_half = _nm(tech.CONT_SIZE) // 2 + _nm(tech.CONT_GATPOLY_ENCLOSURE)
    psd_top = gate_y + poly_half + PSD_OVER_BAR
    top_margin = max(poly_half + GATPOLY_HALF, bar_half + METAL1_HALF)
    if kind == "pmos":
        top_margin = max(top_margin, psd_top - gate_y + PSD_HALF)
    height = _ceil(gate_y + top_margin, PITCH)

    # Reuse a unit that is already drawn
    role = "dummy" if is_dummy else "unit"
    cell_name = name or _unit_name(kind, finger, length, ng, role)
    cell = layout.cell(cell_name)
    fresh = cell is None
    if fresh:
        cell = layout.create_cell(cell_name)
    else:
        children = [instance.cell for instance in cell.each_inst()]
        if len(children) != 1 or children[0].cell_index() != pcell.cell_index():
            raise ValueError(f"cell {cell_name!r} exists and holds another device")

    gate_bar = db.Box(left, gate_y - bar_half, right, gate_y + bar_half)
    source_bar = db.Box(left, source_y - bar_half, right, source_y + bar_half)
    drain_strap = db.Box(left, drain_y - bar_half, right, drain_y + bar_half)
    if is_dummy:
        terminals = {"x": [("Metal1", gate_bar), ("Metal1", source_bar)]}
    else:
        terminals = {"g": [("Metal1", gate_bar)], "s": [("Metal1", source_bar)], "d": [("Metal2", drain_strap)]}

    if fresh:
        offset = db.Vector(left - activ.left, bottom - activ.bottom)
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(offset)))
        strips = [strip.moved(offset) for strip in strips]
        fingers = [gate.moved(offset) for gate in fingers]

        def draw(layer_name: str, box: db.Box) -> None:
            cell.shapes(tech.layer(layout, layer_name)).insert(box)

        # Join the gates above the active area
        draw("GatPoly", db.Box(left, gate_y - poly_half, right, gate_y + poly_half))
        for gate in fingers:
            draw("GatPoly", db.Box(gate.left, top, gate.right, gate_y))
        cont = _nm(tech.CONT_SIZE)
        enclosure = _nm(tech.CONT_GATPOLY_ENCLOSURE)
        for x in _cont_row(left + enclosure, right - enclosure):
            draw("Cont", db.Box(x, gate_y - cont // 2, x + cont, gate_y + cont // 2))
        draw("Metal1", gate_bar)

        # Join the sources below the active area
        draw("Metal1", source_bar)
        for index, strip in enumerate(strips):
            if index % 2 == 0 or is_dummy:
                draw("Metal1", db.Box(strip.left, source_y, strip.right, strip.top))

        # Join the drains on Metal2, or tie a dummy's end strips to its gate bar
        if is_dummy:
            for strip in (strips[0], strips[-1]):
                draw("Metal1", db.Box(strip.left, strip.bottom, strip.right, gate_y))
        else:
            via_half = VIA // 2
            for strip in strips[1::2]:
                center = strip.center().x
                draw("Metal1", db.Box(center - bar_half, drain_y - bar_half, center + bar_half, drain_y + bar_half))
                draw("Via1", db.Box(center - via_half, drain_y - via_half, center + via_half, drain_y + via_half))
            draw("Metal2", drain_strap)

        # Cover the gate bar with pSD, and fill the outline with NWell so that abutted PMOS units share one well
        if kind == "pmos":
            sd = _nm(tech.SD_ACTIV_ENCLOSURE)
            draw("pSD", db.Box(left - sd, bottom - _nm(tech.PSD_GATE_ENCLOSURE), right + sd, psd_top))
            draw("NWell", db.Box(0, 0, width, height))

    dbu = layout.dbu
    return Device(
        cell=cell,
        width=width * dbu,
        height=height * dbu,
        kind=kind,
        terminals={key: [(layer, box.to_dtype(dbu)) for layer, box in shapes] for key, shapes in terminals.items()},
    )


def _cont_row(low: int, high: int) -> list[int]:
    """Left edges of evenly spread contacts between low and high."""
    cont = _nm(tech.CONT_SIZE)
    pitch = cont + _nm(tech.CONT_SPACE)
    span = high - low - cont
    count = span // pitch + 1
    used = (count - 1) * pitch
    start = low + _floor((span - used) // 2, GRID)
    return [start + index * pitch for index in range(count)]


def mos(layout: db.Layout, kind: str, w: float, l: float, ng: int, name: str | None = None) -> Device:
    return _build(layout, kind, w, l, ng, name, is_dummy=False)


def dummy(layout: db.Layout, kind: str, w: float, l: float, ng: int) -> Device:
    return _build(layout, kind, w, l, ng, None, is_dummy=True)


def _frame(outer: db.Box, thickness: int) -> list[db.Box]:
    return [
        db.Box(outer.left, outer.bottom, outer.right, outer.bottom + thickness),
        db.Box(outer.left, outer.top - thickness, outer.right, outer.top),
        db.Box(outer.left, outer.bottom + thickness, outer.left + thickness, outer.top - thickness),
        db.Box(outer.right - thickness, outer.bottom + thickness, outer.right, outer.top - thickness),
    ]


def _along(start: int, end: int) -> list[int]:
    """Contact centres from start to end, both included, at least one contact pitch apart."""
    pitch = _nm(tech.CONT_SIZE) + _nm(tech.CONT_SPACE)
    intervals = max(1, (end - start) // (pitch + 2 * GRID))
    return [start + _floor((end - start) * index // intervals, GRID) for index in range(intervals + 1)]


def guard_ring(cell: db.Cell, kind: str, inner: db.DBox) -> list:
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"guard ring kind {kind!r} is neither 'ptap' nor 'ntap'")
    layout = cell.layout()
    dbu = layout.dbu
    inside = inner.to_itype(dbu)
    if inside.empty() or inside.width() < PITCH or inside.height() < PITCH:
        raise ValueError(f"guard ring around {inner} has nothing to enclose")

    def draw(layer_name: str, box: db.Box) -> None:
        cell.shapes(tech.layer(layout, layer_name)).insert(box)

    # Put the centre line half a pitch outside the group
    centre = inside.enlarged(RING_OFFSET, RING_OFFSET)
    outer = centre.enlarged(RING_HALF, RING_HALF)
    for box in _frame(outer, 2 * RING_HALF):
        draw("Activ", box)
    metal = _frame(outer, 2 * RING_HALF)
    for box in metal:
        draw("Metal1", box)

    # Place one row of contacts along the centre line
    half = _nm(tech.CONT_SIZE) // 2
    xs = _along(centre.left, centre.right)
    ys = _along(centre.bottom, centre.top)[1:-1]
    points = [(x, y) for x in xs for y in (centre.bottom, centre.top)]
    points += [(x, y) for y in ys for x in (centre.left, centre.right)]
    for x, y in points:
        draw("Cont", db.Box(x - half, y - half, x + half, y + half))

    # Add pSD for a substrate tie, or an NWell over the whole group for a well tie
    if kind == "ptap":
        for box in _frame(centre.enlarged(RING_PSD_HALF, RING_PSD_HALF), 2 * RING_PSD_HALF):
            draw("pSD", box)
    else:
        well = _ceil(RING_HALF + _nm(tech.NWELL_TIE_ENCLOSURE), 10 * GRID)
        draw("NWell", centre.enlarged(well, well))

    return [("Metal1", box.to_dtype(dbu)) for box in metal]
