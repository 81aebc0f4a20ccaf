"""Devices and nets of each cell"""

import math

# Both the netlist templates and the layout generators read these tables,
# so that LVS compares the drawing with the same circuit the benches run.

BULK = {"pmos": "vdd", "nmos": "vss", "nmos_hv": "vss"}
# kit model of each device type
MODELS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos", "nmos_hv": "sg13_hv_nmos"}

# cap_cmim at typical: area and edge capacitance
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_EDGE_F_UM = 40e-18

# rppd at typical: sheet, width and end resistance. The kit widens the
# drawn width twice by 6 nm, once in the subcircuit and once in the model.
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_UM = 0.5
RPPD_WIDTH_BIAS_UM = 0.012
RPPD_END_OHM_UM = 35.0


def cmim_side(capacitance: float) -> float:
    """Side in um of the square cap_cmim that has this capacitance at typical."""
    a, b, c = CMIM_AREA_F_UM2, 4 * CMIM_EDGE_F_UM, -capacitance
    side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return round(side, 2)


def rppd_length(resistance: float, width: float = RPPD_WIDTH_UM) -> float:
    """Length in um of a straight rppd with this resistance at typical."""
    ends = 2 * RPPD_END_OHM_UM / width
    length = (resistance - ends) / RPPD_SHEET_OHM * (width + RPPD_WIDTH_BIAS_UM)
    return round(length, 2)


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


BROWNOUT_PORTS = ["vdd", "vss", "por_n"]

# instance: sizing key, drain, gate, source. Mirrors of several units are
# drawn as one kit device with m; the npn13G2 units below are separate.
BROWNOUT = {
    # PTAT core, its mirror outputs and its start-up
    "MP1": ("core_ratio", "vb1", "pg", "vdd"),
    "MP2": ("core_p", "pg", "pg", "vdd"),
    "MPA": ("mirror_a", "x", "pg", "vdd"),
    "MPN": ("core_p", "nb", "pg", "vdd"),
    "MNB0": ("core_n", "nb", "nb", "vss"),
    "MNB": ("core_n", "y", "nb", "vss"),
    "MSU1": ("start_core", "pg", "su", "vss"),
    "MSU2": ("start_pull", "su", "vbp", "vdd"),
    "MSU3": ("start_sense", "su", "nb", "vss"),

    # common-gate preamplifier and its level shift
    "MCG": ("preamp", "y", "vg", "x"),
    "MG": ("level", "vg", "vg", "vdd"),
    "MNG": ("level_n", "vg", "nb", "vss"),

    # decision: a diode clamp on y mirrored into z, and a follower that holds
    # y up while z is high. That loop holds z near its threshold once reset is
    # released, so a quarter of the decision device against half its load
    # gives w, which swings rail to rail, and two inverters give logic levels.
    "MCL": ("clamp", "y", "y", "vss"),
    "MND": ("decision", "z", "y", "vss"),
    "MPL": ("decision_load", "z", "pg", "vdd"),
    "MFN": ("follower", "vdd", "z", "y"),
    "MND2": ("decision_sense", "w", "y", "vss"),
    "MPL2": ("decision_sense_load", "w", "pg", "vdd"),
    "MZ1": ("logic_n", "zb", "w", "vss"),
    "MZ2": ("logic_p", "zb", "w", "vdd"),
    "MZ3": ("logic_n", "zc", "zb", "vss"),
    "MZ4": ("logic_p", "zc", "zb", "vdd"),

    # core current detector
    "MPQ": ("core_p", "qk", "qk", "vdd"),
    "MPQ2": ("core_p", "okr", "qk", "vdd"),
    "MNK": ("detect_n", "okr", "vbn", "vss"),
    "MKC1": ("logic_n", "okb", "okr", "vss"),
    "MKC2": ("logic_p", "okb", "okr", "vdd"),
    "MKD1": ("logic_n", "okc", "okb", "vss"),
    "MKD2": ("logic_p", "okc", "okb", "vdd"),

    # start-up finished: the core's own copy has pulled su low. The weak PMOS
    # of this inverter and CSU make sun rise some microseconds late, so that
    # x and y have settled before the comparator's decision can count.
    "MSI1": ("logic_n", "sun", "su", "vss"),
    "MSI2": ("delay_p", "sun", "su", "vdd"),

    # re-arm the delay below the lockout: lo follows rst while the supply is
    # too low for the thick-oxide MLO2, whatever charge CSU kept. MLO1 is fed
    # from rst, so it draws nothing once reset is released. MSI3 is weak, so
    # that the charge MLO1's channel puts on lo when rst falls cannot empty CSU.
    "MSI3": ("rearm", "sun", "lo", "vss"),
    "MLO1": ("lockout_pull", "lo", "vss", "rst"),
    "MLO2": ("lockout_sense", "lo", "vdd", "vss"),

    # square up the delay, which rises slowly on CSU
    "MSD1": ("logic_n", "sunb", "sun", "vss"),
    "MSD2": ("logic_p", "sunb", "sun", "vdd"),
    "MSD3": ("logic_n", "sund", "sunb", "vss"),
    "MSD4": ("logic_p", "sund", "sunb", "vdd"),

    # hold x at the supply until the delay has run. CX then starts above its
    # operating point, where the comparison reads reset, and never below it,
    # where a cut-off MCG reads release.
    "MXP": ("precharge", "x", "sund", "vdd"),

    # release gate and output; the thick-oxide lockout in the pull-down
    # cannot conduct below about half a volt, where the weak pull-up holds rst
    "MR1": ("logic_n", "rst", "zc", "r1n"),
    "MR2": ("logic_n", "r1n", "okc", "r2n"),
    "MR3": ("logic_n", "r2n", "bok", "r3n"),
    "MR7": ("logic_n", "r3n", "sund", "r4n"),
    "MLK": ("lockout", "r4n", "vdd", "vss"),
    "MR4": ("logic_p", "rst", "zc", "vdd"),
    "MR5": ("logic_p", "rst", "okc", "vdd"),
    "MR6": ("logic_p", "rst", "bok", "vdd"),
    "MR8": ("logic_p", "rst", "sund", "vdd"),
    "MRW": ("hold_p", "rst", "vss", "vdd"),
    "MO1": ("out_n", "por_n", "rst", "vss"),
    "MO2": ("out_p", "por_n", "rst", "vdd"),
    "MH": ("switch", "t1", "rst", "vdd"),

    # wide-swing beta multiplier
    "MB1": ("bias_n", "n1", "vbn", "vss"),
    "MBC1": ("bias_n", "vbn", "vnc", "n1"),
    "MBP1": ("bias_p", "p1", "vbp", "vdd"),
    "MBPC1": ("bias_p", "vbn", "vpc", "p1"),
    "MB2": ("bias_k", "n2", "vbn", "rb"),
    "MBC2": ("bias_n", "vbp", "vnc", "n2"),
    "MBP2": ("bias_p", "p2", "vbp", "vdd"),
    "MBPC2": ("bias_p", "vbp", "vpc", "p2"),
    "MB5": ("bias_nc", "vnc", "vnc", "vss"),
    "MBP3": ("bias_p", "vnc", "vbp", "vdd"),
    "MBP5": ("bias_pc", "vpc", "vpc", "vdd"),
    "MB6": ("bias_n", "vpc", "vbn", "vss"),

    # bias start-up, which pulls both the PMOS gate and the PMOS cascode
    # gate low, and its running flag
    "MS2": ("start_bias_pull", "sb", "vss", "vdd"),
    "MS1": ("bias_sense", "sb", "vbn", "vss"),
    "MS3": ("start_bias", "vbp", "sb", "vss"),
    "MS4": ("start_bias", "vpc", "sb", "vss"),

    # bias running: a copy of the bias current must beat a copy of the core's
    "MSB": ("bias_flag", "sbn", "vbn", "vss"),
    "MPB": ("bias_p", "sbn", "pg", "vdd"),
    "MK1": ("logic_n", "bok", "sbn", "vss"),
    "MK2": ("logic_p", "bok", "sbn", "vdd"),
}

# cap_cmim: sizing key, top plate, bottom plate. CX takes from x, while the
# supply moves, about what the collector capacitance of Q2 adds to the core's
# mirror current, so that a fast ramp trips near a slow one. The release gate
# and the bias flag are held towards reset by coupling to the supply while it
# rises faster than leakage can set them; por_n is held towards vss; vb1 and z
# are steadied; CSU delays the start-up flag sun.
BROWNOUT_CAPS = {
    "CX": ("ramp_comp", "x", "vss"),
    "CR": ("hold_rst", "rst", "vdd"),
    "CS": ("hold_flag", "sb", "vdd"),
    "CP": ("hold_out", "por_n", "vss"),
    "CV": ("core_node", "vb1", "vss"),
    "CZ": ("decision_node", "z", "vss"),
    "CSU": ("hold_start", "sun", "vss"),
}

# npn13G2 groups: unit count key in the sizing file, collector, base, emitter
BROWNOUT_HBT = {
    "Q1": ("q1_units", "vb1", "vb1", "vss"),
    "Q2": ("q2_units", "pg", "vb1", "e2"),
    "Q3": ("q3_units", "x", "tap", "e3"),
    "QK": ("detect_units", "qk", "vb1", "vss"),
}

# rppd strings of equal segments: segment count key, unit key, start, end
BROWNOUT_RESISTORS = {
    "R1": ("r1_segments", "r_unit_ohm", "e2", "vss"),
    "RS": ("rs_segments", "r_unit_ohm", "e3", "vss"),
    "RTA": ("tap_switched_segments", "tap_unit_ohm", "vdd", "t1"),
    "RTB": ("tap_kept_segments", "tap_unit_ohm", "t1", "tap"),
    "RTC": ("tap_bottom_segments", "tap_unit_ohm", "tap", "vss"),
    "RB": ("beta_segments", "beta_unit_ohm", "rb", "vss"),
}


def string_nets(name: str, start: str, end: str, segments: int) -> list[tuple[str, str]]:
    """The two ends of each segment of a brown-out resistor string, in order."""
    nets = [start] + [f"{name.lower()}_{index}" for index in range(1, segments)] + [end]
    return list(zip(nets[:-1], nets[1:]))
