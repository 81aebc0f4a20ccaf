"""Devices and nets of each cell"""

# Both the netlist templates and the layout generators read these tables,
# so that LVS compares the drawing with the same circuit the benches run.

BULK = {"pmos": "vdd", "nmos": "vss"}

DDA_PORTS = ["vdd", "vss", "ip", "in", "fp", "fn", "op", "on", "cmfb", "ibias", "vtop", "chop", "chop_b"]

# instance: sizing key, drain, gate, source
DDA = {
    # bias mirrors from ibias
    "MB0": ("bias_diode", "ibias", "ibias", "vdd"),
    "MB1": ("bias_n", "vbn", "ibias", "vdd"),
    "MB3": ("bias_nc", "vbnc", "ibias", "vdd"),
    "MB2": ("bias_vbn", "vbn", "vbn", "vss"),
    "MB4": ("bias_vbnc", "vbnc", "vbnc", "vss"),
    "MB5": ("bias_mpc", "vbpc", "vbn", "vss"),
    "MB6": ("bias_pc", "vbpc", "vbpc", "vdd"),

    # replica of a top source, the level that the CMFB's Cs is charged to
    "MB7": ("replica", "vtop", "vtop", "vdd"),
    "MB8": ("bias_rep", "vtop", "vbn", "vss"),

    # tails
    "MTI": ("tail_i", "tail_i", "ibias", "vdd"),
    "MTF": ("tail_f", "tail_f", "ibias", "vdd"),

    # signal pair and feedback pair
    "MI1": ("pair_i", "fa", "ip", "tail_i"),
    "MI2": ("pair_i", "fb", "in", "tail_i"),
    "MF1": ("pair_f", "fb", "fp", "tail_f"),
    "MF2": ("pair_f", "fa", "fn", "tail_f"),

    # folding sinks
    "MN1": ("sink", "fa", "vbn", "vss"),
    "MN2": ("sink", "fb", "vbn", "vss"),

    # output chopper, NMOS half, between the folding nodes and the cascode sources
    "MSN1": ("switch_n", "fa", "chop", "sa"),
    "MSN2": ("switch_n", "fb", "chop", "sb"),
    "MSN3": ("switch_n", "fa", "chop_b", "sb"),
    "MSN4": ("switch_n", "fb", "chop_b", "sa"),

    # NMOS cascodes
    "MC1": ("casc_n", "on", "vbnc", "sa"),
    "MC2": ("casc_n", "op", "vbnc", "sb"),

    # top sources
    "MP1": ("top", "pa", "cmfb", "vdd"),
    "MP2": ("top", "pb", "cmfb", "vdd"),

    # output chopper, PMOS half, between the top sources and the cascode sources
    "MSP1": ("switch_p", "pa", "chop_b", "qa"),
    "MSP2": ("switch_p", "pb", "chop_b", "qb"),
    "MSP3": ("switch_p", "pa", "chop", "qb"),
    "MSP4": ("switch_p", "pb", "chop", "qa"),

    # PMOS cascodes
    "MP3": ("casc_p", "on", "vbpc", "qa"),
    "MP4": ("casc_p", "op", "vbpc", "qb"),
}

CHOPPER_PORTS = ["a", "b", "ya", "yb", "chop", "chop_b", "vdd", "vss"]

# With chop high, a goes to ya and b to yb; with chop low they cross.
CHOPPER = {
    "MN1": ("switch_n", "ya", "chop", "a"),
    "MP1": ("switch_p", "ya", "chop_b", "a"),
    "MN2": ("switch_n", "yb", "chop", "b"),
    "MP2": ("switch_p", "yb", "chop_b", "b"),
    "MN3": ("switch_n", "yb", "chop_b", "a"),
    "MP3": ("switch_p", "yb", "chop", "a"),
    "MN4": ("switch_n", "ya", "chop_b", "b"),
    "MP4": ("switch_p", "ya", "chop", "b"),
}

CMFB_PORTS = ["op", "on", "cmfb", "vcm", "vbn", "ph1", "ph2", "vdd", "vss"]

# Cs of each side sits between ta (output side) and tb (control side). In
# phase 1 it is charged between vcm and vbn, in phase 2 it is put across Cc.
CMFB = {
    # clock complements
    "MI1N": ("inverter_n", "ph1_b", "ph1", "vss"),
    "MI1P": ("inverter_p", "ph1_b", "ph1", "vdd"),
    "MI2N": ("inverter_n", "ph2_b", "ph2", "vss"),
    "MI2P": ("inverter_p", "ph2_b", "ph2", "vdd"),

    # phase 1 switches
    "MS1N": ("switch_n", "tap", "ph1", "vcm"),
    "MS1P": ("switch_p", "tap", "ph1_b", "vcm"),
    "MS2N": ("switch_n", "tbp", "ph1", "vbn"),
    "MS2P": ("switch_p", "tbp", "ph1_b", "vbn"),
    "MS3N": ("switch_n", "tan", "ph1", "vcm"),
    "MS3P": ("switch_p", "tan", "ph1_b", "vcm"),
    "MS4N": ("switch_n", "tbn", "ph1", "vbn"),
    "MS4P": ("switch_p", "tbn", "ph1_b", "vbn"),

    # phase 2 switches
    "MS5N": ("switch_n", "tap", "ph2", "op"),
    "MS5P": ("switch_p", "tap", "ph2_b", "op"),
    "MS6N": ("switch_n", "tbp", "ph2", "cmfb"),
    "MS6P": ("switch_p", "tbp", "ph2_b", "cmfb"),
    "MS7N": ("switch_n", "tan", "ph2", "on"),
    "MS7P": ("switch_p", "tan", "ph2_b", "on"),
    "MS8N": ("switch_n", "tbn", "ph2", "cmfb"),
    "MS8P": ("switch_p", "tbn", "ph2_b", "cmfb"),
}

# capacitor: sizing key, top plate, bottom plate. The bottom plate (Metal5)
# carries the larger parasitic, so it goes on the driven node.
CMFB_CAPS = {
    "CC1": ("cc_f", "cmfb", "op"),
    "CC2": ("cc_f", "cmfb", "on"),
    "CS1": ("cs_f", "tbp", "tap"),
    "CS2": ("cs_f", "tbn", "tan"),
}

INTEGRATOR_PORTS = ["vdd", "vss", "ip", "in", "fp", "fn", "op", "on", "vcm", "vbn", "ibias",
                    "ph1", "ph2", "chop", "chop_b", "cmfb"]

# subcircuit instances: cell and the nets on its ports, in port order
INTEGRATOR = {
    "XCI": ("chopper", ["ip", "in", "dip", "din", "chop", "chop_b", "vdd", "vss"]),
    "XCF": ("chopper", ["xp", "xn", "dfp", "dfn", "chop", "chop_b", "vdd", "vss"]),
    "XDDA": ("dda", ["vdd", "vss", "dip", "din", "dfp", "dfn", "op", "on", "cmfb", "ibias", "vbn", "chop", "chop_b"]),
    "XCM": ("cmfb", ["op", "on", "cmfb", "vcm", "vbn", "ph1", "ph2", "vdd", "vss"]),
}

# Each resistor is a string of equal rppd segments from the feedback input
# to the feedback node; each capacitor is a set of equal cap_cmim units from
# the feedback node (top plate) to the output.
RESISTORS = {"RP": ("fp", "xp"), "RN": ("fn", "xn")}
CAPACITORS = {"CP": ("xp", "op"), "CN": ("xn", "on")}

# Nets that carry a clock; every segment of them is shielded
CLOCKS = ["chop", "chop_b", "ph1", "ph2", "ph1_b", "ph2_b"]

SUBCIRCUITS = {
    "dda": (DDA_PORTS, DDA),
    "chopper": (CHOPPER_PORTS, CHOPPER),
    "cmfb": (CMFB_PORTS, CMFB),
}


def resistor_nets(name: str, segments: int) -> list[tuple[str, str]]:
    """The two ends of each segment of a resistor string, in order."""
    start, end = RESISTORS[name]
    nets = [start] + [f"{name.lower()}_{index}" for index in range(1, segments)] + [end]
    return list(zip(nets[:-1], nets[1:]))
