"""Sizing file reader tests"""

import copy
import json

import pytest

from biaswright import ROOT
from biaswright.design import DEVICES, DesignError, load

COMMITTED = ROOT / "designs" / "integrator.json"


def committed() -> dict:
    return json.loads(COMMITTED.read_text())


def write(tmp_path, design) -> str:
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    return path


def test_committed_file_loads():
    design = load(COMMITTED)
    print(f"loaded {COMMITTED.name}: {len(design['dda']['devices'])} sizing keys")
    assert set(design["dda"]["devices"]) == set(DEVICES)
    assert set(design["chopper"]["devices"]) == {"switch_n", "switch_p"}
    assert design["integrator"]["cmfb_clock_hz"] == design["integrator"]["fs_hz"]


def test_missing_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(DesignError, match="absent.json: no such sizing file"):
        load(path)


def test_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"generator": "hand", "integrator": {')
    with pytest.raises(DesignError, match=r"garbled.json: not valid JSON \(line 1"):
        load(path)


@pytest.mark.parametrize("drop", [
    ("generator",),
    ("integrator", "cs_f"),
    ("dda", "ibias_a"),
    ("dda", "devices", "tail_f"),
    ("dda", "devices", "sink", "units"),
    ("dda", "devices", "replica"),
    ("integrator", "r_segments"),
    ("chopper",),
    ("chopper", "devices", "switch_p"),
    ("cmfb", "devices", "inverter_n", "w_um"),
])
def test_missing_key(tmp_path, drop):
    design = committed()
    table = design
    for key in drop[:-1]:
        table = table[key]
    del table[drop[-1]]
    name = ".".join(drop)
    print(f"dropped {name}")
    with pytest.raises(DesignError, match=rf"design.json: {name}: missing"):
        load(write(tmp_path, design))


@pytest.mark.parametrize("path, value, message", [
    (("integrator", "r_ohm"), "100k", "must be a number"),
    (("integrator", "vicm_v"), 0.3, "must be a list of two voltages"),
    (("dda", "devices", "pair_i", "ng"), 2.0, "must be an integer"),
    (("dda", "devices", "top", "units"), True, "must be an integer"),
    (("dda", "devices", "sink", "type"), "pmos", "must be nmos"),
    (("dda", "devices"), [], "must be an object"),
    (("integrator", "c_units"), 16.0, "must be an integer"),
    (("integrator", "c_units"), 0, "must be at least 1"),
    (("chopper", "devices", "switch_n", "type"), "pmos", "must be nmos"),
    (("cmfb", "devices"), {}, "cmfb.devices.switch_n: missing"),
])
def test_wrong_type(tmp_path, path, value, message):
    design = committed()
    table = design
    for key in path[:-1]:
        table = table[key]
    table[path[-1]] = value
    print(f"set {'.'.join(path)} to {value!r}")
    with pytest.raises(DesignError, match=message):
        load(write(tmp_path, design))


@pytest.mark.parametrize("key, field, value, message", [
    ("pair_i", "units", 5, "must be even"),
    ("casc_n", "w_um", 1.5, "finger width 0.75 um is below"),
    ("pair_f", "w_um", 3.505, "not a multiple of 0.01 um"),
    ("sink", "l_um", 9.999, "not a multiple of 0.01 um"),
    ("tail_i", "l_um", 4.0, "must equal bias_diode's"),
    ("sink", "w_um", 6.0, "must equal bias_vbn's"),
    ("replica", "l_um", 4.0, "must equal top's"),
    ("bias_rep", "w_um", 3.3, "must equal bias_vbn's"),
])
def test_layout_rules(tmp_path, key, field, value, message):
    design = committed()
    design["dda"]["devices"][key][field] = value
    print(f"set {key}.{field} to {value}")
    with pytest.raises(DesignError, match=message):
        load(write(tmp_path, design))


def test_halved_feedback_tail_still_loads(tmp_path):
    # The planted fault doubles the diode and every other mirror, so only
    # the feedback tail's ratio is halved and the units stay shared.
    design = committed()
    halved = copy.deepcopy(design)
    for key in ("bias_diode", "bias_n", "bias_nc", "tail_i"):
        halved["dda"]["devices"][key]["units"] *= 2
    load(write(tmp_path, halved))


def test_unknown_key_in_a_cell(tmp_path):
    design = committed()
    design["chopper"]["devices"]["switch_x"] = dict(design["chopper"]["devices"]["switch_n"])
    with pytest.raises(DesignError, match="chopper.devices: unknown sizing keys switch_x"):
        load(write(tmp_path, design))
