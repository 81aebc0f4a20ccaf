"""DDA sizing rules"""

import math
from dataclasses import dataclass

from biaswright import equations
from biaswright.sizing import model, switches
from biaswright.tables import TableError, load_all

IBIAS = model.IBIAS

# Unit families: every mirror draws the unit of the diode that sets its gate.
# The PMOS unit carries half of ibias, so that a tail can be set in steps of
# 0.5 uA and gmf can come close to its rule.
PMOS_UNIT = {"l_um": 2.0, "gm_id": 12.0, "current": IBIAS / 2}
NMOS_UNIT = {"l_um": 10.0, "gm_id": (8.0, 10.0, 12.0)}
CASC_N = {"l_um": 10.0, "gm_id": 14.0}
TOP = {"l_um": 8.0, "gm_id": 10.0}
CASC_P = {"l_um": 4.0, "gm_id": 12.0}
BIAS_DIODE_L_UM = 10.0

# Input pairs in weak to moderate inversion
PAIR_GM_ID = (18.0, 20.0, 22.0)
PAIR_I_L_UM = (1.0, 2.0, 4.0, 8.0)
PAIR_F_L_UM = (0.5, 1.0, 2.0, 4.0)
TAIL_I_UNITS = (16, 20, 24, 28, 32)

# Rules
UGF_FACTOR = 1.3
GAIN_TT_DB = 62.0
GAIN_SLOW_DB = 60.0
FEEDBACK_GAIN_DB = 20 * math.log10(500)
FLICKER_CORNER_HZ = 2.5e3
DDA_NOISE_NV = 60.0
NOISE_MARGIN = 0.9
CMFB_CLOCK_MAX_HZ = 1e6
CMFB_FACTOR = 5.0
CASCODE_CURRENT = 1e-6
MARGIN_V = 0.03

# Layout grid: long devices take fewer, wider fingers, which keeps their units compact
FINGER_MAX_UM = 5.0
FINGER_MAX_LONG_UM = 10.0
LONG_UM = 4.0
FINGER_MIN_UM = 1.0
GRID_UM = 0.01


class SizingError(ValueError):
    pass


# Keys drawn twice, once for each side
SIDES = ("pair_i", "pair_f", "sink", "casc_n", "top", "casc_p")


def gate_area(devices: dict) -> float:
    return sum((2 if key in SIDES else 1) * device["w_um"] * device["units"] * device["l_um"]
               for key, device in devices.items())


def device(kind: str, width: float, length: float, units: int = 1) -> dict:
    """A unit of this total width over units, in fingers of at most FINGER_MAX_UM on the grid."""
    unit = width / units
    widest = FINGER_MAX_LONG_UM if length >= LONG_UM else FINGER_MAX_UM
    fingers = max(1, math.ceil(unit / widest - 1e-9))
    finger = max(FINGER_MIN_UM, round(unit / fingers / (10 * GRID_UM)) * 10 * GRID_UM)
    return {"type": kind, "w_um": round(finger * fingers, 2), "l_um": length, "ng": fingers, "units": units}


def width_for(table, length: float, gm_id: float, current: float, vds: float, vsb: float = 0.0) -> float:
    return current / table.density_for(length, gm_id, vds, vsb)


def diode_width(table, length: float, vgs: float, current: float) -> float:
    """Width of a diode that drops vgs at this current."""
    density = table.at(length, vgs, vgs, 0.0).id / table.width
    return current / density


def slow_tables(tables: dict, limits: model.Limits, corner: str = "ss_wcs"):
    entry = limits.corners[corner]
    return (tables[("nmos", entry["process"], entry["temp"])],
            tables[("pmos", entry["process"], entry["temp"])], entry["vdd"])


def units_and_biases(tables: dict, limits: model.Limits, sink_gm_id: float, pairs: dict) -> dict:
    """Mirror units, cascodes and bias diodes at the slow corner, for pairs of given size and current."""
    nmos, pmos, vdd = slow_tables(tables, limits)
    vout = vdd / 2
    devices = {}

    # PMOS mirror unit at half of IBIAS
    width = width_for(pmos, PMOS_UNIT["l_um"], PMOS_UNIT["gm_id"], PMOS_UNIT["current"], 0.3)
    unit = device("pmos", width, PMOS_UNIT["l_um"])
    for key in ("bias_diode", "bias_n", "bias_nc"):
        devices[key] = dict(unit, units=round(IBIAS / PMOS_UNIT["current"]))
    devices["tail_i"] = dict(unit, units=pairs["tail_i_units"])
    devices["tail_f"] = dict(unit, units=pairs["tail_f_units"])

    # NMOS sink unit at IBIAS; the sinks carry both pairs and the cascode branch
    width = width_for(nmos, NMOS_UNIT["l_um"], sink_gm_id, IBIAS, 0.25)
    unit = device("nmos", width, NMOS_UNIT["l_um"])
    devices["bias_vbn"] = dict(unit)
    devices["bias_mpc"] = dict(unit)
    pair_current = side_current(pairs["tail_i_units"] + pairs["tail_f_units"])
    devices["sink"] = dict(unit, units=math.ceil((pair_current + CASCODE_CURRENT) / IBIAS - 1e-9))
    cascode = devices["sink"]["units"] * IBIAS - pair_current

    # Cascodes and top sources at the cascode current
    sink = nmos.bias(NMOS_UNIT["l_um"], devices["sink"]["w_um"] * devices["sink"]["units"],
                     devices["sink"]["units"] * IBIAS, 0.25)
    casc_n_width = width_for(nmos, CASC_N["l_um"], CASC_N["gm_id"], cascode, 0.25, 0.25)
    devices["casc_n"] = device("nmos", casc_n_width, CASC_N["l_um"])
    top_width = width_for(pmos, TOP["l_um"], TOP["gm_id"], cascode, 0.25)
    devices["top"] = device("pmos", top_width, TOP["l_um"])
    casc_p_width = width_for(pmos, CASC_P["l_um"], CASC_P["gm_id"], cascode, 0.25, 0.25)
    devices["casc_p"] = device("pmos", casc_p_width, CASC_P["l_um"])

    # Folding node midway between the sink's and the cascode's saturation edges
    casc_n = nmos.bias(CASC_N["l_um"], devices["casc_n"]["w_um"], cascode, 0.25, 0.25)
    fold = (vout - casc_n.vdsat + sink.vdsat) / 2
    casc_n = nmos.bias(CASC_N["l_um"], devices["casc_n"]["w_um"], cascode, vout - fold, fold)
    vbnc = fold + casc_n.vgs
    devices["bias_vbnc"] = device("nmos", diode_width(nmos, BIAS_DIODE_L_UM, vbnc, IBIAS), BIAS_DIODE_L_UM)

    # PMOS cascode node midway between the top source's and the cascode's saturation edges
    top = pmos.bias(TOP["l_um"], devices["top"]["w_um"], cascode, 0.25)
    casc_p = pmos.bias(CASC_P["l_um"], devices["casc_p"]["w_um"], cascode, 0.25, 0.25)
    drop = (vdd - vout - casc_p.vdsat + top.vdsat) / 2
    casc_p = pmos.bias(CASC_P["l_um"], devices["casc_p"]["w_um"], cascode, vdd - vout - drop, drop)
    vsg_pc = drop + casc_p.vgs
    devices["bias_pc"] = device("pmos", diode_width(pmos, BIAS_DIODE_L_UM, vsg_pc, IBIAS), BIAS_DIODE_L_UM)

    devices["pair_i"] = pairs["pair_i"]
    devices["pair_f"] = pairs["pair_f"]
    return devices


def side_current(tail_units: float) -> float:
    """Current of one side of a pair whose tail has this many PMOS units."""
    return tail_units * PMOS_UNIT["current"] / 2


def pair(table, length: float, gm_id: float, current: float, units: int = 2) -> dict:
    width = width_for(table, length, gm_id, current, 0.4, 0.3)
    return device("pmos", width, length, units)


# Rules on one candidate

def ugf_rule(limits: model.Limits, fs: float) -> float:
    """Rule 1 over the clock: 1.3 times the row, or times fs where fs is faster."""
    return UGF_FACTOR * max(limits.ugf_hz, fs)


def refusals(figures: dict, limits: model.Limits, fs: float = 1e6) -> list[str]:
    """Every sizing rule that a candidate breaks, from its figures at tt and at the slow corner."""
    found = []
    if figures["ai_tt_db"] < GAIN_TT_DB:
        found.append(f"Ai at tt is {figures['ai_tt_db']:.2f} dB, under {GAIN_TT_DB:g} dB")
    if figures["ai_slow_db"] < GAIN_SLOW_DB:
        found.append(f"Ai at the slow corner is {figures['ai_slow_db']:.2f} dB, under {GAIN_SLOW_DB:g} dB")
    if figures["ugf_slow_hz"] < ugf_rule(limits, fs):
        base = "the row" if fs <= limits.ugf_hz else "fs"
        found.append(f"the UGF at the slow corner is {figures['ugf_slow_hz'] / 1e6:.3f} MHz, "
                     f"under {UGF_FACTOR:g} times {base}")
    if figures["cggf_f"] > figures["cggf_bound_f"]:
        found.append(f"Cgg,f is {figures['cggf_f'] * 1e15:.0f} fF, over the bound of {figures['cggf_bound_f'] * 1e15:.0f} fF")
    if figures["dda_noise_nv"] > DDA_NOISE_NV:
        found.append(f"the DDA noise at 20 kHz is {figures['dda_noise_nv']:.1f} nV/rtHz, over {DDA_NOISE_NV:g}")
    if figures["noise_nv"] > NOISE_MARGIN * limits.noise_nv:
        found.append(f"the noise at 20 kHz with the resistors is {figures['noise_nv']:.1f} nV/rtHz, "
                     f"over {NOISE_MARGIN:g} times the row")
    if figures["margin_v"] < MARGIN_V:
        found.append(f"a device keeps only {1e3 * figures['margin_v']:.0f} mV above VDSAT, under {1e3 * MARGIN_V:.0f} mV")
    if figures["flicker_corner_hz"] > FLICKER_CORNER_HZ:
        found.append(f"the flicker corner is {figures['flicker_corner_hz'] / 1e3:.2f} kHz, "
                     f"over {FLICKER_CORNER_HZ / 1e3:g} kHz")
    return found


def halved_tail_miss(ugf_hz: float, limits: model.Limits) -> str | None:
    """A miss when a halved feedback tail would still meet the UGF row, so its planted fault goes uncaught."""
    if math.isnan(ugf_hz) or ugf_hz < limits.ugf_hz:
        return None
    return (f"with the feedback tail halved the UGF at the slow corner is still {ugf_hz / 1e6:.3f} MHz, "
            f"not below the row of {limits.ugf_hz / 1e6:g} MHz")


def feedback_cgg(tables: dict, limits: model.Limits, pair_f: dict, current: float) -> float:
    """Gate capacitance of one feedback device at tt, rounded to 0.1 fF for the sizing file."""
    entry = limits.corners["tt"]
    pmos = tables[("pmos", entry["process"], entry["temp"])]
    cgg = pmos.bias(pair_f["l_um"], pair_f["w_um"] * pair_f["units"], current, 0.4, 0.3).cgg
    return round(cgg * 1e16) / 1e16


def feedback_gain_miss(af_db: float) -> str | None:
    """Rule 3 asks for Af of at least the oversampling ratio; plain cascodes may not reach it."""
    if af_db >= FEEDBACK_GAIN_DB:
        return None
    return (f"Af at the slow corner is {af_db:.2f} dB, under the {FEEDBACK_GAIN_DB:.1f} dB of OSR 500; "
            f"the gain-boosted NMOS cascodes that would reach it are not built")


def cggf_bound(integrator: dict) -> float:
    """Rule 6: Cgg,f at most C/10, and 1/(4 Cgg,f fch) at least 10 R."""
    return min(integrator["c_f"] / 10, 1 / (40 * integrator["r_ohm"] * integrator["fs_hz"]))


def figures(devices: dict, integrator: dict, limits: model.Limits, tables: dict) -> dict:
    """The figures that the rules judge, at tt and at the slow corner."""
    slow = [model.evaluate(devices, integrator, point, tables) for point in model.corner_points(limits, "ss_wcs")]
    typical = [model.evaluate(devices, integrator, point, tables) for point in model.corner_points(limits, "tt")]
    return summarize(slow, typical, cggf_bound(integrator))


def summarize(slow: list, typical: list, bound: float) -> dict:
    """The worst of each figure over the input common modes."""
    problems = [problem for result in slow + typical for problem in result.problems]
    if problems:
        return {"problems": problems}
    return {
        "problems": [],
        "ai_tt_db": min(result.ai_db for result in typical),
        "ai_slow_db": min(result.ai_db for result in slow),
        "af_tt_db": min(result.af_db for result in typical),
        "af_slow_db": min(result.af_db for result in slow),
        "ugf_slow_hz": min(result.ugf_hz for result in slow),
        "cggf_f": max(result.cggf for result in typical),
        "cggf_bound_f": bound,
        "dda_noise_nv": max(result.dda_noise_nv for result in slow),
        "noise_nv": max(result.noise_nv for result in slow),
        "flicker_corner_hz": max(result.flicker_corner_hz for result in slow),
        "margin_v": min(min(result.margins.values()) for result in slow + typical),
        "idd_ua": max(result.idd_ua for result in slow + typical),
        "slow": slow,
    }


# Search

@dataclass
class Sizing:
    devices: dict
    integrator: dict
    figures: dict
    unmet: list
    results: list
    halved_ugf_hz: float
    halved_miss: str | None
    feedback_miss: str | None
    cells: dict
    switch_figures: dict
    considered: int
    best_flicker: dict
    limits: model.Limits


def integrator_values(limits: model.Limits, fs: float = 1e6, gain: float = 0.5, resistance: float = 1e5) -> dict:
    """A point of RC = Ts/G with Cc of 100 fF and 1 pF for the next stage.

    The CMFB is refreshed at fs up to 1 MHz and at a divided clock above,
    so that Cs keeps its size at a faster clock.
    """
    divider = max(1, math.ceil(fs / CMFB_CLOCK_MAX_HZ - 1e-9))
    return {
        "fs_hz": fs,
        "r_ohm": resistance,
        "c_f": round(equations.time_constant(fs, gain) / resistance, 15),
        "cc_f": 1e-13,
        # Cs and Cgg,f stand in until the sizing sets them
        "cs_f": 8e-15,
        "cmfb_clock_hz": fs / divider,
        "cggf_f": 3.4e-14,
        "cload_f": 1e-12,
        "vicm_v": sorted({point.vicm for point in limits.points}),
    }


_tables = None


def load_tables(folder):
    """Load the tables once in each worker of the pool."""
    global _tables
    _tables = load_all(folder)


def _solve(job):
    devices, point, tail_f_units = job
    return model.solve_core(devices, point, _tables, tail_f_units)


def _pair_units(width: float) -> int:
    """An even number of units of at most 20 um each."""
    return max(2, 2 * math.ceil(width / 40 - 1e-9))


def judged_points(limits: model.Limits) -> list:
    return model.corner_points(limits, "ss_wcs") + model.corner_points(limits, "tt")


def _presolve(pool, tables: dict, entries: list) -> None:
    """Solve in the pool every (devices, point, tail_f_units) whose operating point is not yet known."""
    missing = {}
    for devices, point, tail_f_units in entries:
        key = model.core_key(devices, point, tables, tail_f_units)
        if not model.known(key) and key not in missing:
            missing[key] = (devices, point, tail_f_units)
    solved = pool.map(_solve, list(missing.values()), chunksize=max(1, len(missing) // 64))
    for key, entry in zip(list(missing), solved):
        model.remember(key, entry)


def _judge_all(pool, tables: dict, jobs: list) -> list:
    """Figures of every (devices, integrator, limits) job.

    Only the operating points are solved in the pool, each once over the
    whole run: they do not depend on R or C, which change between the sizings
    of a sweep while most candidates stay the same.
    """
    _presolve(pool, tables, [(devices, point, None) for devices, _, limits in jobs for point in judged_points(limits)])

    # Judge every job from the stored operating points
    judged = []
    for devices, integrator, limits in jobs:
        result = figures(devices, integrator, limits, tables)
        result.pop("slow", None)
        judged.append(result)
    return judged


def size(tables: dict, limits: model.Limits, pool, fs: float = 1e6, resistance: float = 1e5) -> Sizing:
    _, pmos, _ = slow_tables(tables, limits)
    integrator = integrator_values(limits, fs, resistance=resistance)
    bound = cggf_bound(integrator)
    target = ugf_rule(limits, fs)

    # Feedback pair: least tail and least gmf that meet the UGF rule within the Cgg,f bound, then the largest gate
    provisional = {"tail_i_units": 24, "pair_i": pair(pmos, 2.0, 20.0, 6e-6, 6)}
    tails = 12 * math.ceil(target / ugf_rule(limits, limits.ugf_hz) - 1e-9)
    feedback = []
    for tail in range(1, 1 + tails):
        # Judge one tail at a time; the least tail that has an option wins
        options = []
        for length in PAIR_F_L_UM:
            for gm_id in PAIR_GM_ID:
                pair_f = pair(pmos, length, gm_id, side_current(tail))
                devices = units_and_biases(tables, limits, NMOS_UNIT["gm_id"][1],
                                           dict(provisional, tail_f_units=tail, pair_f=pair_f))
                loaded = dict(integrator, cggf_f=feedback_cgg(tables, limits, pair_f, side_current(tail)))
                options.append((loaded, devices))
        judged = _judge_all(pool, tables, [(devices, loaded, limits) for loaded, devices in options])
        feedback = [
            (tail, result["ugf_slow_hz"], -devices["pair_f"]["w_um"] * devices["pair_f"]["l_um"], devices["pair_f"])
            for (_, devices), result in zip(options, judged)
            if not result["problems"] and result["ugf_slow_hz"] >= target and result["cggf_f"] <= bound
        ]
        if feedback:
            break
    if not feedback:
        raise SizingError("no feedback pair meets the UGF rule within the Cgg,f bound")
    tail_f, _, _, pair_f = min(feedback, key=lambda entry: entry[:3])
    integrator["cggf_f"] = feedback_cgg(tables, limits, pair_f, side_current(tail_f))

    # Signal pair and sinks: least gate area that keeps every rule
    options = []
    for sink_gm_id in NMOS_UNIT["gm_id"]:
        for length in PAIR_I_L_UM:
            for gm_id in PAIR_GM_ID:
                for tail in TAIL_I_UNITS:
                    current = side_current(tail)
                    width = width_for(pmos, length, gm_id, current, 0.4, 0.3)
                    pair_i = device("pmos", width, length, _pair_units(width))
                    pairs = {"tail_i_units": tail, "tail_f_units": tail_f, "pair_i": pair_i, "pair_f": pair_f}
                    try:
                        options.append(units_and_biases(tables, limits, sink_gm_id, pairs))
                    except TableError:
                        continue
    judged = _judge_all(pool, tables, [(devices, integrator, limits) for devices in options])
    ranked = []
    for devices, result in zip(options, judged):
        if result["problems"]:
            continue
        broken = refusals(result, limits, fs)
        area = gate_area(devices)
        ranked.append((broken, area, devices, result))
    if not ranked:
        raise SizingError("no signal pair and sink has an operating point at tt and at the slow corner")
    clean = [entry for entry in ranked if not entry[0]]
    best_flicker = min(ranked, key=lambda entry: entry[3]["flicker_corner_hz"])
    if clean:
        broken, _, devices, result = min(clean, key=lambda entry: entry[1])
    else:
        # Keep the flicker rule as an open miss only when every other rule holds
        flicker_only = [entry for entry in ranked if all("flicker corner" in text for text in entry[0])]
        if not flicker_only:
            reasons = sorted({text.split(",")[0] for entry in ranked for text in entry[0]})
            raise SizingError("every candidate breaks a rule: " + "; ".join(reasons))
        broken, _, devices, result = min(flicker_only, key=lambda entry: entry[1])

    # CMFB capacitor from the largest Rout over every point
    _presolve(pool, tables, [(devices, point, None) for point in limits.points])
    results = [model.evaluate(devices, integrator, point, tables) for point in limits.points]
    problems = [f"{result.point.where()}: {problem}" for result in results for problem in result.problems]
    if problems:
        raise SizingError("; ".join(problems))
    rout = max(result.rout for result in results)
    integrator["cs_f"] = math.floor(1 / (CMFB_FACTOR * integrator["cmfb_clock_hz"] * rout) / 0.5e-15) * 0.5e-15
    integrator["cs_f"] = round(integrator["cs_f"], 18)

    # Replica, switches and passive units
    slow = [model.evaluate(devices, integrator, point, tables) for point in model.corner_points(limits, "ss_wcs")]
    levels = {
        "fa": max(result.nodes["fa"] for result in slow),
        "pa": min(result.nodes["pa"] for result in slow),
        "cmfb": max(result.nodes["cmfb"] for result in slow),
    }
    cascode = min(result.currents["casc"] for result in slow)
    cascode_design = devices["sink"]["units"] * IBIAS - side_current(devices["tail_i"]["units"] + tail_f)
    devices["replica"], devices["bias_rep"] = switches.replica(devices, cascode_design, IBIAS)
    try:
        sized = switches.size(tables, limits, levels, integrator["cs_f"], integrator["cmfb_clock_hz"], cascode)
    except (switches.SwitchError, TableError) as error:
        raise SizingError(str(error)) from None
    devices.update(sized.inner)
    integrator.update(switches.passive_units(integrator["r_ohm"], integrator["c_f"]))

    # Every point with the final capacitors
    _presolve(pool, tables, [(devices, point, tail_f / 2) for point in model.corner_points(limits, "ss_wcs")])
    final = figures(devices, integrator, limits, tables)
    results = [model.evaluate(devices, integrator, point, tables) for point in limits.points]
    halved = [model.evaluate(devices, integrator, point, tables, tail_f_units=tail_f / 2)
              for point in model.corner_points(limits, "ss_wcs")]
    halved_ugf = min((result.ugf_hz for result in halved if not math.isnan(result.ugf_hz)), default=math.nan)
    return Sizing(
        devices=devices,
        integrator=integrator,
        figures=final,
        unmet=refusals(final, limits, fs),
        results=results,
        halved_ugf_hz=halved_ugf,
        halved_miss=halved_tail_miss(halved_ugf, limits),
        feedback_miss=feedback_gain_miss(final["af_slow_db"]),
        considered=len(ranked),
        cells={"chopper": sized.chopper, "cmfb": sized.cmfb},
        switch_figures=sized.figures,
        best_flicker={"flicker_corner_hz": best_flicker[3]["flicker_corner_hz"], "gate_area_um2": best_flicker[1],
                      "pair_i": best_flicker[2]["pair_i"], "sink": best_flicker[2]["sink"]},
        limits=limits,
    )


def row_failures(sizing: Sizing, limits: model.Limits) -> list[str]:
    """Binding rows that the tables show unmet at any point."""
    failures = []
    for result in sizing.results:
        where = result.point.where()
        if result.problems:
            failures += [f"{where}: {problem}" for problem in result.problems]
            continue
        if result.ai_db < limits.gain_db:
            failures.append(f"{where}: dda_gain {result.ai_db:.2f} dB")
        if not result.ugf_hz >= limits.ugf_hz:
            failures.append(f"{where}: dda_ugf {result.ugf_hz / 1e6:.3f} MHz")
        if result.noise_nv > limits.noise_nv:
            failures.append(f"{where}: white_noise {result.noise_nv:.1f} nV/rtHz")
        if result.idd_ua > limits.current_ua:
            failures.append(f"{where}: supply_current {result.idd_ua:.1f} uA")
        if min(result.margins.values()) < 0:
            failures.append(f"{where}: a device leaves saturation")
    return failures
