"""Rule-check cases for tests/test_rules.py.

This script is the generator of every CASE.nets.json in this folder and of
the CASE.gds layouts, which are not committed: the tests write them into a
folder of their own. Run it from the repository root to write them again:

    .venv/bin/python tests/cases/rules/make_cases.py
"""

import json
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from biaswright.layout import tech  # noqa: E402

GENERATOR = "tests/cases/rules/make_cases.py"
HERE = Path(__file__).resolve().parent

RING_OFFSET = 0.5
RING_HALF = 0.15
CONT_HALF = 0.08
CONT_STEP = 0.5


class Case:
    def __init__(self, name: str):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(name)
        self.nets: dict[str, list] = {}
        self.groups: list[dict] = []

    def draw(self, layer: str, region) -> None:
        if isinstance(region, db.DBox):
            region = db.Region(region.to_itype(tech.DBU))
        self.top.shapes(tech.layer(self.layout, layer)).insert(region)

    def net(self, name: str, layer: str, x: float, y: float) -> None:
        self.nets.setdefault(name, []).append({"layer": layer, "x": x, "y": y})

    def mos(self, kind: str, x: float, y: float) -> db.DBox:
        """A one-finger transistor at (x, y) in its own group; returns its unit box."""
        self.draw("Activ", db.DBox(x, y, x + 2.0, y + 1.0))
        self.draw("GatPoly", db.DBox(x + 0.9, y - 0.3, x + 1.1, y + 1.3))
        unit = db.DBox(x - 0.3, y - 0.5, x + 2.3, y + 1.5)
        if kind == "pmos":
            self.draw("pSD", db.DBox(x - 0.2, y - 0.4, x + 2.2, y + 1.4))
            self.draw("NWell", unit)
        self.groups.append({"kind": kind, "devices": ["M1"], "units": [[unit.left, unit.bottom, unit.right, unit.top]]})
        return unit

    def ring(self, kind: str, inner: db.DBox, offset: float = RING_OFFSET, gap: float = 0.0, tied: bool = True) -> None:
        """A tap ring around inner, with an opening of gap um in the middle of its top side."""
        centre = inner.enlarged(offset, offset)
        outer = centre.enlarged(RING_HALF, RING_HALF)
        frame = db.Region(outer.to_itype(tech.DBU)) - db.Region(centre.enlarged(-RING_HALF, -RING_HALF).to_itype(tech.DBU))
        if gap:
            middle = centre.center().x
            frame -= db.Region(db.DBox(middle - gap / 2, outer.top - 2 * RING_HALF, middle + gap / 2, outer.top).to_itype(tech.DBU))
        self.draw("Activ", frame)

        # Put contacts along the centre line, clear of the opening
        contacts = db.Region()
        for x, y in _along(centre):
            if gap and abs(x - centre.center().x) < gap / 2 + 0.2 and y == centre.top:
                continue
            contacts.insert(db.DBox(x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF).to_itype(tech.DBU))
        self.draw("Cont", contacts)
        supply = "vss" if kind == "ptap" else "vdd"
        if tied:
            self.draw("Metal1", frame)
            self.net(supply, "Metal1", centre.left, centre.center().y)
        else:
            self.draw("Metal1", db.DBox(outer.left - 2.0, outer.bottom, outer.left - 1.5, outer.top))
            self.net(supply, "Metal1", outer.left - 1.75, centre.center().y)

        band = db.Region(outer.enlarged(0.25, 0.25).to_itype(tech.DBU)) - db.Region(centre.enlarged(-0.4, -0.4).to_itype(tech.DBU))
        self.draw("pSD" if kind == "ptap" else "NWell", band)

    def wire(self, net: str, layer: str, low: float, high: float, x0: float = 0.0, x1: float = 10.0) -> None:
        """A horizontal wire from y = low to y = high, named at its middle."""
        self.draw(layer, db.DBox(x0, low, x1, high))
        self.net(net, layer, (x0 + x1) / 2, (low + high) / 2)

    def write(self, folder: Path) -> None:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = "make_cases"
        self.layout.write(str(folder / f"{self.name}.gds"), options)
        data = {"cell": self.name, "generator": GENERATOR, "nets": self.nets, "groups": self.groups}
        (folder / f"{self.name}.nets.json").write_text(json.dumps(data, indent=1) + "\n")


def _along(centre: db.DBox) -> list[tuple[float, float]]:
    points = []
    x = centre.left
    while x <= centre.right + 1e-9:
        points += [(round(x, 3), centre.bottom), (round(x, 3), centre.top)]
        x += CONT_STEP
    y = centre.bottom + CONT_STEP
    while y < centre.top - 1e-9:
        points += [(centre.left, round(y, 3)), (centre.right, round(y, 3))]
        y += CONT_STEP
    return points


def ring_case(name: str, device: str, rings: list, gap: float = 0.0, tied: bool = True) -> Case:
    """One transistor inside rings given from the inside out as (kind, offset)."""
    case = Case(name)
    unit = case.mos(device, 0.0, 0.0)
    for index, (kind, offset) in enumerate(rings):
        case.ring(kind, unit, offset, gap if index == 0 else 0.0, tied)
    if not rings:
        case.draw("Metal1", db.DBox(-5.0, 0.0, -4.5, 1.0))
        case.net("vss", "Metal1", -4.75, 0.5)
    return case


def shield_case(name: str, spacing: float | None = 0.3, sides: tuple = (1, -1), layer: str = "Metal2") -> Case:
    """A chop wire 0.2 um wide and 10 um long with vss wires beside it, spacing um from its edges."""
    case = Case(name)
    case.wire("chop", layer, -0.1, 0.1)
    if spacing is not None:
        for side in sides:
            edge = 0.1 + spacing
            low, high = (edge, edge + 0.2) if side > 0 else (-edge - 0.2, -edge)
            case.wire("vss", layer, round(low, 3), round(high, 3))
    return case


def cases() -> list[Case]:
    limit = tech.GATPOLY_WIDTH + 2 * tech.GATPOLY_TO_ACTIV
    made = [
        ring_case("ring_closed", "nmos", [("ptap", RING_OFFSET)]),
        ring_case("ring_gap_inside", "nmos", [("ptap", RING_OFFSET)], gap=round(limit, 3)),
        ring_case("ring_gap_past", "nmos", [("ptap", RING_OFFSET)], gap=round(limit + 0.005, 3)),
        ring_case("ring_missing", "nmos", []),
        ring_case("ring_wrong_type", "nmos", [("ntap", RING_OFFSET)]),
        ring_case("ring_untied", "nmos", [("ptap", RING_OFFSET)], tied=False),
        ring_case("ring_pmos", "pmos", [("ntap", RING_OFFSET)]),
        ring_case("ring_pmos_in_ptap", "pmos", [("ptap", RING_OFFSET)]),
        ring_case("ring_nested", "nmos", [("ptap", RING_OFFSET), ("ntap", 2.5)]),
        ring_case("ring_nested_wrong", "nmos", [("ntap", RING_OFFSET), ("ptap", 2.5)]),
        shield_case("shield_both"),
        shield_case("shield_one", sides=(1,)),
        shield_case("shield_at_limit", spacing=0.62),
        shield_case("shield_past_limit", spacing=0.625),
        shield_case("shield_metal1_bare", spacing=None, layer="Metal1"),
    ]

    # Shields on the metals above and below, or above only
    for name, layers in (("shield_above_below", ("Metal2", "Metal4")), ("shield_above_only", ("Metal4",))):
        case = shield_case(name, spacing=None, layer="Metal3")
        for layer in layers:
            case.wire("vss", layer, -1.0, 1.0, -0.5, 10.5)
        made.append(case)

    # A gate bar of chop over contacted poly, with no shield
    case = Case("shield_gate_bar")
    case.draw("GatPoly", db.DBox(0.0, -0.15, 3.0, 0.15))
    for x in (0.5, 1.5, 2.5):
        case.draw("Cont", db.DBox(x - CONT_HALF, -CONT_HALF, x + CONT_HALF, CONT_HALF))
    case.wire("chop", "Metal1", -0.145, 0.145, 0.0, 3.0)
    made.append(case)

    # A net map that names a clock where the layout has no metal
    case = shield_case("net_not_in_gds")
    case.net("ph1", "Metal2", 20.0, 20.0)
    made.append(case)
    return made


def main(folder: Path = HERE) -> int:
    for case in cases():
        case.write(folder)
        print(f"make_cases: wrote {case.name}")

    # Cut a net map short in the middle of a point
    text = (folder / "shield_both.nets.json").read_text()
    (folder / "garbled.nets.json").write_text(text[: text.index('"x"')])
    print("make_cases: wrote garbled")
    return 0


if __name__ == "__main__":
    sys.exit(main())
