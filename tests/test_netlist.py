"""Netlist and bench writer tests"""

import re

import pytest

from biaswright import ROOT, cells
from biaswright.design import load
from biaswright.cells import cmim_side, rppd_length
from biaswright.netlist import main, render

DESIGN = ROOT / "designs" / "integrator.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    paths = render(DESIGN, out)
    print(f"rendered {', '.join(path.name for path in paths)} into {out}")
    return {path.stem: path.read_text() for path in paths}


def subcircuits(text: str) -> dict:
    """Each subcircuit's ports and its instance lines."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name, *ports = line.split()[1:]
            found[name] = (ports, [])
        elif line.startswith(".ends"):
            name = None
        elif name and line.startswith("X"):
            found[name][1].append(line.split())
    return found


def mos_lines(lines: list) -> dict:
    found = {}
    for words in lines:
        if words[5].startswith("sg13_lv_"):
            params = dict(item.split("=") for item in words[6:])
            found[words[0][1:]] = (words[1:5], words[5], params)
    return found


def test_outputs_name_the_generator(built):
    for text in built.values():
        assert text.startswith("* ")
        assert "biaswright.netlist" in text.splitlines()[1]


@pytest.mark.parametrize("cell, source", [("dda", "dda"), ("chopper", "integrator"), ("cmfb", "integrator"),
                                          ("integrator", "integrator")])
def test_subcircuit_ports_in_order(built, cell, source):
    ports, _ = subcircuits(built[source])[cell]
    expected = {"dda": cells.DDA_PORTS, "chopper": cells.CHOPPER_PORTS, "cmfb": cells.CMFB_PORTS,
                "integrator": cells.INTEGRATOR_PORTS}[cell]
    assert ports == expected


@pytest.mark.parametrize("cell, source, table", [("dda", "dda", cells.DDA), ("chopper", "integrator", cells.CHOPPER),
                                                 ("cmfb", "integrator", cells.CMFB)])
def test_every_transistor_follows_the_table(built, cell, source, table):
    sizing = load(DESIGN)[cell]["devices"]
    found = mos_lines(subcircuits(built[source])[cell][1])
    assert set(found) == set(table)
    for name, (nets, model, params) in found.items():
        key, drain, gate, source_net = table[name]
        unit = sizing[key]
        assert nets == [drain, gate, source_net, cells.BULK[unit["type"]]], name
        assert model == f"sg13_lv_{unit['type']}"
        assert params["m"] == str(unit["units"]), name
        assert params["w"] == f"{unit['w_um']}u"
        assert params["l"] == f"{unit['l_um']}u"
        assert params["ng"] == str(unit["ng"])


def test_integrator_passives(built):
    design = load(DESIGN)["integrator"]
    lines = subcircuits(built["integrator"])["integrator"][1]
    resistors = [words for words in lines if words[-3] == "rppd"]
    capacitors = [words for words in lines if words[-3] == "cap_cmim"]
    assert len(resistors) == 2 * design["r_segments"]
    assert len(capacitors) == 2 * design["c_units"]

    # Each string runs from the feedback input to the feedback node
    for name, (start, end) in cells.RESISTORS.items():
        string = [words for words in resistors if words[0].startswith(f"X{name}_")]
        assert string[0][1] == start and string[-1][2] == end
        for before, after in zip(string, string[1:]):
            assert before[2] == after[1]
    for name, (top, bottom) in cells.CAPACITORS.items():
        units = [words for words in capacitors if words[0].startswith(f"X{name}_")]
        assert all(words[1:3] == [top, bottom] for words in units)


def test_integrator_instances(built):
    lines = subcircuits(built["integrator"])["integrator"][1]
    calls = {words[0]: (words[-1], words[1:-1]) for words in lines if not words[-1].startswith(("l=", "w="))}
    for name, (cell, nets) in cells.INTEGRATOR.items():
        assert calls[name] == (cell, nets)


def test_no_multiplier_on_own_subcircuits(built):
    for text in built.values():
        for line in text.splitlines():
            if line.startswith("X") and line.split()[-1] in ("dda", "chopper", "cmfb", "integrator"):
                assert "m=" not in line


def test_dda_bench_instantiates_the_cell(built):
    bench = built["dda_ac"]
    call = next(line for line in bench.splitlines() if line.startswith("Xdut"))
    assert call.split()[1:] == ["vdd", "vss", "ip", "in", "fp", "fn", "op", "on", "cmfb", "ibias", "vtop",
                                "vdd", "vss", "dda"]
    for figure in ("gain_db", "gain_fb_db", "ugf_hz", "phase_margin_deg", "offset_mv"):
        assert re.search(rf"\b{figure}\b", bench), figure
    assert "{vdd}" in bench and "{vicm}" in bench
    assert ".subckt" not in bench


def test_noise_bench_instantiates_the_integrator(built):
    bench = built["integ_noise"]
    call = next(line for line in bench.splitlines() if line.startswith("Xdut"))
    assert call.split()[-1] == "integrator"
    assert len(call.split()) == len(cells.INTEGRATOR_PORTS) + 2
    for figure in ("white_nv", "flicker_corner_hz", "idd_ua"):
        assert re.search(rf"\blet {figure}\b", bench), figure
    assert ".subckt" not in bench


def test_passive_sizes():
    assert cmim_side(20e-12) == pytest.approx(115.4, abs=0.1)
    assert cmim_side(1e-12) == pytest.approx(25.8, abs=0.1)
    assert rppd_length(100e3) == pytest.approx(196.6, abs=0.1)


def test_command_line(tmp_path, capsys):
    assert main(["--design", str(DESIGN), "--out", str(tmp_path)]) == 0
    for path in ("netlist/dda.spice", "netlist/integrator.spice", "bench/dda_ac.spice", "bench/integ_noise.spice"):
        assert (tmp_path / path).is_file(), path
    assert "wrote" in capsys.readouterr().out


def test_command_line_reports_a_bad_design(tmp_path, capsys):
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    assert main(["--design", str(bad), "--out", str(tmp_path)]) == 1
    assert "not valid JSON" in capsys.readouterr().err
