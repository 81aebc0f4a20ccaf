"""Switch, replica and passive sizing of the integrator"""

import math
from dataclasses import dataclass

from biaswright.sizing import model
from biaswright.tables import TableError

BOLTZMANN = 1.380649e-23

# Switches are minimum length; widths are tried from the least up
SWITCH_L_UM = 0.13
SWITCH_WIDTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0)
TRIODE_VDS = 0.05

# The signal chopper's two series switches may add this much input noise
# at the slow corner, about 2.5% of the white-noise row in power.
CHOPPER_NOISE_NV = 15.0

# Largest drop across a switch of the output chopper at its branch current
INNER_DROP_V = 0.01

# A CMFB switch settles its Cs within a tenth of a half clock period
CMFB_SETTLE_TAUS = 10.0
CMFB_PARASITIC_F = 5e-15

# Clock inverters of the CMFB
INVERTER_N = {"w_um": 1.0, "l_um": SWITCH_L_UM}
INVERTER_P = {"w_um": 2.0, "l_um": SWITCH_L_UM}

# Replica of a top source: at most four copies, density within 2% where it
# can be and within 10% at worst
REPLICA_COPIES = 4
REPLICA_ERROR = 0.02
REPLICA_LIMIT = 0.1

# Unit passives: rppd segments and cap_cmim units are kept short and square
SEGMENT_MAX_OHM = 12.5e3
CMIM_UNIT_MAX_F = 1.25e-12


class SwitchError(ValueError):
    pass


def switch(kind: str, width: float) -> dict:
    return {"type": kind, "w_um": width, "l_um": SWITCH_L_UM, "ng": 1, "units": 1}


def on_resistance(nmos, pmos, width: float, vdd: float, level: float, cmos: bool = True) -> float:
    """Resistance of a switch at a signal level, from the current at a small VDS.

    The NMOS source sits at the level with its bulk at vss; the PMOS source
    at the level with its bulk at vdd. A PMOS whose source-bulk voltage lies
    beyond its table is left out, which only overstates the resistance.
    """
    current = 0.0
    if vdd - level > 0:
        current += nmos.at(SWITCH_L_UM, vdd - level, TRIODE_VDS, level, width).id
    if cmos and level > 0:
        try:
            current += pmos.at(SWITCH_L_UM, level, TRIODE_VDS, vdd - level, width).id
        except TableError:
            pass
    if not current > 0:
        raise SwitchError(f"a switch of W = {width:g} um conducts nothing at {level:.3f} V")
    return TRIODE_VDS / current


def noise_nv(resistance: float, temp: float, switches: int = 2) -> float:
    """Thermal noise density in nV/rtHz of switches in series with the input."""
    return 1e9 * math.sqrt(4 * BOLTZMANN * (temp + model.CELSIUS) * resistance * switches)


def least_width(fits, what: str) -> float:
    for width in SWITCH_WIDTHS_UM:
        if fits(width):
            return width
    raise SwitchError(f"no {what} width up to {SWITCH_WIDTHS_UM[-1]:g} um keeps its rule")


@dataclass
class Switches:
    chopper: dict
    cmfb: dict
    inner: dict
    figures: dict


def size(tables: dict, limits: model.Limits, levels: dict, cs_f: float, fs_hz: float, branch_a: float) -> Switches:
    """Size the switches at the slow corner.

    levels gives the folding-node and top-source drain voltages at the slow
    corner (keys fa and pa); branch_a is the current through each switch of
    the output chopper.
    """
    corner = limits.corners["ss_wcs"]
    vdd, temp = corner["vdd"], corner["temp"]
    nmos = tables[("nmos", corner["process"], temp)]
    pmos = tables[("pmos", corner["process"], temp)]
    vicm = sorted({point.vicm for point in limits.points})

    # Input choppers: noise of two switches at either common mode
    def chopper_fits(width):
        worst = max(on_resistance(nmos, pmos, width, vdd, level) for level in vicm)
        return noise_nv(worst, temp) <= CHOPPER_NOISE_NV

    chopper_width = least_width(chopper_fits, "input chopper")
    chopper_ohm = max(on_resistance(nmos, pmos, chopper_width, vdd, level) for level in vicm)

    # Output chopper: NMOS at the folding nodes, PMOS at the top-source drains
    def inner_n_fits(width):
        return branch_a * on_resistance(nmos, pmos, width, vdd, levels["fa"], cmos=False) <= INNER_DROP_V

    def inner_p_fits(width):
        resistance = TRIODE_VDS / pmos.at(SWITCH_L_UM, levels["pa"], TRIODE_VDS, vdd - levels["pa"], width).id
        return branch_a * resistance <= INNER_DROP_V

    inner_n = least_width(inner_n_fits, "output chopper NMOS")
    inner_p = least_width(inner_p_fits, "output chopper PMOS")

    # CMFB switches settle Cs within a tenth of half a period at the worst level
    cmfb_levels = (vdd / 2, levels["pa"] - 0.25, levels["cmfb"])

    def cmfb_fits(width):
        worst = max(on_resistance(nmos, pmos, width, vdd, level) for level in cmfb_levels)
        return CMFB_SETTLE_TAUS * worst * (cs_f + CMFB_PARASITIC_F) <= 0.5 / fs_hz

    cmfb_width = least_width(cmfb_fits, "CMFB switch")

    return Switches(
        chopper={"switch_n": switch("nmos", chopper_width), "switch_p": switch("pmos", chopper_width)},
        cmfb={
            "switch_n": switch("nmos", cmfb_width),
            "switch_p": switch("pmos", cmfb_width),
            "inverter_n": dict(switch("nmos", INVERTER_N["w_um"])),
            "inverter_p": dict(switch("pmos", INVERTER_P["w_um"])),
        },
        inner={"switch_n": switch("nmos", inner_n), "switch_p": switch("pmos", inner_p)},
        figures={"chopper_ohm": chopper_ohm, "chopper_noise_nv": noise_nv(chopper_ohm, temp)},
    )


def replica(devices: dict, cascode_a: float, unit_a: float) -> tuple[dict, dict]:
    """A diode of the top source's unit at the top source's current density, fed from the sink mirror."""
    ratio = cascode_a / unit_a

    # Fewest copies of the top source that bring the density within 2%
    def error(copies):
        return abs(round(ratio * copies) / copies / ratio - 1)

    copies = next((count for count in range(1, REPLICA_COPIES + 1) if error(count) <= REPLICA_ERROR),
                  min(range(1, REPLICA_COPIES + 1), key=error))
    units = round(ratio * copies)
    if units < 1 or error(copies) > REPLICA_LIMIT:
        raise SwitchError(f"the top sources carry {cascode_a * 1e6:.3g} uA, which no replica of up to "
                          f"{REPLICA_COPIES} copies matches within {100 * REPLICA_LIMIT:g}%")
    return dict(devices["top"], units=copies), dict(devices["bias_vbn"], units=units)


def passive_units(resistance: float, capacitance: float) -> dict:
    """Equal rppd segments for each R and an even count of cap_cmim units for each C."""
    segments = max(1, math.ceil(resistance / SEGMENT_MAX_OHM - 1e-9))
    units = max(2, 2 * math.ceil(capacitance / CMIM_UNIT_MAX_F / 2 - 1e-9))
    return {"r_segments": segments, "c_units": units}
