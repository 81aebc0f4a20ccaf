"""DDA netlist and bench writer tests"""

import re

import pytest

from biaswright import ROOT
from biaswright.design import load
from biaswright.netlist import cmim_side, main, render, rppd_length

DESIGN = ROOT / "designs" / "integrator.json"
PORTS = "vdd vss ip in fp fn op on cmfb ibias".split()

# instance: sizing key
INSTANCES = {
    "MB0": "bias_diode", "MB1": "bias_n", "MB3": "bias_nc", "MTI": "tail_i", "MTF": "tail_f",
    "MI1": "pair_i", "MI2": "pair_i", "MF1": "pair_f", "MF2": "pair_f",
    "MP1": "top", "MP2": "top", "MP3": "casc_p", "MP4": "casc_p",
    "MB6": "bias_pc", "MB2": "bias_vbn", "MB4": "bias_vbnc", "MB5": "bias_mpc",
    "MN1": "sink", "MN2": "sink", "MC1": "casc_n", "MC2": "casc_n",
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    cell, bench = render(DESIGN, out)
    print(f"rendered {cell.name} and {bench.name} into {out}")
    return cell.read_text(), bench.read_text()


def devices(cell: str) -> dict:
    found = {}
    for line in cell.splitlines():
        if line.startswith("X"):
            name, *nets, model = line.split()[:6]
            params = dict(item.split("=") for item in line.split()[6:])
            found[name[1:]] = (nets, model, params)
    return found


def test_outputs_name_the_generator(built):
    for text in built:
        assert text.startswith("* ")
        assert "biaswright.netlist" in text.splitlines()[1]


def test_subcircuit_ports_in_order(built):
    cell, _ = built
    header = next(line for line in cell.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["dda"] + PORTS
    assert cell.rstrip().endswith(".ends dda")


def test_every_device_is_written(built):
    cell, _ = built
    found = devices(cell)
    assert set(found) == set(INSTANCES)


def test_units_become_m(built):
    cell, _ = built
    sizing = load(DESIGN)["dda"]["devices"]
    for name, (nets, model, params) in devices(cell).items():
        unit = sizing[INSTANCES[name]]
        assert model == f"sg13_lv_{unit['type']}"
        assert params["m"] == str(unit["units"]), name
        assert params["w"] == f"{unit['w_um']}u"
        assert params["l"] == f"{unit['l_um']}u"
        assert params["ng"] == str(unit["ng"])
        assert nets[3] == ("vdd" if unit["type"] == "pmos" else "vss"), name


def test_bench_instantiates_the_cell(built):
    _, bench = built
    call = next(line for line in bench.splitlines() if line.startswith("Xdut"))
    assert call.split()[1:] == PORTS + ["dda"]
    for figure in ("gain_db", "gain_fb_db", "ugf_hz", "phase_margin_deg", "offset_mv"):
        assert re.search(rf"\b{figure}\b", bench), figure
    assert "{vdd}" in bench and "{vicm}" in bench
    assert ".subckt" not in bench


def test_passive_sizes():
    assert cmim_side(20e-12) == pytest.approx(115.4, abs=0.1)
    assert cmim_side(1e-12) == pytest.approx(25.8, abs=0.1)
    assert rppd_length(100e3) == pytest.approx(196.6, abs=0.1)


def test_command_line(tmp_path, capsys):
    assert main(["--design", str(DESIGN), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "netlist" / "dda.spice").is_file()
    assert (tmp_path / "bench" / "dda_ac.spice").is_file()
    assert "wrote" in capsys.readouterr().out


def test_command_line_reports_a_bad_design(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    assert main(["--design", str(bad), "--out", str(tmp_path)]) == 1
    assert "not valid JSON" in capsys.readouterr().err
