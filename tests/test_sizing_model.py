"""Sizing engine against ngspice"""

import math
import re
from pathlib import Path

import pytest

from biaswright import ROOT, kit, netlist, spice
from biaswright.design import load
from biaswright.sizing import model
from biaswright.tables import load_all

DESIGN = ROOT / "designs" / "integrator.json"
TEMPLATE = "benches/sizing/dda_check.spice.j2"
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M | re.I)

POINTS = {
    "tt": model.Point("tt", "tt", 27, 1.2, 0.2),
    "slow": model.Point("ss_wcs", "ss", 125, 1.067, 0.4, "wcs", "wcs"),
}

# Tolerances: dB for the gain, fractions of the ngspice figure otherwise
GAIN_DB = 1.5
UGF = 0.25
CURRENT = 0.10
NOISE = 0.25


def simulate(out: Path, design: dict, name: str, point: model.Point) -> dict:
    values = netlist.context(design, DESIGN)
    values.update(
        models=kit.models_dir(), netlist=(out / "netlist" / "dda.spice").resolve(),
        process=point.process, res=point.res, cap=point.cap, temp=point.temp, vdd=point.vdd, vicm=point.vicm,
    )
    deck = out / name / "dda_check.spice"
    deck.parent.mkdir()
    deck.write_text(netlist.environment().get_template(TEMPLATE).render(values))
    spice.run(deck)
    return {key: float(value) for key, value in PRINTED.findall(deck.with_suffix(".log").read_text())}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    out = tmp_path_factory.mktemp("engine_check")
    netlist.render(DESIGN, out)
    design = load(DESIGN)
    tables = load_all()
    print(f"\nrendered {DESIGN.name} into {out}")

    # Evaluate the engine and run the deck at each point
    found = {}
    for name, point in POINTS.items():
        engine = model.evaluate(design["dda"]["devices"], design["integrator"], point, tables)
        assert not engine.problems, f"{name}: {engine.problems}"
        simulated = simulate(out, design, name, point)
        print(f"{name}: ran {point.where()}")
        found[name] = (engine, simulated)
    return found


def relative(where: str, figure: str, engine: float, simulated: float, unit: str) -> float:
    error = engine / simulated - 1
    print(f"{where}: {figure} engine {engine:.4g} {unit}, ngspice {simulated:.4g} {unit}, error {100 * error:+.1f}%")
    return error


@pytest.mark.parametrize("where", POINTS)
def test_signal_gain(figures, where):
    engine, simulated = figures[where]
    error = engine.ai_db - simulated["gain_db"]
    print(f"{where}: gain engine {engine.ai_db:.2f} dB, ngspice {simulated['gain_db']:.2f} dB, error {error:+.2f} dB")
    assert abs(error) <= GAIN_DB


@pytest.mark.parametrize("where", POINTS)
def test_feedback_ugf(figures, where):
    engine, simulated = figures[where]
    assert abs(relative(where, "UGF", engine.ugf_hz / 1e6, simulated["ugf_hz"] / 1e6, "MHz")) <= UGF


@pytest.mark.parametrize("where", POINTS)
def test_supply_current(figures, where):
    engine, simulated = figures[where]
    assert abs(relative(where, "supply current", engine.idd_ua, simulated["idd_ua"], "uA")) <= CURRENT


@pytest.mark.parametrize("where", POINTS)
def test_noise_at_20khz(figures, where):
    engine, simulated = figures[where]

    # Show the DDA and the resistors apart, and the 1 kHz figure
    resistors = math.sqrt(simulated["noise_nv"] ** 2 - simulated["dda_noise_nv"] ** 2)
    relative(where, "DDA noise alone", engine.dda_noise_nv, simulated["dda_noise_nv"], "nV/rtHz")
    relative(where, "resistor noise", engine.resistor_noise_nv, resistors, "nV/rtHz")
    print(f"{where}: noise at 1 kHz ngspice {simulated['noise_1k_nv']:.4g} nV/rtHz, "
          f"engine flicker corner {engine.flicker_corner_hz / 1e3:.1f} kHz")

    assert abs(relative(where, "noise", engine.noise_nv, simulated["noise_nv"], "nV/rtHz")) <= NOISE


# Stored operating points

def fields(result: model.Result) -> dict:
    return {name: value for name, value in vars(result).items() if name not in ("point", "devices")}


def test_a_stored_operating_point_gives_the_figures_of_a_fresh_solve():
    design = load(DESIGN)
    devices, integrator = design["dda"]["devices"], design["integrator"]
    tables = load_all()
    point = POINTS["slow"]

    # Solve once without the store, then twice through it
    model._solved.clear()
    fresh = model.evaluate(devices, integrator, point, tables)
    model._solved.clear()
    first = model.evaluate(devices, integrator, point, tables)
    stored = len(model._solved)
    second = model.evaluate(devices, integrator, point, tables)
    print(f"{stored} operating point stored, idd {second.idd_ua:.4f} uA, vtop {second.nodes['vtop']:.6f} V")
    assert stored == 1 and len(model._solved) == 1
    assert fields(first) == fields(fresh) and fields(second) == fields(fresh)


def test_the_replica_and_the_passives_stay_out_of_the_stored_point():
    design = load(DESIGN)
    devices, integrator = design["dda"]["devices"], design["integrator"]
    tables = load_all()
    point = POINTS["tt"]
    model._solved.clear()
    with_replica = model.evaluate(devices, integrator, point, tables)
    bare = {name: device for name, device in devices.items() if name not in ("replica", "bias_rep")}
    without = model.evaluate(bare, dict(integrator, r_ohm=2 * integrator["r_ohm"]), point, tables)
    print(f"idd {with_replica.idd_ua:.4f} uA with the replica, {without.idd_ua:.4f} uA without")
    assert len(model._solved) == 1
    assert "vtop" in with_replica.nodes and "vtop" not in without.nodes
    assert "replica" not in without.currents
    assert with_replica.idd_ua > without.idd_ua
    assert with_replica.rout == without.rout and with_replica.noise_nv != without.noise_nv
