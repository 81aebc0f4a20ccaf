"""Device table tests"""

import re

import numpy as np
import pytest

from biaswright import spice, tables
from biaswright.tables import Table, TableError

LENGTH = 1.0
WIDTH = 10.0
VGS = 0.5
VDS = 0.6
VSB = 0.2
NOISE_HZ = (1e3, 2e4, 1e6)


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    loaded = {}

    def load(kind):
        if kind not in loaded:
            path = tables.DEFAULT_DIR / f"{tables.name_of(kind, 'tt', 27)}.npz"
            if not path.is_file():
                print(f"building {path.name}")
                path = tables.sweep((kind, "tt", 27), tmp_path_factory.mktemp("tables"))
            loaded[kind] = Table(path)
        return loaded[kind]

    return load


def sources(kind, vgs):
    # Turn the PMOS sources round, so that every bias is a magnitude
    if kind == "pmos":
        return f"Vg 0 g dc {vgs} ac 1\nVd 0 d {VDS}\nVb b 0 {VSB}\n"
    return f"Vg g 0 dc {vgs} ac 1\nVd d 0 {VDS}\nVb b 0 {-VSB}\n"


def simulate(folder, name, body, control):
    path = folder / f"{name}.spice"
    path.write_text(f"* {name}\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n\n{body}\n"
                    f".control\nset num_threads=1\n{control}\n.endc\n\n.end\n")
    spice.run(path)
    raw = spice.read_raw(folder / "result.raw")
    return {tables.TRACE.sub(r"\1", name): np.asarray(raw.get_trace(name).get_wave(), dtype=float)
            for name in raw.get_trace_names()}


def operating_point(folder, kind, vgs):
    device = tables.DEVICES[kind]
    names = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "vdss")
    instance = f"@n.xm1.n{device}"
    body = sources(kind, vgs) + f"XM1 d g 0 b {device} w={WIDTH}u l={LENGTH}u ng=1\n"
    control = f"save {' '.join(f'{instance}[{name}]' for name in names)}\nop\nwrite result.raw"
    vectors = simulate(folder, "point", body, control)
    return {name: abs(vectors[f"{instance}[{name}]"][0]) for name in names}


def deviation(value, reference):
    return abs(value / reference - 1)


# Simulated operating points

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_grid_point_matches_operating_point(tmp_path, table, kind):
    model = operating_point(tmp_path, kind, VGS)
    point = table(kind).at(LENGTH, VGS, VDS, VSB, WIDTH)

    # Add both overlap capacitances to the model's cgg
    pairs = {
        "id": (point.id, model["ids"]),
        "gm": (point.gm, model["gm"]),
        "gds": (point.gds, model["gds"]),
        "gmb": (point.gmb, model["gmb"]),
        "vdsat": (point.vdsat, model["vdss"]),
        "cgg": (point.cgg, model["cgg"] + model["cgsol"] + model["cgdol"]),
    }
    errors = {name: deviation(value, reference) for name, (value, reference) in pairs.items()}
    print(f"{kind} at VGS = {VGS} V: " + ", ".join(f"{name} {error:.2e}" for name, error in errors.items()))
    assert all(error < 0.01 for error in errors.values()), errors


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_point_between_vgs_steps(tmp_path, table, kind):
    vgs = 0.505
    model = operating_point(tmp_path, kind, vgs)
    point = table(kind).at(LENGTH, vgs, VDS, VSB, WIDTH)
    errors = {"id": deviation(point.id, model["ids"]), "gm": deviation(point.gm, model["gm"])}
    print(f"{kind} at VGS = {vgs} V: id {errors['id']:.2e}, gm {errors['gm']:.2e}")
    assert errors["id"] < 0.03 and errors["gm"] < 0.03, errors


def test_drain_noise_matches_noise_analysis(tmp_path, table):
    device = tables.DEVICES["nmos"]
    # H1 is a noiseless 1 ohm transresistance on the drain source, so the
    # output noise v(out) in V/sqrt(Hz) equals the drain noise current in A/sqrt(Hz).
    body = sources("nmos", VGS) + f"H1 out 0 Vd 1\nXM1 d g 0 b {device} w={WIDTH}u l={LENGTH}u ng=1\n"
    control = "noise v(out) Vg dec 10 100 10meg\nsetplot noise1\nwrite result.raw onoise_spectrum"
    vectors = simulate(tmp_path, "noise", body, control)
    frequency = np.abs(vectors["frequency"])
    density = np.abs(vectors["onoise_spectrum"]) ** 2

    # Interpolate in log-log, since 20 kHz falls between sweep points
    point = table("nmos").at(LENGTH, VGS, VDS, VSB, WIDTH)
    print(f"flicker corner {point.flicker_corner():.3g} Hz")
    for hertz in NOISE_HZ:
        simulated = np.exp(np.interp(np.log(hertz), np.log(frequency), np.log(density)))
        error = deviation(point.noise(hertz), simulated)
        print(f"{hertz:g} Hz: table {point.noise(hertz):.4g}, noise analysis {simulated:.4g} A2/Hz, {error:.2e}")
        assert error < 0.05


# Lookups

@pytest.mark.parametrize("current", [
    2e-5,
    5e-4,
    1e-7,
])
def test_bias_gives_current(table, current):
    nmos = table("nmos")
    point = nmos.bias(LENGTH, 4.0, current, VDS, VSB)
    confirmed = nmos.at(LENGTH, point.vgs, VDS, VSB, 4.0).id
    print(f"{current:g} A at VGS = {point.vgs:.4f} V, table gives {confirmed:.4g} A")
    assert deviation(point.id, current) < 0.01
    assert deviation(confirmed, current) < 0.01


def test_density_round_trip(table):
    nmos = table("nmos")
    density = nmos.density_for(LENGTH, 15.0, VDS, VSB)
    point = nmos.bias(LENGTH, WIDTH, density * WIDTH, VDS, VSB)
    print(f"gm/ID 15 /V at {density:.4g} A/um gives back {point.gm_id:.3f} /V")
    assert deviation(point.gm_id, 15.0) < 0.02


def outside(quantity, value, unit, axis):
    return re.escape(f"{quantity} = {value:.4g} {unit} is outside the table ({axis[0]:g} to {axis[-1]:g} {unit})")


@pytest.mark.parametrize("case", ["L", "VDS", "VSB", "VGS", "current", "gm/ID"])
def test_lookup_outside_table(table, case):
    nmos = table("nmos")
    lengths, vsbs, vdss, vgss = np.exp(nmos.axes[0]), nmos.axes[1], nmos.axes[2], nmos.axes[3]
    above = round(vsbs[-1] + 0.1, 3)

    # Pick one value outside the grid per lookup
    lookups = {
        "L": (lambda: nmos.at(12.0, VGS, VDS, VSB), outside("L", 12.0, "um", lengths)),
        "VDS": (lambda: nmos.at(LENGTH, VGS, 1.4, VSB), outside("VDS", 1.4, "V", vdss)),
        "VSB": (lambda: nmos.at(LENGTH, VGS, VDS, above), outside("VSB", above, "V", vsbs)),
        "VGS": (lambda: nmos.at(LENGTH, -0.1, VDS, VSB), outside("VGS", -0.1, "V", vgss)),
        "current": (lambda: nmos.bias(LENGTH, WIDTH, 0.1, VDS, VSB),
                    re.escape("0.1 A in W/L = 10/1 um at VDS = 0.6 V is outside the table's current range")),
        "gm/ID": (lambda: nmos.density_for(LENGTH, 40.0, VDS, VSB),
                  r"gm/ID = 40 /V at L = 1 um is outside the table \([\d.]+ to [\d.]+ /V\)"),
    }
    lookup, message = lookups[case]
    with pytest.raises(TableError, match=message) as caught:
        lookup()
    print(caught.value)


# Table files

def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="absent.npz: no such table") as caught:
        Table(tmp_path / "absent.npz")
    print(caught.value)


def test_garbled_table(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(np.random.default_rng(1).bytes(4096))
    with pytest.raises(TableError, match="garbled.npz: not a readable table") as caught:
        Table(path)
    print(caught.value)


# Cut a real table in half, as a build stopped while writing would leave it
def test_truncated_table(tmp_path, table):
    whole = table("nmos").path.read_bytes()
    path = tmp_path / "truncated.npz"
    path.write_bytes(whole[:len(whole) // 2])
    print(f"kept {len(whole) // 2} of {len(whole)} bytes")
    with pytest.raises(TableError, match="truncated.npz: not a readable table"):
        Table(path)


def rewrite(table, folder, change):
    with np.load(table.path, allow_pickle=False) as data:
        fields = {key: data[key] for key in data.files}
    change(fields)
    path = folder / table.path.name
    np.savez(path, **fields)
    return path


def drop_gm(fields):
    del fields["gm"]


def cut_cdd(fields):
    fields["cdd"] = fields["cdd"][:, :, :, :-1]


def spoil_gmb(fields):
    fields["gmb"] = fields["gmb"].copy()
    fields["gmb"][4, 1, 11, 50] = np.nan


@pytest.mark.parametrize("change, message", [
    (drop_gm, r"gm is missing"),
    (cut_cdd, r"cdd has shape \([\d, ]+\), not \([\d, ]+\)"),
    (spoil_gmb, r"gmb holds values that are not finite"),
])
def test_broken_table(tmp_path, table, change, message):
    path = rewrite(table("nmos"), tmp_path, change)
    with pytest.raises(TableError, match=message) as caught:
        Table(path)
    print(caught.value)


# Sweeps

def test_sweep_refuses_missing_output(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "OUTPUTS", tables.OUTPUTS + ("nosuchoutput",))
    print("sweeping nmos_tt_27C with nosuchoutput saved")
    with pytest.raises(spice.SpiceError):
        tables.sweep(("nmos", "tt", 27), tmp_path)
