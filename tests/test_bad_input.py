"""Bad input at every step"""

import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from biaswright import ROOT, area, cells, guide, hbt, kit, netlist, tables
from biaswright.design import DesignError, load, load_brownout
from biaswright.layout import chopper, extract, rules
from biaswright.tables import Table, TableError

DESIGN = ROOT / "designs" / "integrator.json"
BROWNOUT = ROOT / "designs" / "brownout.json"
TABLES = tables.DEFAULT_DIR


def edited(folder: Path, change, source: Path = DESIGN) -> Path:
    design = json.loads(source.read_text())
    change(design)
    path = folder / source.name
    path.write_text(json.dumps(design, indent=1))
    return path


def one_line(captured) -> str:
    """The single line a refused step prints on stderr."""
    lines = [line for line in captured.err.splitlines() if line.strip()]
    print("\n".join(lines))
    assert len(lines) == 1, lines
    assert "Traceback" not in captured.err
    return lines[0]


def outline(path: Path, cell: str = "integrator", side: float = 100.0) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(50, 0)).insert(db.DBox(0, 0, side, side))
    top.shapes(layout.layer(50, 25)).insert(db.DText(cell, db.DTrans(side / 2, side / 2)))
    layout.write(str(path))
    return path


def truncated(path: Path, folder: Path) -> Path:
    cut = folder / f"cut_{path.name}"
    data = path.read_bytes()
    cut.write_bytes(data[: len(data) // 2])
    return cut


# Sizes below the kit's least sizes

def short_gate(design):
    design["chopper"]["devices"]["switch_n"]["l_um"] = 0.05


def step_netlists(path, folder):
    out = folder / "build"
    return netlist.main(["--design", str(path), "--out", str(out)]), out


def step_layouts(path, folder):
    out = folder / "gds" / "chopper.gds"
    return chopper.main(["--design", str(path), "--out", str(out)]), out


def step_area(path, folder):
    gds = outline(folder / "integrator.gds", side=150.0)
    return area.main(["compare", "--design", str(path), "--gds", str(gds)]), folder / "none"


def step_guide(path, folder):
    out = folder / "integrator_sizes.md"
    return guide.main(["--design", str(path), "--out", str(out)]), out


@pytest.mark.parametrize("step", [step_netlists, step_layouts, step_area, step_guide])
def test_a_gate_below_the_kit_is_refused_by_every_step(tmp_path, capsys, step):
    path = edited(tmp_path, short_gate)
    print(f"{step.__name__} with a 0.05 um gate")
    status, out = step(path, tmp_path)
    line = one_line(capsys.readouterr())
    assert status != 0
    assert not out.exists()
    assert str(path) in line
    assert "chopper.devices.switch_n.l_um" in line and "0.13 um" in line and "sg13_lv_nmos" in line


def test_the_least_sizes_are_read_from_the_kit():
    limits = kit.device_limits()
    print(limits)
    assert limits["sg13_lv_nmos"] == (0.15, 0.13)
    assert limits["sg13_lv_pmos"] == (0.15, 0.13)
    assert limits["sg13_hv_nmos"] == (0.3, 0.45)
    assert limits["sg13_hv_pmos"] == (0.3, 0.4)
    assert limits["rppd"] == (0.5, 0.5)
    assert limits["cap_cmim"] == (1.14, 1.14)


def set_device(key, field, value):
    return lambda design: design["devices"][key].update({field: value})


def set_monitor(key, value):
    return lambda design: design["monitor"].update({key: value})


def set_capacitor(key, value):
    return lambda design: design["capacitors"].update({key: value})


# change at the limit, change just past it, field named
MONITOR_EDGES = {
    "lv_nmos_length": (set_device("follower", "l_um", 0.13), set_device("follower", "l_um", 0.12), "devices.follower.l_um"),
    "lv_pmos_width": (set_device("hold_p", "w_um", 0.15), set_device("hold_p", "w_um", 0.14), "devices.hold_p.w_um"),
    "hv_nmos_length": (set_device("clamp", "l_um", 0.45), set_device("clamp", "l_um", 0.44), "devices.clamp.l_um"),
    "hv_nmos_width": (set_device("start_core", "w_um", 0.3), set_device("start_core", "w_um", 0.29),
                      "devices.start_core.w_um"),
    "cmim_side": (set_capacitor("decision_node", 1.14), set_capacitor("decision_node", 1.13), "capacitors.decision_node"),
    "rppd_width": (set_monitor("rppd_width_um", 0.5), set_monitor("rppd_width_um", 0.49), "monitor.rppd_width_um"),
    "rppd_length": (set_monitor("beta_unit_ohm", 400.0), set_monitor("beta_unit_ohm", 390.0), "monitor.beta_unit_ohm"),
}


@pytest.mark.parametrize("case", sorted(MONITOR_EDGES))
def test_the_monitor_is_held_to_the_kit_just_past_each_limit(tmp_path, case):
    at_limit, past_limit, field = MONITOR_EDGES[case]
    load_brownout(edited(tmp_path, at_limit, BROWNOUT))
    with pytest.raises(DesignError, match=field) as caught:
        load_brownout(edited(tmp_path, past_limit, BROWNOUT))
    print(caught.value)
    assert "below the kit's least" in str(caught.value)


def set_integrator(key, value):
    return lambda design: design["integrator"].update({key: value})


def set_switch(field, value):
    return lambda design: design["cmfb"]["devices"]["switch_p"].update({field: value})


# 2.14 fF and 2.10 fF give sides of 1.14 um and 1.13 um; 1277 and 1278
# segments of 500 kohm give rppd of 0.50 um and 0.49 um
INTEGRATOR_EDGES = {
    "lv_pmos_length": (set_switch("l_um", 0.13), set_switch("l_um", 0.12), "cmfb.devices.switch_p.l_um"),
    "cmim_side": (set_integrator("cs_f", 2.14e-15), set_integrator("cs_f", 2.10e-15), "integrator.cs_f"),
    "rppd_segment": (set_integrator("r_segments", 1277), set_integrator("r_segments", 1278), "integrator.r_segments"),
}


@pytest.mark.parametrize("case", sorted(INTEGRATOR_EDGES))
def test_the_integrator_is_held_to_the_kit_just_past_each_limit(tmp_path, case):
    at_limit, past_limit, field = INTEGRATOR_EDGES[case]
    assert cells.cmim_side(2.14e-15) == 1.14 and cells.cmim_side(2.10e-15) == 1.13
    assert cells.rppd_length(500e3 / 1277) == 0.5 and cells.rppd_length(500e3 / 1278) == 0.49
    load(edited(tmp_path, at_limit))
    with pytest.raises(DesignError, match=field) as caught:
        load(edited(tmp_path, past_limit))
    print(caught.value)
    assert "below the kit's least" in str(caught.value)


def fake_kit(folder: Path, text: str) -> Path:
    path = folder.joinpath(kit.KIT, *kit.TECH_JSON)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def tech_without(key):
    params = json.loads(kit.kit_path(*kit.TECH_JSON).read_text())["techParams"]
    params.pop(key)
    return json.dumps({"techParams": params})


def tech_with(key, value):
    params = json.loads(kit.kit_path(*kit.TECH_JSON).read_text())["techParams"]
    params[key] = value
    return json.dumps({"techParams": params})


@pytest.mark.parametrize("make_text, message", [
    (lambda: "{not json", "not a readable tech file"),
    (lambda: tech_without("nmosHV_minL"), r"techParams\.nmosHV_minL is missing"),
    (lambda: tech_with("rppd_minW", "wide"), r"techParams\.rppd_minW = 'wide' is not a length"),
])
def test_a_garbled_kit_tech_file_fails_the_design(tmp_path, monkeypatch, make_text, message):
    path = fake_kit(tmp_path, make_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DesignError, match=message) as caught:
        load(DESIGN)
    print(caught.value)
    assert str(path) in str(caught.value) and str(DESIGN) in str(caught.value)


# Tables that are missing, cut short or of another corner

def table_folder(folder: Path, change=None) -> Path:
    """Links to every built table and a fresh marker, changed as the case asks."""
    folder.mkdir()
    for source in sorted(TABLES.glob("*.npz")):
        (folder / source.name).symlink_to(source)
    if change:
        change(folder)
    (folder / ".built").touch()
    return folder


def asks_for_tables(folder: Path) -> int:
    """make -q on the tables' marker in folder: 0 when nothing would be built, 1 when the tables would be."""
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "-q", "-C", str(ROOT), f"TABLE_DIR={folder}", f"{folder}/.built"],
                            capture_output=True, text=True, env=env, timeout=120)
    print(result.stdout + result.stderr)
    return result.returncode


def delete_table(folder):
    (folder / "pmos_ff_125C.npz").unlink()


def ss_over_tt(folder):
    (folder / "nmos_tt_27C.npz").unlink()
    (folder / "nmos_tt_27C.npz").symlink_to(TABLES / "nmos_ss_27C.npz")


def cut_rppd(folder):
    (folder / "rppd_typ.npz").unlink()
    data = (TABLES / "rppd_typ.npz").read_bytes()
    (folder / "rppd_typ.npz").write_bytes(data[: len(data) // 2])


def test_make_tables_builds_nothing_when_every_table_is_sound(tmp_path):
    assert asks_for_tables(table_folder(tmp_path / "tables")) == 0


@pytest.mark.parametrize("change", [delete_table, ss_over_tt, cut_rppd])
def test_make_tables_builds_again_for_a_bad_table(tmp_path, change):
    print(f"tables with {change.__name__}")
    assert asks_for_tables(table_folder(tmp_path / "tables", change)) == 1


@pytest.mark.parametrize("source, target, recorded", [
    ("nmos_ss_27C", "nmos_tt_27C", "records corner ss, but its file name gives corner tt"),
    ("nmos_tt_125C", "nmos_tt_27C", "records temperature 125 C, but its file name gives temperature 27 C"),
    ("pmos_tt_27C", "nmos_tt_27C", "records device sg13_lv_pmos, but its file name gives device sg13_lv_nmos"),
    ("pmos_ff_-20C", "nmos_tt_27C", "records device sg13_lv_pmos and corner ff and temperature -20 C"),
])
def test_a_table_of_another_device_corner_or_temperature_is_refused(tmp_path, source, target, recorded):
    path = tmp_path / f"{target}.npz"
    path.symlink_to(TABLES / f"{source}.npz")
    with pytest.raises(TableError) as caught:
        Table(path)
    print(caught.value)
    assert str(caught.value).startswith(f"{path}: {recorded}")


def test_the_size_step_refuses_the_ss_table_over_the_tt_table(tmp_path):
    folder = table_folder(tmp_path / "tables", ss_over_tt)
    with pytest.raises(TableError, match="nmos_tt_27C.npz: records corner ss") as caught:
        tables.load_all(folder)
    print(caught.value)


def test_a_table_under_another_name_is_refused(tmp_path):
    path = tmp_path / "nmos_typical.npz"
    path.symlink_to(TABLES / "nmos_tt_27C.npz")
    with pytest.raises(TableError, match="the file name must read KIND_CORNER_TEMPC.npz"):
        Table(path)


def test_an_hbt_or_rppd_table_of_another_corner_is_refused(tmp_path):
    (tmp_path / "npn13G2_typ.npz").symlink_to(TABLES / "npn13G2_wcs.npz")
    (tmp_path / "rppd_typ.npz").symlink_to(TABLES / "rppd_bcs.npz")
    with pytest.raises(hbt.HbtError, match="npn13G2_typ.npz: records corner wcs, but its file name gives corner typ"):
        hbt.delta_vbe(8, 1e-6, 27, "typ", folder=tmp_path)
    with pytest.raises(hbt.RppdError, match="rppd_typ.npz: records corner bcs, but its file name gives corner typ"):
        hbt.rppd_ohm(10, "typ", 27, folder=tmp_path)


def test_the_table_check_names_each_bad_table(tmp_path, capsys):
    folder = table_folder(tmp_path / "tables", lambda folder: (ss_over_tt(folder), cut_rppd(folder)))
    assert tables.main(["--check", "--out", str(folder)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "nmos_tt_27C.npz: records corner ss" in err and "rppd_typ.npz: not a readable table" in err
    assert len(err.strip().splitlines()) == 2


# A missing kit

def empty_root(folder: Path, with_kit_folder: bool) -> Path:
    root = folder / "pdk"
    (root / kit.KIT if with_kit_folder else root).mkdir(parents=True)
    return root


@pytest.mark.parametrize("with_kit_folder", [False, True])
@pytest.mark.parametrize("builder", [tables.main, hbt.main])
def test_the_tables_stop_on_a_missing_kit(tmp_path, monkeypatch, capsys, builder, with_kit_folder):
    root = empty_root(tmp_path, with_kit_folder)
    monkeypatch.setenv("PDK_ROOT", str(root))
    out = tmp_path / "tables"
    assert builder(["--out", str(out)]) != 0
    line = one_line(capsys.readouterr())
    assert str(root) in line
    assert not out.exists()


def test_make_tables_stops_on_a_missing_kit(tmp_path):
    root = empty_root(tmp_path, False)
    folder = tmp_path / "tables"
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    env["PDK_ROOT"] = str(root)
    result = subprocess.run(["make", "-C", str(ROOT), f"TABLE_DIR={folder}", "tables"],
                            capture_output=True, text=True, env=env, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert f"tables: {kit.KIT} is not installed under PDK_ROOT ({root})" in result.stderr
    assert not folder.exists()


@pytest.mark.parametrize("with_kit_folder", [False, True])
def test_a_layout_stops_on_a_missing_kit(tmp_path, monkeypatch, capsys, with_kit_folder):
    root = empty_root(tmp_path, with_kit_folder)
    monkeypatch.setenv("PDK_ROOT", str(root))
    out = tmp_path / "chopper.gds"
    assert chopper.main(["--design", str(DESIGN), "--out", str(out)]) != 0
    line = one_line(capsys.readouterr())
    assert str(root) in line
    assert not out.exists()


def test_netlists_stop_on_a_kit_without_its_standard_cells(tmp_path, monkeypatch, capsys):
    root = tmp_path / "pdk"
    fake_kit(root, kit.kit_path(*kit.TECH_JSON).read_text())
    monkeypatch.setenv("PDK_ROOT", str(root))
    out = tmp_path / "build"
    assert netlist.main(["--out", str(out)]) != 0
    line = one_line(capsys.readouterr())
    assert "sg13g2_stdcell.spice: missing from the kit" in line
    assert not list(out.rglob("*.spice"))


# PDK_ROOT unset

def test_an_unset_pdk_root_uses_the_default_that_the_readme_names(tmp_path, monkeypatch):
    assert f"`{kit.DEFAULT_ROOT}`" in (ROOT / "README.md").read_text()
    assert f"export PDK_ROOT ?= {kit.DEFAULT_ROOT}" in (ROOT / "Makefile").read_text()
    (tmp_path / kit.KIT).mkdir()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "DEFAULT_ROOT", str(tmp_path))
    assert kit.pdk_root() == tmp_path / kit.KIT


def test_an_unset_pdk_root_without_the_kit_says_so(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "DEFAULT_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as caught:
        kit.pdk_root()
    print(caught.value)
    assert str(caught.value).startswith(f"{kit.KIT} is not installed under {tmp_path}, the default when PDK_ROOT is unset")


def test_the_extraction_finds_the_kit_at_the_default(monkeypatch):
    installed = kit.pdk_root().parent
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "DEFAULT_ROOT", str(installed))
    paths = extract.kit_paths(kit.KIT)
    assert paths["deck"].is_file()


# Layouts and netlists that cannot be read

def test_the_extraction_refuses_a_truncated_layout(tmp_path, capsys):
    gds = truncated(outline(tmp_path / "plate.gds", "plate"), tmp_path)
    out = tmp_path / "plate.spice"
    assert extract.main(["plate", "--gds", str(gds), "--no-schematic", "--no-design", "--out", str(out)]) != 0
    line = one_line(capsys.readouterr())
    assert str(gds) in line and "not a readable layout" in line
    assert not out.exists()


def test_the_extraction_refuses_a_schematic_that_is_not_text(tmp_path, capsys):
    gds = outline(tmp_path / "plate.gds", "plate")
    schematic = tmp_path / "plate_schematic.spice"
    schematic.write_bytes(b"\xff\xfe\x00.subckt plate\x9c\n")
    out = tmp_path / "plate.spice"
    assert extract.main(["plate", "--gds", str(gds), "--schematic", str(schematic), "--no-design", "--out", str(out)]) != 0
    line = one_line(capsys.readouterr())
    assert str(schematic) in line and "cannot read the schematic" in line
    assert not out.exists()


def test_the_comparison_refuses_a_netlist_that_is_not_text(tmp_path, capsys):
    own = tmp_path / "own.spice"
    own.write_bytes(b"\xff\xfe\x00C1 a b 1f\n")
    reference = tmp_path / "magic.spice"
    reference.write_text(".subckt cell a b\nC1 a b 1f\n.ends cell\n")
    assert extract.main(["compare", str(own), str(reference), "--no-report", "--no-design"]) != 0
    line = one_line(capsys.readouterr())
    assert str(own) in line and "cannot read the netlist" in line


def test_the_rule_script_and_the_area_check_refuse_a_truncated_layout(tmp_path, capsys):
    gds = truncated(ROOT / "build" / "gds" / "chopper.gds", tmp_path)
    report = tmp_path / "rules_chopper.txt"
    status = rules.main(["chopper", "--gds", str(gds), "--nets", str(ROOT / "build" / "gds" / "chopper.nets.json"),
                         "--report", str(report), "--no-design"])
    assert status == 2
    assert f"layout {gds} cannot be read" in report.read_text()
    capsys.readouterr()

    whole = truncated(outline(tmp_path / "integrator.gds", side=150.0), tmp_path)
    assert area.main(["compare", "--design", str(DESIGN), "--gds", str(whole)]) != 0
    line = one_line(capsys.readouterr())
    assert str(whole) in line and "not readable" in line
