"""Own RC extraction and its comparison with Magic's."""

import importlib.util
import shutil
import tempfile
from pathlib import Path

import pytest

from biaswright.layout import extract

SOURCE = Path(__file__).parent / "cases" / "extract"
CASES = Path(tempfile.mkdtemp(prefix="extract-cases-"))

# Write the plate layout, which is not committed, from its generator
_spec = importlib.util.spec_from_file_location("make_plate", SOURCE / "make_plate.py")
_plate = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_plate)
_plate.main(CASES)

# Hand calculation of the 20 um x 10 um Metal4 plate in doc/extraction.md
PLATE_FARAD = 3.6719e-15

REFERENCE = """\
* cell, extracted by Magic
.subckt cell a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
C0 a vss {a}
C1 a b {ab}
C2 b vss {b}
.ends cell
"""


def write_pair(folder, scale, name="own.spice"):
    values = {"a": 10e-15, "ab": 4e-15, "b": 6e-15}
    reference = folder / "magic.spice"
    reference.write_text(REFERENCE.format(**values))
    own = folder / name
    scaled = {key: value * scale for key, value in values.items()}
    own.write_text(REFERENCE.replace("by Magic", "by biaswright").format(**scaled))
    return own, reference


def run_compare(own, reference):
    return extract.main(["compare", str(own), str(reference), "--no-report", "--no-design"])


def test_compare_accepts_a_close_copy(tmp_path):
    print("comparing a copy with 10% more capacitance")
    own, reference = write_pair(tmp_path, 1.1)
    assert run_compare(own, reference) == 0


def test_compare_refuses_the_same_file(tmp_path):
    print("comparing a file with itself")
    _, reference = write_pair(tmp_path, 1.0)
    copy = tmp_path / "copy.spice"
    shutil.copy(reference, copy)
    assert run_compare(copy, reference) != 0
    assert run_compare(reference, reference) != 0


def test_compare_refuses_the_own_netlist_under_another_title(tmp_path):
    # signoff extract hands back the own netlist for a cell with extracted =
    print("comparing the own netlist with a retitled copy of itself")
    own, _ = write_pair(tmp_path, 1.0)
    retitled = tmp_path / "retitled.spice"
    retitled.write_text(own.read_text().replace("extracted by biaswright", "extracted by the project"))
    assert run_compare(own, retitled) != 0


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_compare_refuses_a_factor_of_two(tmp_path, scale):
    print(f"comparing a copy with every capacitor times {scale}")
    own, reference = write_pair(tmp_path, scale)
    assert run_compare(own, reference) != 0


@pytest.mark.parametrize("scale", [0.99 * extract.TOLERANCE, 1 / (0.99 * extract.TOLERANCE)])
def test_compare_accepts_just_inside_the_tolerance(tmp_path, scale):
    print(f"comparing at {scale:.3f} times")
    own, reference = write_pair(tmp_path, scale)
    assert run_compare(own, reference) == 0


@pytest.mark.parametrize("scale", [1.01 * extract.TOLERANCE, 1 / (1.01 * extract.TOLERANCE)])
def test_compare_refuses_just_past_the_tolerance(tmp_path, scale):
    print(f"comparing at {scale:.3f} times")
    own, reference = write_pair(tmp_path, scale)
    assert run_compare(own, reference) != 0


def test_compare_refuses_a_missing_file(tmp_path):
    print("comparing with a missing file")
    own, reference = write_pair(tmp_path, 1.1)
    assert run_compare(own, tmp_path / "none.spice") != 0
    assert run_compare(tmp_path / "none.spice", reference) != 0


def test_compare_refuses_a_garbled_file(tmp_path):
    print("comparing with garbled netlists")
    own, reference = write_pair(tmp_path, 1.1)
    own.write_text(own.read_text().replace("C1 a b", "C1 a"))
    assert run_compare(own, reference) != 0
    own.write_text("not a netlist\n")
    assert run_compare(own, reference) != 0


def test_compare_refuses_different_ports(tmp_path):
    print("comparing netlists with different ports")
    own, reference = write_pair(tmp_path, 1.1)
    own.write_text(own.read_text().replace(".subckt cell a b vss", ".subckt cell b a vss"))
    assert run_compare(own, reference) != 0


def test_compare_judges_small_nets_by_difference():
    print("judging nets under 1 fF")
    rows, _, failed = extract.judge({"a": 0.2e-15}, {"a": 0.6e-15}, {"a"})
    assert not failed and rows[0][4]
    rows, _, failed = extract.judge({"a": 0.2e-15}, {"a": 0.8e-15}, {"a"})
    assert failed


def test_itf_stack_heights():
    print("reading the kit's ITF")
    stack = extract.read_itf(extract.kit_paths(extract.KIT)["itf"])
    metal4 = stack.conductors["Metal4"]
    metal5 = stack.conductors["Metal5"]
    assert metal4.bottom == pytest.approx(4.46)
    assert metal5.bottom - metal4.top == pytest.approx(0.54)
    assert stack.area_capacitance(0.0, metal4.bottom) < stack.area_capacitance(0.0, stack.conductors["Metal1"].bottom)


def test_itf_refuses_an_unread_line(tmp_path):
    print("reading an ITF with a line that cannot be read")
    itf = tmp_path / "bad.itf"
    text = extract.kit_paths(extract.KIT)["itf"].read_text()
    itf.write_text(text.replace("RPSQ=0.088", "RPSQ=abc", 1))
    with pytest.raises(extract.ExtractionError):
        extract.read_itf(itf)
    itf.write_text(text + "\nCONDUCTOR Metal3 {THICKNESS=0.49\n")
    with pytest.raises(extract.ExtractionError):
        extract.read_itf(itf)


def test_itf_refuses_an_unknown_layer(tmp_path):
    print("reading an ITF with a conductor the deck does not know")
    itf = tmp_path / "unknown.itf"
    text = extract.kit_paths(extract.KIT)["itf"].read_text()
    itf.write_text(text.replace("CONDUCTOR Metal3 ", "CONDUCTOR Metal9 "))
    with pytest.raises(extract.ExtractionError):
        extract.read_itf(itf)


def test_plate_matches_the_hand_calculation(tmp_path):
    print("extracting the Metal4 plate")
    out = tmp_path / "plate.spice"
    status = extract.main(["plate", "--gds", str(CASES / "plate.gds"), "--no-schematic", "--no-design", "--out", str(out)])
    assert status == 0
    capacitors = [line.split() for line in out.read_text().splitlines() if line.startswith("C")]
    assert len(capacitors) == 1
    assert set(capacitors[0][1:3]) == {"0", "plate"}
    value = float(capacitors[0][3])
    print(f"plate: {value * 1e15:.4f} fF against {PLATE_FARAD * 1e15:.4f} fF by hand")
    assert value == pytest.approx(PLATE_FARAD, rel=0.01)


def test_extractor_refuses_a_missing_layout(tmp_path):
    print("extracting a layout that does not exist")
    out = tmp_path / "none.spice"
    status = extract.main(["plate", "--gds", str(tmp_path / "none.gds"), "--no-schematic", "--no-design", "--out", str(out)])
    assert status != 0
    assert not out.exists()


def test_extractor_refuses_a_wrong_kit(tmp_path):
    print("extracting with the kit nokit")
    out = tmp_path / "plate.spice"
    status = extract.main(["plate", "--gds", str(CASES / "plate.gds"), "--no-schematic", "--no-design",
                           "--kit", "nokit", "--out", str(out)])
    assert status != 0
    assert not out.exists()


def test_extractor_refuses_a_missing_kit(tmp_path, monkeypatch):
    print("extracting with PDK_ROOT pointing nowhere")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    out = tmp_path / "plate.spice"
    status = extract.main(["plate", "--gds", str(CASES / "plate.gds"), "--no-schematic", "--no-design", "--out", str(out)])
    assert status != 0
    assert not out.exists()


def test_extractor_refuses_an_unknown_layer(tmp_path):
    print("extracting a layout with a layer the kit does not define")
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(CASES / "plate.gds"))
    cell = layout.cell("plate")
    cell.shapes(layout.layer(250, 77)).insert(db.Box(0, 0, 1000, 1000))
    gds = tmp_path / "plate.gds"
    layout.write(str(gds))
    out = tmp_path / "plate.spice"
    assert extract.main(["plate", "--gds", str(gds), "--no-schematic", "--no-design", "--out", str(out)]) != 0
    assert not out.exists()


def test_extractor_refuses_a_missing_cell(tmp_path):
    print("extracting a cell that the layout lacks")
    out = tmp_path / "other.spice"
    assert extract.main(["other", "--gds", str(CASES / "plate.gds"), "--no-schematic", "--no-design", "--out", str(out)]) != 0
    assert not out.exists()


def test_extractor_keeps_out_of_signoffs_folder(tmp_path, monkeypatch):
    print("writing into build/extracted")
    monkeypatch.chdir(tmp_path)
    out = Path("build/extracted/plate.spice")
    status = extract.main(["plate", "--gds", str(CASES / "plate.gds"), "--no-schematic", "--no-design", "--out", str(out)])
    assert status != 0
    assert not out.exists()


def test_spice_numbers():
    print("reading SPICE numbers")
    assert extract.spice_number("2.4u") == pytest.approx(2.4e-6)
    assert extract.spice_number("1meg") == pytest.approx(1e6)
    assert extract.spice_number("7.7103e-16") == pytest.approx(7.7103e-16)
    with pytest.raises(extract.ExtractionError):
        extract.spice_number("abc")


def test_schematic_is_flattened_with_instance_prefixes(tmp_path):
    print("flattening a two-level schematic")
    netlist = tmp_path / "top.spice"
    netlist.write_text(
        ".subckt inner a b vss\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2\n.ends inner\n"
        ".subckt top x vss\nXI x mid vss inner\nXR mid x vss rppd w=0.5u l=10u\n.ends top\n")
    ports, devices = extract.flatten(extract.read_spice([netlist]), "top")
    assert ports == ["x", "vss"]
    nodes = {name: nets for name, _, nets, _ in devices}
    assert nodes["xi_xm1"] == ["x", "mid", "vss", "vss"]
    assert extract.schematic_values("sg13_lv_nmos", devices[0][3])["W"] == pytest.approx(2.0)


def test_schematic_refuses_an_unknown_model(tmp_path):
    print("flattening a schematic with an unknown model")
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top x vss\nXQ x vss vss unknown_device\n.ends top\n")
    with pytest.raises(extract.ExtractionError):
        extract.flatten(extract.read_spice([netlist]), "top")
