"""MIM capacitors, poly resistors and via stacks."""

import klayout.db as db

from biaswright.layout import devices, tech

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# The rppd ends are 0.3 um high Metal1 bars; their centres sit this far outside the body
RPPD_END_CENTRE = 0.28

RESISTOR_PITCH = 2.0
PACKED_PITCH = 1.0
GRID = 0.5

# Implant and block layers of an rppd that reach the sides of its outline;
# packed side by side, neighbours are joined across the gap on these layers
RPPD_SIDE_LAYERS = {"pSD": (14, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0)}
RPPD_SIDE_SPACE = 0.42


def _on_grid(value: float, what: str) -> int:
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % 5:
        raise ValueError(f"{what} = {value:g} um is off the 5 nm grid")
    return nm


def _pieces(layout: db.Layout, cell: db.Cell, name: str) -> list[db.Box]:
    region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.bottom, box.left))


def _ceil(value: float, step: float) -> float:
    return -(-round(value * 1000) // round(step * 1000)) * step


def _wrap(layout: db.Layout, name: str, pcell: db.Cell, offset: db.Vector) -> tuple[db.Cell, bool]:
    cell = layout.cell(name)
    if cell is not None:
        children = [instance.cell for instance in cell.each_inst()]
        if len(children) != 1 or children[0].cell_index() != pcell.cell_index():
            raise ValueError(f"cell {name!r} exists and holds another device")
        return cell, False
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(offset)))
    return cell, True


def cmim(layout: db.Layout, side: float) -> devices.Device:
    """A square cap_cmim; terminals 'top' (TopMetal1) and 'bottom' (Metal5)."""
    side_nm = _on_grid(side, "cap_cmim side")
    if side < tech.MIM_MIN_SIDE:
        raise ValueError(f"cap_cmim side {side:g} um is below the kit's minimum of {tech.MIM_MIN_SIDE} um")
    if side * side > tech.MIM_MAX_AREA:
        raise ValueError(f"cap_cmim of {side:g} um square is over the kit's largest MIM of {tech.MIM_MAX_AREA:g} um2")
    devices.load_kit()
    devices._prepare(layout)
    text = f"{side_nm / 1000:g}u"
    pcell = layout.create_cell("cmim", devices.LIBRARY, {"w": text, "l": text})
    if pcell is None:
        raise RuntimeError(f"{devices.LIBRARY} gave no cmim PCell of {side:g} um")

    # Check what the PCell drew
    mim = _pieces(layout, pcell, "MIM")
    bottom = _pieces(layout, pcell, "Metal5")
    top = _pieces(layout, pcell, "TopMetal1")
    if len(mim) != 1 or mim[0].width() != side_nm or mim[0].height() != side_nm:
        raise RuntimeError(f"cmim PCell of {side:g} um is broken: its MIM is not one {side:g} um square")
    if len(bottom) != 1 or len(top) != 1 or not _pieces(layout, pcell, "Vmim"):
        raise RuntimeError(f"cmim PCell of {side:g} um is broken: it lacks a plate or its vias")

    # Leave half the wide Metal5 spacing around the bottom plate
    margin = tech.um(tech.MIM_METAL5_ENCLOSURE + tech.METAL5_WIDE_SPACE / 2)
    offset = db.Vector(margin - mim[0].left, margin - mim[0].bottom)
    cell, _ = _wrap(layout, f"cmim_{side_nm}n", pcell, offset)
    width = (side_nm + 2 * margin) * layout.dbu
    dbu = layout.dbu
    return devices.Device(
        cell=cell,
        width=width,
        height=width,
        kind="cmim",
        terminals={
            "top": [("TopMetal1", top[0].moved(offset).to_dtype(dbu))],
            "bottom": [("Metal5", bottom[0].moved(offset).to_dtype(dbu))],
        },
    )


def rppd(layout: db.Layout, width: float, length: float, pitch: float = RESISTOR_PITCH) -> devices.Device:
    """A straight rppd segment standing upright; terminals 'a' (lower end) and 'b' (upper end), both Metal1.

    The body is centred in an outline of the given pitch. When the outline is
    placed on the 0.5 um routing grid, both end bars cover a grid line.
    """
    width_nm = _on_grid(width, "rppd width")
    length_nm = _on_grid(length, "rppd length")
    if width < tech.RPPD_MIN_WIDTH:
        raise ValueError(f"rppd width {width:g} um is below the kit's minimum of {tech.RPPD_MIN_WIDTH} um")
    if length < tech.RPPD_MIN_LENGTH:
        raise ValueError(f"rppd length {length:g} um is below the kit's minimum of {tech.RPPD_MIN_LENGTH} um")
    pitch_nm = _on_grid(pitch, "rppd pitch")
    grid_nm = tech.um(GRID)
    if pitch_nm % (2 * grid_nm):
        raise ValueError(f"rppd pitch {pitch:g} um must be a whole number of um")
    devices.load_kit()
    devices._prepare(layout)
    parameters = {"w": f"{width_nm / 1000:g}u", "l": f"{length_nm / 1000:g}u", "b": "0"}
    pcell = layout.create_cell("rppd", devices.LIBRARY, parameters)
    if pcell is None:
        raise RuntimeError(f"{devices.LIBRARY} gave no rppd PCell for {parameters}")

    # Check what the PCell drew
    body = _pieces(layout, pcell, "PolyRes")
    ends = _pieces(layout, pcell, "Metal1")
    outline = pcell.bbox()
    if len(body) != 1 or body[0].width() != width_nm or body[0].height() != length_nm:
        raise RuntimeError(f"rppd PCell {parameters} is broken: its body is not {width:g} um by {length:g} um")
    if len(ends) != 2 or not _pieces(layout, pcell, "Cont"):
        raise RuntimeError(f"rppd PCell {parameters} is broken: it has {len(ends)} contacted ends, not 2")
    if outline.width() > pitch_nm:
        raise RuntimeError(f"rppd of {width:g} um does not fit a {pitch:g} um pitch")

    # Put the body's centre and the lower end's centre on grid lines
    end_centre = tech.um(RPPD_END_CENTRE)
    lower = ends[0].center().y
    if abs(lower - (body[0].bottom - end_centre)) > 10:
        raise RuntimeError(f"rppd PCell {parameters} has its lower end at an unexpected place")
    x = pitch_nm // 2 - body[0].center().x
    floor = -outline.bottom + tech.um(0.21)
    y = -(-(floor + lower) // grid_nm) * grid_nm - lower
    offset = db.Vector(x, y)
    lower_end = ends[0].moved(offset)
    upper_end = ends[1].moved(offset)

    # Lengthen the upper end bar outwards until it covers a grid line
    line = -(-upper_end.center().y // grid_nm) * grid_nm
    reach = max(upper_end.top, line + tech.um(0.15))
    extension = db.Box(upper_end.left, upper_end.bottom, upper_end.right, reach)
    height_nm = round(_ceil((max(outline.top + y, reach) + tech.um(0.21)) * layout.dbu, GRID) * 1000)
    name = f"rppd_w{width_nm}n_l{length_nm}n_p{pitch_nm}n"
    cell, fresh = _wrap(layout, name, pcell, offset)
    if fresh and extension != upper_end:
        cell.shapes(tech.layer(layout, "Metal1")).insert(extension)
    dbu = layout.dbu
    return devices.Device(
        cell=cell,
        width=pitch_nm * dbu,
        height=height_nm * dbu,
        kind="rppd",
        terminals={
            "a": [("Metal1", lower_end.to_dtype(dbu))],
            "b": [("Metal1", extension.to_dtype(dbu))],
        },
    )


def rppd_packed(device: devices.Device) -> bool:
    """Whether rppd segments of this outline need their side layers joined when placed side by side."""
    return device.width < _outline(device).width() * device.cell.layout().dbu + RPPD_SIDE_SPACE


def _outline(device: devices.Device) -> db.Box:
    return device.cell.bbox()


def join_rppd_row(cell: db.Cell, device: devices.Device, left: float, right: float, y: float) -> None:
    """Bridge the gaps between rppd segments placed side by side from left to right at height y.

    The gaps between neighbours are narrower than the kit's spacing of their
    implant and block layers, so each of those layers is drawn as one band
    over the row instead.
    """
    layout = cell.layout()
    for number, datatype in RPPD_SIDE_LAYERS.values():
        index = layout.layer(number, datatype)
        region = db.Region(device.cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            raise RuntimeError(f"rppd cell {device.cell.name} has nothing on layer {number}/{datatype}")
        box = region.bbox().to_dtype(layout.dbu)
        inset = box.left
        cell.shapes(index).insert(db.DBox(left + inset, y + box.bottom, right - (device.width - box.right), y + box.top))


def via_stack(cell: db.Cell, centre: db.DPoint, low: str, high: str) -> dict[str, db.DBox]:
    """Cuts and pads from metal low up to metal high at one point; returns the pad drawn on each metal."""
    if low not in STACK or high not in STACK:
        raise ValueError(f"via stack from {low!r} to {high!r}: both must be one of {', '.join(STACK)}")
    first, last = STACK.index(low), STACK.index(high)
    if first >= last:
        raise ValueError(f"via stack from {low} to {high} does not go up")
    layout = cell.layout()
    pads: dict[str, float] = {}
    for index in range(first, last):
        cut = CUTS[index]
        size, _, _, below, above = tech.CUT_RULES[cut]
        half = size / 2
        cell.shapes(tech.layer(layout, cut)).insert(db.DBox(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
        pads[STACK[index]] = max(pads.get(STACK[index], 0.0), below)
        pads[STACK[index + 1]] = max(pads.get(STACK[index + 1], 0.0), above)
    drawn = {}
    for name, pad in pads.items():
        half = pad / 2
        box = db.DBox(centre.x - half, centre.y - half, centre.x + half, centre.y + half)
        cell.shapes(tech.layer(layout, name)).insert(box)
        drawn[name] = box
    return drawn


def cut_pitch(cut: str) -> float:
    """Centre-to-centre distance of two cuts of one kind at their minimum spacing."""
    spacing = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42, "TopVia2": 1.06}
    return tech.CUT_RULES[cut][0] + spacing[cut]
