"""DDA operating point and small-signal model from the device tables"""

import json
import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from biaswright import equations
from biaswright.tables import OperatingPoint, TableError

CELSIUS = 273.15

# Passive corners of the kit against typical
RES_FACTOR = {"typ": 1.0, "wcs": 286 / 260, "bcs": 234 / 260}
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# Frequencies of the AC model
FREQUENCIES = np.logspace(0, 9, 1801)
NOISE_HZ = 2e4
IBIAS = 1e-6


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    temp: float
    vdd: float
    vicm: float
    res: str = "typ"
    cap: str = "typ"

    def where(self) -> str:
        """The point as the sign-off names it in spec/values.csv."""
        return f"{self.corner} temp={self.temp:g} vdd={self.vdd:g} vicm={self.vicm:g}"


@dataclass
class Limits:
    gain_db: float
    ugf_hz: float
    noise_nv: float
    current_ua: float
    points: list
    corners: dict


def read_limits(path: Path) -> Limits:
    """Corners, points and limits of the integrator rows that the engine sizes for."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not valid TOML ({error})") from None
    try:
        rows = {row["name"]: row for row in data["spec"]}
        corners = {corner["name"]: corner for corner in data["corner"]}
        at = rows["dda_gain"]["at"]
        points = [
            Point(name, corner["process"], temp, vdd, vicm, corner.get("res", "typ"), corner.get("cap", "typ"))
            for name, corner in corners.items()
            for temp in at["temp"] for vdd in at["vdd"] for vicm in at["vicm"]
        ]
        return Limits(
            gain_db=float(rows["dda_gain"]["min"]),
            ugf_hz=float(rows["dda_ugf"]["min"]),
            noise_nv=float(rows["white_noise"]["max"]),
            current_ua=float(rows["supply_current"]["max"]),
            points=points,
            corners=corners,
        )
    except (KeyError, TypeError) as error:
        raise ModelError(f"{path}: missing or malformed entry {error}") from None


def corner_points(limits: Limits, name: str) -> list[Point]:
    """A corner at its own temperature and supply, at every input common mode."""
    corner = limits.corners[name]
    vicms = sorted({point.vicm for point in limits.points})
    return [Point(name, corner["process"], corner["temp"], corner["vdd"], vicm,
                  corner.get("res", "typ"), corner.get("cap", "typ")) for vicm in vicms]


@dataclass
class Result:
    point: Point
    nodes: dict
    devices: dict
    currents: dict
    margins: dict
    rn: float = 0.0
    rp: float = 0.0
    rout: float = 0.0
    gmi: float = 0.0
    gmf: float = 0.0
    cggf: float = 0.0
    ai_db: float = 0.0
    af_db: float = 0.0
    ugf_hz: float = 0.0
    dda_noise_nv: float = 0.0
    resistor_noise_nv: float = 0.0
    noise_nv: float = 0.0
    flicker_corner_hz: float = 0.0
    idd_ua: float = 0.0
    problems: list = field(default_factory=list)


def _width(device: dict) -> float:
    return device["w_um"] * device["units"]


def _diode(table, device: dict, current: float, vsb: float = 0.0) -> float:
    """Gate-source voltage of a diode-connected device."""
    vgs = 0.5
    for _ in range(30):
        new = table.vgs_for(device["l_um"], _width(device), current, max(vgs, 0.05), vsb)
        if abs(new - vgs) < 1e-6:
            return new
        vgs = new
    raise ModelError(f"a diode of W/L = {_width(device):g}/{device['l_um']:g} um at {current * 1e6:.3g} uA does not settle")


def _settle(update, start: float, name: str) -> float:
    """Fixed point of a node voltage."""
    value = start
    for _ in range(60):
        new = update(value)
        if abs(new - value) < 1e-6:
            return new
        value = 0.5 * (value + new)
    raise ModelError(f"node {name} does not settle")


# Devices that set the operating point apart from the replica
CORE_DEVICES = ("bias_diode", "bias_n", "bias_nc", "bias_vbn", "bias_vbnc", "bias_pc", "bias_mpc",
                "tail_i", "tail_f", "sink", "casc_n", "casc_p", "pair_i", "pair_f", "top")

# Solved operating points without the replica, by core_key
_solved = {}


def evaluate(sizes: dict, integrator: dict, point: Point, tables: dict, tail_f_units: float | None = None) -> Result:
    """Operating point, gains, UGF, noise and current of the DDA in the dda_ac testbench at one point.

    tail_f_units overrides the feedback tail, so that a halved tail can be
    judged without a second sizing.
    """
    nmos = tables[("nmos", point.process, point.temp)]
    pmos = tables[("pmos", point.process, point.temp)]
    key = core_key(sizes, point, tables, tail_f_units)
    if key not in _solved:
        _solved[key] = solve_core(sizes, point, tables, tail_f_units)
    core, mirrors = _solved[key]
    result = replace(core, point=point, nodes=dict(core.nodes), devices=dict(core.devices),
                     currents=dict(core.currents), margins=dict(core.margins), problems=list(core.problems))
    if result.problems:
        return result
    try:
        _replica_and_supply(result, sizes, nmos, pmos, point.vdd, IBIAS, mirrors)
    except (TableError, ModelError) as error:
        result.problems.append(f"no operating point: {error}")
        return result
    _small_signal(result, integrator, point)
    return result


def core_key(sizes: dict, point: Point, tables: dict, tail_f_units: float | None = None) -> tuple:
    """Everything that the operating point without the replica depends on."""
    devices = tuple(json.dumps(sizes[name], sort_keys=True) for name in CORE_DEVICES)
    return (devices, tail_f_units, point.process, point.temp, point.vdd, point.vicm,
            tables[("nmos", point.process, point.temp)], tables[("pmos", point.process, point.temp)])


def solve_core(sizes: dict, point: Point, tables: dict, tail_f_units: float | None = None) -> tuple:
    """The operating point without the replica, and the current of the bias mirrors."""
    nmos = tables[("nmos", point.process, point.temp)]
    pmos = tables[("pmos", point.process, point.temp)]
    result = Result(point, {}, {}, {}, {})
    try:
        mirrors = _solve(result, sizes, nmos, pmos, point.vdd, point.vicm, point.vdd / 2, IBIAS, tail_f_units)
    except (TableError, ModelError) as error:
        result.problems.append(f"no operating point: {error}")
        mirrors = 0.0
    return result, mirrors


def remember(key: tuple, solved: tuple) -> None:
    """Store an operating point solved elsewhere, such as in a worker of a pool."""
    _solved[key] = solved


def known(key: tuple) -> bool:
    return key in _solved


def _solve(result, sizes, nmos, pmos, vdd, vicm, vout, ibias, tail_f_units) -> float:
    d = sizes
    tail_f = dict(d["tail_f"])
    if tail_f_units is not None:
        tail_f["units"] = tail_f_units

    # Bias branches from ibias
    vsg0 = _diode(pmos, d["bias_diode"], ibias)

    def mirror(device, vsd):
        return pmos.at(device["l_um"], vsg0, vsd, 0.0, _width(device)).id

    vbn = _settle(lambda v: _diode(nmos, d["bias_vbn"], mirror(d["bias_n"], vdd - v)), 0.4, "vbn")
    vbnc = _settle(lambda v: _diode(nmos, d["bias_vbnc"], mirror(d["bias_nc"], vdd - v)), 0.6, "vbnc")
    vbpc = _settle(
        lambda v: vdd - _diode(pmos, d["bias_pc"], nmos.at(d["bias_mpc"]["l_um"], vbn, v, 0.0, _width(d["bias_mpc"])).id),
        0.5, "vbpc")
    i_mb5 = nmos.at(d["bias_mpc"]["l_um"], vbn, vbpc, 0.0, _width(d["bias_mpc"])).id

    # Folding node, tails and pair currents
    state = {"fa": 0.25, "tail_i": vicm + 0.35, "tail_f": vicm + 0.35}
    for _ in range(40):
        previous = dict(state)
        i_tail_i = mirror(d["tail_i"], vdd - state["tail_i"])
        i_tail_f = mirror(tail_f, vdd - state["tail_f"])
        i_pi, i_pf = i_tail_i / 2, i_tail_f / 2
        i_sink = nmos.at(d["sink"]["l_um"], vbn, state["fa"], 0.0, _width(d["sink"])).id
        i_casc = i_sink - i_pi - i_pf
        if i_casc <= 0:
            raise ModelError(f"the sinks carry {i_sink * 1e6:.2f} uA, less than the pairs' {(i_pi + i_pf) * 1e6:.2f} uA")
        fa = state["fa"]
        vgs_c = nmos.vgs_for(d["casc_n"]["l_um"], _width(d["casc_n"]), i_casc, max(vout - fa, 0.05), fa)
        state["fa"] = 0.5 * (fa + vbnc - vgs_c)
        for pair, current in (("pair_i", i_pi), ("pair_f", i_pf)):
            node = "tail_i" if pair == "pair_i" else "tail_f"
            tail = state[node]
            vsg = pmos.vgs_for(d[pair]["l_um"], _width(d[pair]), current, max(tail - state["fa"], 0.05), vdd - tail)
            state[node] = 0.5 * (tail + vicm + vsg)
        if max(abs(state[key] - previous[key]) for key in state) < 1e-6:
            break
    else:
        raise ModelError("the folding node and the tails do not settle")
    fa = state["fa"]

    # PMOS cascode and top source at the cascode current
    def pa_update(pa):
        return vbpc + pmos.vgs_for(d["casc_p"]["l_um"], _width(d["casc_p"]), i_casc, max(pa - vout, 0.05), vdd - pa)

    pa = _settle(pa_update, vdd - 0.25, "pa")
    vsg_top = pmos.vgs_for(d["top"]["l_um"], _width(d["top"]), i_casc, max(vdd - pa, 0.05), 0.0)

    # Devices at their operating points; VDS below the table means the device is in triode
    nodes = {"vbn": vbn, "vbnc": vbnc, "vbpc": vbpc, "fa": fa, "pa": pa, "out": vout,
             "tail_i": state["tail_i"], "tail_f": state["tail_f"], "cmfb": vdd - vsg_top, "vsg0": vsg0}
    for name, value in nodes.items():
        if not 0.0 < value < vdd:
            raise ModelError(f"node {name} at {value:.3f} V lies outside the supply")
    ops = {
        "sink": nmos.at(d["sink"]["l_um"], vbn, fa, 0.0, _width(d["sink"])),
        "casc_n": nmos.bias(d["casc_n"]["l_um"], _width(d["casc_n"]), i_casc, vout - fa, fa),
        "top": pmos.at(d["top"]["l_um"], vsg_top, vdd - pa, 0.0, _width(d["top"])),
        "casc_p": pmos.bias(d["casc_p"]["l_um"], _width(d["casc_p"]), i_casc, pa - vout, vdd - pa),
        "pair_i": pmos.bias(d["pair_i"]["l_um"], _width(d["pair_i"]), i_pi, state["tail_i"] - fa, vdd - state["tail_i"]),
        "pair_f": pmos.bias(d["pair_f"]["l_um"], _width(d["pair_f"]), i_pf, state["tail_f"] - fa, vdd - state["tail_f"]),
        "tail_i": pmos.at(d["tail_i"]["l_um"], vsg0, vdd - state["tail_i"], 0.0, _width(d["tail_i"])),
        "tail_f": pmos.at(tail_f["l_um"], vsg0, vdd - state["tail_f"], 0.0, _width(tail_f)),
    }
    result.nodes = nodes
    result.devices = ops
    result.currents = {
        "pair_i": i_pi, "pair_f": i_pf, "sink": i_sink, "casc": i_casc,
        "tail_i": i_tail_i, "tail_f": i_tail_f, "bias_pc": i_mb5,
    }
    result.margins = {name: op.vds - op.vdsat for name, op in ops.items()}
    return mirror(d["bias_n"], vdd - vbn) + mirror(d["bias_nc"], vdd - vbnc)


def _replica_and_supply(result, sizes, nmos, pmos, vdd, ibias, mirrors):
    d, nodes, currents = sizes, result.nodes, result.currents

    # Replica of a top source, the CMFB's reference level
    i_replica = 0.0
    if "bias_rep" in d:
        i_replica = nmos.at(d["bias_rep"]["l_um"], nodes["vbn"], nodes["cmfb"], 0.0, _width(d["bias_rep"])).id
        nodes["vtop"] = vdd - _diode(pmos, d["replica"], i_replica)
        currents["replica"] = i_replica

    # Supply current: ibias diode, the bias mirrors, the replica, both tails and both top sources
    result.idd_ua = 1e6 * (ibias + mirrors + currents["bias_pc"] + i_replica + currents["tail_i"]
                           + currents["tail_f"] + 2 * currents["casc"])


def _small_signal(result: Result, integrator: dict, point: Point):
    ops = result.devices
    sink, casc_n, top, casc_p = ops["sink"], ops["casc_n"], ops["top"], ops["casc_p"]
    pair_i, pair_f = ops["pair_i"], ops["pair_f"]
    r = integrator["r_ohm"] * RES_FACTOR[point.res]
    cap = CAP_FACTOR[point.cap]
    c = integrator["c_f"] * cap
    cs = integrator["cs_f"] * cap

    # Output resistance
    g_fold = sink.gds + pair_i.gds + pair_f.gds
    result.rn = equations.cascode(1 / casc_n.gds, 1 / g_fold, casc_n.gm + casc_n.gmb)
    result.rp = equations.cascode(1 / casc_p.gds, 1 / top.gds, casc_p.gm + casc_p.gmb)
    result.rout = equations.output_resistance(1 / result.rn, 1 / result.rp, integrator["cmfb_clock_hz"], cs, integrator["fs_hz"], 0.0)
    result.gmi, result.gmf = pair_i.gm, pair_f.gm

    # Gains into the dda_ac load; part of each pair's current is lost in the folding node
    result.cggf = pair_f.cgg
    c_out = (integrator["cload_f"] + integrator["cc_f"]) * cap + cs + casc_n.cdd + casc_p.cdd
    c_fold = sink.cdd + pair_i.cdd + pair_f.cdd + casc_n.cgg
    g_up = 1 / result.rp + integrator["cmfb_clock_hz"] * cs
    z = equations.transimpedance(
        FREQUENCIES, g_fold=g_fold, c_fold=c_fold, gm_c=casc_n.gm + casc_n.gmb, gds_c=casc_n.gds,
        g_up=g_up, c_out=c_out, c=c, r=r, c_x=integrator["cggf_f"],
    )
    result.ai_db = equations.db(result.gmi * abs(z[0]))
    result.af_db = equations.db(result.gmf * abs(z[0]))
    result.ugf_hz = equations.unity_crossing(FREQUENCIES, result.gmf * np.abs(z))
    if math.isnan(result.ugf_hz):
        result.problems.append("the feedback gain never falls through unity")

    # Noise at 20 kHz with flicker, and the flicker corner of the DDA
    parts = (pair_i, pair_f, sink, top)
    result.dda_noise_nv = 1e9 * math.sqrt(equations.dda_noise(*(op.noise(NOISE_HZ) for op in parts), result.gmi))
    kelvin = point.temp + CELSIUS
    result.resistor_noise_nv = 1e9 * math.sqrt(equations.resistor_noise(kelvin, r, result.gmf, result.gmi))
    result.noise_nv = math.hypot(result.dda_noise_nv, result.resistor_noise_nv)
    result.flicker_corner_hz = sum(op.flicker_1hz for op in parts) / sum(op.noise_white for op in parts)


def flicker_parts(result: Result) -> dict:
    """Each device's share of the DDA's flicker corner in Hz."""
    parts = {name: result.devices[name] for name in ("pair_i", "pair_f", "sink", "top")}
    white = sum(op.noise_white for op in parts.values())
    return {name: op.flicker_1hz / white for name, op in parts.items()}


def operating_point(op: OperatingPoint) -> dict:
    return {"vgs": op.vgs, "vds": op.vds, "gm_id": op.gm_id, "gm_gds": op.intrinsic_gain, "vdsat": op.vdsat}
