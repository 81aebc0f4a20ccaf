"""Brown-out monitor sizing from the device tables"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from biaswright import ROOT, hbt, kit, outputs
from biaswright.design import DesignError, load_brownout
from biaswright.tables import DEFAULT_DIR, TableError, Table, name_of

GENERATOR = "biaswright.sizing.brownout"

# Window of the specification and the plan's targets inside it; a test holds
# the window to the locked table
ASSERT_BELOW_V = 1.067
RELEASE_ABOVE_V = 1.2
# The plan's trips, moved by what the corner runs of the schematic show and
# the table model leaves out: the comparison's own offset puts the trips
# about 15 mV below the model at -20 C and 27 C, and the collector-substrate
# leakage of Q2's 64 units lifts them by about 12 mV at 125 C. The 50 us
# ramp lifts the rising trip by more than it lowers the falling trip, and the
# targets give the worst samples the same margin on both sides.
CENTRE_SHIFT_V = 0.001
RISING_TARGET_V = 1.146 - CENTRE_SHIFT_V
FALLING_TARGET_V = 1.121 - CENTRE_SHIFT_V
MARGIN_GOAL_V = 0.025
# Mismatch column of the plan's window budget: the margin of the plan's
# trips, the fixed terms (temperature residue, Q3's collector, fast ramp) and
# what must be left over after the worst of 40 samples, taken as three sigma
PLAN_MARGIN_V = 0.054
FIXED_TERMS_V = 0.003 + 0.001 + 0.005
LEFT_OVER_V = 0.010

TEMPS = (-20, 27, 125)
SWEEP_TEMPS = tuple(range(-20, 126, 5))
HBT_CORNERS = ("typ", "wcs", "bcs")
RES_CORNERS = ("typ", "wcs", "bcs")

# Fixed choices: PTAT current at 27 C, mirror ratios, units of the
# detector's npn, tap current at 1.2 V and the bias current
CORE_CURRENT_A = 0.257e-6
# Q1 carries this many times Q2's current, so that delta VBE is VT ln(p N):
# the PTAT gain, and with it the trip's share of HBT mismatch, drop by
# ln(p N) / ln N for the same units
CORE_RATIO = 4
MIRROR_M = 3
SINK_B = 1
Q3_UNITS = 4
# The detector npn has an eighth of Q1's units, so it carries half the PTAT
# current, against a bias mirror of half the core's share
DETECT_SHARE = 8
# The level shift runs at half the PTAT current. At an eighth, the level
# shift left MPA 0.05 V at 1.04 V and -20 C and the comparison failed.
LEVEL_SHARE = 2
# The decision device has this many times the clamp's W/L, so that the
# current left in the clamp when z turns is the decision load's over this
# ratio. The ratio is drawn in W/L and not in units: with 40 um2 in every
# mirror device, 8 clamp units on y delayed the 50 us trips by 60 mV to
# 70 mV (doc/brownout.md)
DECISION_RATIO = 8
TAP_OHM = 3.6e6
BETA_RATIO = 4
BETA_OHM = 335e3
RPPD_WIDTH_UM = 0.5

# npn13G2 unit outline of the kit's PCell and its area share of mismatch
HBT_UNIT_UM2 = 6.7 * 7.1
HBT_AREA_SIGMA = 0.10

# Threshold mismatch parameter of each device kind in the kit's mismatch
# libraries, in V um: the kit draws delvto with this over the square root of
# the whole gate area (units included)
VTH_MISMATCH = {
    "pmos": ("sg13g2_moslv_mismatch.lib", "sg13g2_lv_pmos_delvto_mm"),
    "nmos": ("sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_delvto_mm"),
    "nmos_hv": ("sg13g2_moshv_mismatch.lib", "sg13g2_hv_nmos_delvto_mm"),
}
# The tables stop at L = 10 um, so longer devices are read at the same W/L
TABLE_LENGTH_UM = 10.0
# The bench bor_cmp holds the preamplifier's output y at this voltage
CMP_Y_V = 0.5
# with Q3's collector x about this far below the supply
CMP_SHIFT_V = 0.15

# Sizing keys: device type, W, L, fingers and units of each
DEVICES = {
    "core_p": ("pmos", 9.6, 9.6, 1, 1),
    "core_ratio": ("pmos", 9.6, 9.6, 1, CORE_RATIO),
    # Thick-oxide NMOS for the core's sink mirror, so that MNB at y (near the
    # decision threshold of the thick-oxide clamp) and its diode sit at the
    # same drain voltage
    "core_n": ("nmos_hv", 3.2, 12.8, 1, 2),
    "start_sense": ("nmos_hv", 3.2, 12.8, 1, 4),
    "bias_p": ("pmos", 3.2, 12.8, 1, 1),
    "bias_n": ("nmos", 3.2, 12.8, 1, 1),
    "bias_k": ("nmos", 3.2, 12.8, 1, BETA_RATIO),
    "bias_sense": ("nmos", 3.2, 12.8, 1, 4),
    "bias_nc": ("nmos", 1.0, 51.2, 1, 1),
    "bias_pc": ("pmos", 1.0, 51.2, 1, 1),
    "detect_n": ("nmos", 1.6, 25.6, 1, CORE_RATIO // 2),
    "mirror_a": ("pmos", 9.6, 9.6, 1, MIRROR_M),
    "preamp": ("pmos", 20.0, 2.0, 1, 1),
    "level": ("pmos", 2.4, 19.2, 1, 1),
    "level_n": ("nmos_hv", 3.2, 12.8, 1, 1),
    # The clamp and the decision device are thick-oxide, so that their
    # threshold stays well above the floor of y at 125 C
    "clamp": ("nmos_hv", 3.2, 12.8, 1, 1),
    "decision": ("nmos_hv", 9.0, 4.5, 1, 1),
    "decision_load": ("pmos", 1.6, 25.6, 1, 1),
    # A quarter of the decision device against half its load current
    "decision_sense": ("nmos_hv", 4.5, 9.0, 1, 1),
    "decision_sense_load": ("pmos", 1.6, 51.2, 1, 1),
    "follower": ("nmos", 0.3, 0.3, 1, 1),
    "logic_n": ("nmos", 1.0, 0.5, 1, 1),
    "logic_p": ("pmos", 1.0, 0.5, 1, 1),
    "out_n": ("nmos", 4.0, 0.5, 1, 1),
    "out_p": ("pmos", 0.3, 0.5, 1, 1),
    "switch": ("pmos", 4.0, 0.5, 1, 1),
    # Thick oxide, so that its leakage at 125 C does not feed the core's mirror
    "start_core": ("nmos_hv", 0.3, 2.0, 1, 1),
    "start_pull": ("pmos", 1.8, 24.0, 1, 1),
    "start_bias": ("nmos", 0.15, 4.0, 1, 1),
    "start_bias_pull": ("pmos", 0.15, 24.0, 1, 1),
    "bias_flag": ("nmos", 3.2, 12.8, 1, 2),
    "lockout": ("nmos_hv", 1.0, 0.5, 1, 1),
    "hold_p": ("pmos", 0.15, 40.0, 1, 1),
    "delay_p": ("pmos", 0.15, 20.0, 1, 1),
    # Supply-low detector: lo reads high below 0.41 V to 0.89 V over the
    # corners. A shorter thick-oxide device leaks past the pull-up at fs and
    # 125 C, and a longer one lets go too near the falling trip at sf and -20 C.
    "lockout_pull": ("pmos", 0.15, 20.0, 1, 1),
    "lockout_sense": ("nmos_hv", 0.3, 6.0, 1, 1),
    "rearm": ("nmos", 0.15, 1.0, 1, 1),
    "precharge": ("pmos", 0.15, 0.5, 1, 1),
}

# cap_cmim sides in um: the ramp-rate compensation at x (a gate capacitor
# there leaks enough at 1 V to move the trip), coupling that holds rst and the
# bias flag towards reset on a fast ramp, por_n towards vss, the steadying of
# vb1 and z, and the delay of the start-up flag sun
CAPACITORS = {"ramp_comp": 38.0, "hold_rst": 10.0, "hold_flag": 8.0, "hold_out": 12.0, "core_node": 10.0, "decision_node": 3.0,
              "hold_start": 20.0}

# Mirror devices, which must hold 40 um2 of gate area or more
MIRRORS = ("core_p", "core_ratio", "core_n", "start_sense", "start_pull", "bias_p", "bias_n", "bias_k", "bias_sense",
           "bias_flag", "bias_nc", "bias_pc", "detect_n", "level", "level_n", "preamp", "mirror_a", "clamp", "decision",
           "decision_load", "decision_sense", "decision_sense_load")
MIRROR_AREA_UM2 = 40.0


class SizingError(ValueError):
    pass


def thermal_voltage(temp: float) -> float:
    return hbt.thermal_voltage(temp)


@dataclass
class Trip:
    """Trips at one corner and temperature, from the table model."""

    hbt_corner: str
    res_corner: str
    temp: float
    sum_v: float
    rising_v: float
    falling_v: float


@dataclass
class Sizing:
    units: tuple
    core_current: float
    r_unit: float
    r1_segments: int
    rs_segments: int
    tap_unit: float
    tap_segments: tuple
    gain: float
    trips: list = field(default_factory=list)
    budget: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


# Table model of the trip

def core_current(r1_ohm: float, units: tuple, hbt_corner: str, res_corner: str, temp: float, folder: Path) -> float:
    """PTAT current, delta VBE of the two unit groups over R1 at temperature."""
    n1, n2 = units
    r1 = r1_ohm * resistance_scale(res_corner, temp, folder)
    current = CORE_CURRENT_A
    # Iterate, because delta VBE depends weakly on the current
    for _ in range(4):
        delta = hbt.delta_vbe(CORE_RATIO * n2 / n1, CORE_RATIO * current / n1, temp, hbt_corner, folder=folder)
        current = delta / r1
    return current


def resistance_scale(res_corner: str, temp: float, folder: Path, length_um: float = 100.0) -> float:
    """An rppd's resistance at a corner and temperature against typical at 27 C."""
    return (hbt.rppd_ohm(length_um, res_corner, temp, RPPD_WIDTH_UM, folder)
            / hbt.rppd_ohm(length_um, "typ", 27, RPPD_WIDTH_UM, folder))


def sum_voltage(gain: float, r1_ohm: float, units: tuple, hbt_corner: str, res_corner: str, temp: float,
                folder: Path) -> float:
    """VBE3 plus the PTAT drop on Rs, the voltage that the tap must reach."""
    current = core_current(r1_ohm, units, hbt_corner, res_corner, temp, folder)
    q3_current = (MIRROR_M - SINK_B) * current
    vbe3 = hbt.cached(hbt.HbtTable, hbt.hbt_path(folder, hbt_corner)).vbe(q3_current / Q3_UNITS, temp)
    r1 = r1_ohm * resistance_scale(res_corner, temp, folder)
    return vbe3 + gain * current * r1


def flattest_gain(r1_ohm: float, units: tuple, folder: Path) -> float:
    """The PTAT gain m Rs/R1 that gives the least spread of the sum from -20 C to 125 C at typical."""
    # The sum is linear in the gain, so each temperature is two terms
    parts = []
    for temp in SWEEP_TEMPS:
        base = sum_voltage(0.0, r1_ohm, units, "typ", "typ", temp, folder)
        parts.append((base, sum_voltage(1.0, r1_ohm, units, "typ", "typ", temp, folder) - base))
    best = None
    for step in range(4001):
        gain = 4.0 + 0.001 * step
        values = [base + gain * slope for base, slope in parts]
        spread = max(values) - min(values)
        if best is None or spread < best[0]:
            best = (spread, gain)
    return best[1]


def quantize(ratio: float, least: int, most: int) -> tuple[int, int]:
    """Whole segment counts a and b, a from least to most, whose ratio b/a is nearest."""
    choice = None
    for first in range(least, most + 1):
        second = max(1, round(ratio * first))
        error = abs(second / first - ratio) / ratio
        if choice is None or error < choice[0] - 1e-12:
            choice = (error, first, second)
    return choice[1], choice[2]


def tap_segments(center_v: float, total: int = 96) -> tuple[int, int, int]:
    """Segments switched out, left in above the tap, and below it, for the two trips."""
    rising_k = center_v / RISING_TARGET_V
    falling_k = center_v / FALLING_TARGET_V
    best = None
    for count in range(total - 8, total + 9):
        bottom = round(rising_k * count)
        kept = round(bottom / falling_k) - bottom
        switched = count - bottom - kept
        if switched < 1 or kept < 1:
            continue
        rising = center_v * count / bottom
        falling = center_v * (bottom + kept) / bottom
        error = abs(rising - RISING_TARGET_V) + abs(falling - FALLING_TARGET_V)
        if best is None or error < best[0]:
            best = (error, (switched, kept, bottom))
    return best[1]


def trips_at(gain: float, r1_ohm: float, units: tuple, taps: tuple, folder: Path) -> list[Trip]:
    switched, kept, bottom = taps
    rising_k = bottom / (switched + kept + bottom)
    falling_k = bottom / (kept + bottom)
    found = []
    for hbt_corner in HBT_CORNERS:
        for res_corner in RES_CORNERS:
            for temp in TEMPS:
                value = sum_voltage(gain, r1_ohm, units, hbt_corner, res_corner, temp, folder)
                found.append(Trip(hbt_corner, res_corner, temp, value, value / rising_k, value / falling_k))
    return found


# Window budget

def worst(trips: list, key: str, highest: bool) -> Trip:
    """The trip with the highest (or lowest) value of key; the first one wins a tie."""
    chosen = trips[0]
    for trip in trips[1:]:
        value, best = getattr(trip, key), getattr(chosen, key)
        if (value > best) if highest else (value < best):
            chosen = trip
    return chosen


def margins(rising_worst_v: float, falling_worst_v: float) -> tuple[float, float]:
    """Margin below release_above for the rising trip and above assert_below for the falling one."""
    return RELEASE_ABOVE_V - rising_worst_v, falling_worst_v - ASSERT_BELOW_V


def window_met(rising_v: float, falling_v: float) -> bool:
    """True when a rising and a falling trip both lie inside the window."""
    return falling_v >= ASSERT_BELOW_V and rising_v <= RELEASE_ABOVE_V


def vth_mismatch(kind: str) -> float:
    """The kit's threshold mismatch parameter of a device kind, in V um."""
    name, parameter = VTH_MISMATCH[kind]
    path = kit.models_dir() / name
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    match = re.search(rf"^\.param\s+{parameter}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise SizingError(f"{path}: no .param {parameter}")
    return float(match.group(1))


def table_point(kind: str, width: float, length: float, units: int, corner: str, temp: float, folder: Path,
                vds: float, vgs: float | None = None, current: float | None = None, vsb: float = 0.0):
    """A device from the MOS tables, at a gate voltage or a drain current.

    The tables stop at L = 10 um, so a longer device is read at the same W/L.
    Its capacitances and flicker noise are then scaled back to its own gate area.
    """
    scale = min(1.0, TABLE_LENGTH_UM / length)
    table = Table(Path(folder) / f"{name_of(kind, corner, round(temp))}.npz")
    short, wide = length * scale, width * scale * units
    if current is None:
        point = table.at(short, vgs, vds, vsb, wide)
    else:
        point = table.bias(short, wide, current, vds, vsb)
    return replace(point, cgg=point.cgg / scale ** 2, cdd=point.cdd / scale, flicker_1hz=point.flicker_1hz * scale ** 2)


def core_current_of(design: dict, temp: float, folder: Path) -> float:
    """PTAT current of a written design at tt, from the npn13G2 and rppd tables."""
    monitor = design["monitor"]
    r1_ohm = monitor["r_unit_ohm"] * monitor["r1_segments"]
    return core_current(r1_ohm, (monitor["q1_units"], monitor["q2_units"]), "typ", "typ", temp, folder)


def current_error(key: str, unit_current: float, temp: float, folder: Path) -> float:
    """One-sigma relative current error of a sizing key's device, from its threshold mismatch."""
    kind, width, length, fingers, units = DEVICES[key]
    gm_id = table_point(kind, width, length, 1, "tt", temp, folder, 0.3, current=unit_current).gm_id
    return gm_id * vth_mismatch(kind) / math.sqrt(width * length * units)


def mismatch_terms(units: tuple, gain: float, temp: float, rising_k: float, current: float, folder: Path) -> dict:
    """One-sigma trip terms in volts at a temperature, each referred to the supply."""
    n1, n2 = units
    thermal = thermal_voltage(temp)
    terms = {
        "HBT area, Q1 against Q2": gain * thermal * HBT_AREA_SIGMA * math.sqrt(1 / n1 + 1 / n2),
        "HBT area, Q3": thermal * HBT_AREA_SIGMA / math.sqrt(Q3_UNITS),
    }

    # Mirror errors at their operating points: every PMOS unit on pg carries
    # the PTAT current, and each unit of the sink pair half of it
    reference = current_error("core_p", current, temp, folder)
    ratio = current_error("core_ratio", current, temp, folder)
    copy = current_error("mirror_a", current, temp, folder)
    sink = current_error("core_n", current / 2, temp, folder)
    terms["core mirror MP1 against MP2"] = gain * thermal * math.hypot(ratio, reference)

    # Q3 carries (m - b) I_P at the trip, the difference of MPA's m I_P and
    # MNB's b I_P, whose diode MNB0 is fed by MPN (one core_p unit)
    spread = math.sqrt((MIRROR_M * copy) ** 2 + ((MIRROR_M - SINK_B) * reference) ** 2
                       + SINK_B ** 2 * (reference ** 2 + 2 * sink ** 2)) / (MIRROR_M - SINK_B)
    comparison = gain * thermal * math.log(CORE_RATIO * n2 / n1) + thermal
    terms["comparison mirrors MPA and MNB"] = comparison * spread
    return {name: value / rising_k for name, value in terms.items()}


def root_sum(terms: dict) -> float:
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def candidate(units: tuple, folder: Path) -> Sizing:
    n1, n2 = units
    delta = hbt.delta_vbe(CORE_RATIO * n2 / n1, CORE_RATIO * CORE_CURRENT_A / n1, 27, "typ", folder=folder)
    r1_target = delta / CORE_CURRENT_A
    gain = flattest_gain(r1_target, units, folder)

    # R1 and Rs share one segment length, so their ratio holds over corners
    rs_ratio = gain / (MIRROR_M - SINK_B)
    r1_segments, rs_segments = quantize(rs_ratio, 12, 24)
    r_unit = r1_target / r1_segments
    gain = rs_segments / r1_segments * (MIRROR_M - SINK_B)

    values = [sum_voltage(gain, r1_target, units, "typ", "typ", temp, folder) for temp in SWEEP_TEMPS]
    center = 0.5 * (max(values) + min(values))
    taps = tap_segments(center)
    sizing = Sizing(units, CORE_CURRENT_A, r_unit, r1_segments, rs_segments, TAP_OHM / sum(taps), taps, gain)
    sizing.trips = trips_at(gain, r1_target, units, taps, folder)

    # Budget: corner column from the tables, mismatch column at 125 C
    rising_k = taps[2] / sum(taps)
    hot = core_current(r1_target, units, "typ", "typ", 125, folder)
    sizing.budget = mismatch_terms(units, gain, 125, rising_k, hot, folder)
    return sizing


def hbt_area(units: tuple) -> float:
    """Unit array with Q3, the detector's units and a ring of dummies, as a square."""
    active = sum(units) + Q3_UNITS + units[0] // DETECT_SHARE
    side = math.ceil(math.sqrt(active)) + 2
    return side * side * HBT_UNIT_UM2


def left_over(sizing: Sizing) -> float:
    """What the mismatch column leaves after three sigma at 125 C."""
    return PLAN_MARGIN_V - FIXED_TERMS_V - 3 * root_sum(sizing.budget)


def choose(folder: Path) -> tuple[Sizing, list]:
    """8:64 when its budget at 125 C leaves 10 mV over, else 16:128."""
    options = [candidate(units, folder) for units in ((8, 64), (16, 128))]
    small = options[0]
    chosen = small if left_over(small) >= LEFT_OVER_V else options[1]
    return chosen, options


# Output

def design_dict(sizing: Sizing) -> dict:
    n1, n2 = sizing.units
    switched, kept, bottom = sizing.tap_segments
    devices = {}
    for key, (kind, width, length, fingers, units) in DEVICES.items():
        devices[key] = {"type": kind, "w_um": width, "l_um": length, "ng": fingers, "units": units}
    return {
        "generator": f"{GENERATOR} from the device tables in build/tables (make size); do not edit",
        "monitor": {
            "q1_units": n1,
            "q2_units": n2,
            "q3_units": Q3_UNITS,
            "detect_units": n1 // DETECT_SHARE,
            "mirror_m": MIRROR_M,
            "sink_b": SINK_B,
            "core_current_a": round(sizing.core_current, 12),
            "r_unit_ohm": round(sizing.r_unit, 1),
            "r1_segments": sizing.r1_segments,
            "rs_segments": sizing.rs_segments,
            "tap_unit_ohm": round(sizing.tap_unit, 1),
            "tap_switched_segments": switched,
            "tap_kept_segments": kept,
            "tap_bottom_segments": bottom,
            "beta_segments": 8,
            "beta_unit_ohm": round(BETA_OHM / 8, 1),
            "rppd_width_um": RPPD_WIDTH_UM,
        },
        "devices": devices,
        "capacitors": dict(CAPACITORS),
    }


def design_text(design: dict) -> str:
    """The sizing file, one device a line, so that a patch of one field stays one line."""
    lines = ["{", f'  "generator": {json.dumps(design["generator"])},', '  "monitor": {']
    lines.append(",\n".join(f'    "{key}": {json.dumps(value)}' for key, value in design["monitor"].items()))
    lines.append("  },")
    lines.append('  "devices": {')
    lines.append(",\n".join(f'    "{key}": {json.dumps(value)}' for key, value in design["devices"].items()))
    lines.append("  },")
    lines.append('  "capacitors": ' + json.dumps(design["capacitors"]))
    lines.append("}")
    return "\n".join(lines) + "\n"


def report(chosen: Sizing, options: list) -> list[str]:
    lines = []
    for option in options:
        n1, n2 = option.units
        lines.append(f"size: {n1}:{n2} units, HBT array {hbt_area(option.units):.0f} um2, "
                     f"mismatch sigma at 125 C {1e3 * root_sum(option.budget):.1f} mV, "
                     f"left over {1e3 * left_over(option):.1f} mV")
    # Ratio from the mirror, for comparison
    thermal = thermal_voltage(125)
    mirror_sigma = chosen.gain * thermal * HBT_AREA_SIGMA * math.sqrt(2 / 32) / (chosen.tap_segments[2] / sum(chosen.tap_segments))
    lines.append(f"size: 32:32 units with a mirror ratio of 8 would take {hbt_area((32, 32)):.0f} um2 with an HBT "
                 f"sigma of {1e3 * mirror_sigma:.1f} mV, but leaves no unit ratio for hbt_ratio_one to break and adds "
                 f"the mirror's own offset; not used")
    n1, n2 = chosen.units
    switched, kept, bottom = chosen.tap_segments
    lines.append(f"size: chose {n1}:{n2}, Q3 of {Q3_UNITS} units, PTAT gain {chosen.gain:.3f}")
    lines.append(f"size: R1 {chosen.r1_segments} and Rs {chosen.rs_segments} segments of {chosen.r_unit / 1e3:.2f} kohm; "
                 f"tap {switched} + {kept} + {bottom} segments of {chosen.tap_unit / 1e3:.2f} kohm")

    # Corner column
    lines.append("size: trips from the tables (MOS corners do not enter this model)")
    lines.append("size:   HBT  res  temp   sum V  rising V  falling V")
    for trip in chosen.trips:
        lines.append(f"size:   {trip.hbt_corner:4} {trip.res_corner:4} {trip.temp:4.0f}  {trip.sum_v:.4f}  "
                     f"{trip.rising_v:.4f}    {trip.falling_v:.4f}")
    high = worst(chosen.trips, "rising_v", True)
    low = worst(chosen.trips, "falling_v", False)
    rise_margin, fall_margin = margins(high.rising_v, low.falling_v)
    lines.append(f"size: highest rising trip {high.rising_v:.4f} V ({high.hbt_corner}, {high.res_corner}, "
                 f"{high.temp:g} C), margin {1e3 * rise_margin:.1f} mV")
    lines.append(f"size: lowest falling trip {low.falling_v:.4f} V ({low.hbt_corner}, {low.res_corner}, "
                 f"{low.temp:g} C), margin {1e3 * fall_margin:.1f} mV")

    # Mismatch column
    lines.append("size: mismatch column at 125 C, one sigma on the supply")
    for name, value in chosen.budget.items():
        lines.append(f"size:   {name:34} {1e3 * value:5.2f} mV")
    sigma = root_sum(chosen.budget)
    lines.append(f"size:   {'root sum':34} {1e3 * sigma:5.2f} mV, three sigma {3e3 * sigma:.1f} mV")
    lines.append(f"size: margins after three sigma: rising {1e3 * (rise_margin - 3 * sigma):.1f} mV, "
                 f"falling {1e3 * (fall_margin - 3 * sigma):.1f} mV (goal {1e3 * MARGIN_GOAL_V:.0f} mV)")
    return lines


def q3_collector_base(folder: Path, design: dict, trips: list) -> str:
    """Q3's collector-base voltage at the highest rising trip, from the MOS tables."""
    high = worst(trips, "rising_v", True)
    hot = round(high.temp)
    line = []
    core = core_current_of(design, hot, folder)
    level = design["devices"]["level"]
    preamp = design["devices"]["preamp"]
    for corner in ("ss", "tt", "ff"):
        drop = (table_point("pmos", level["w_um"], level["l_um"], level["units"], corner, hot, folder, 0.5,
                            current=core / LEVEL_SHARE).vgs
                - table_point("pmos", preamp["w_um"], preamp["l_um"], preamp["units"], corner, hot, folder, 0.3,
                              current=SINK_B * core).vgs)
        switched, kept, bottom = (design["monitor"][key] for key in
                                  ("tap_switched_segments", "tap_kept_segments", "tap_bottom_segments"))
        tap = high.rising_v * bottom / (switched + kept + bottom)
        line.append(f"{corner} {high.rising_v - drop - tap:+.3f} V")
    return (f"size: Q3 collector-base voltage at the highest rising trip ({hot} C), collector held "
            f"below the supply by the level shift: " + ", ".join(line))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m biaswright.sizing.brownout", description="Size the brown-out monitor.")
    parser.add_argument("--tables", default=str(DEFAULT_DIR))
    parser.add_argument("--out", default=str(ROOT / "designs" / "brownout.json"))
    args = parser.parse_args(argv)

    # Read the kit's least sizes, then size from the tables
    try:
        kit.device_limits()
        chosen, options = choose(Path(args.tables))
        design = design_dict(chosen)
        lines = report(chosen, options)
        lines.append(q3_collector_base(Path(args.tables), design, chosen.trips))
    except (kit.KitError, hbt.HbtError, TableError, SizingError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)

    # Load the new design before it replaces the committed one, then write the predictions
    try:
        outputs.write_checked(args.out, design_text(design), load_brownout)
    except DesignError as error:
        print(f"size: the sizing does not load, nothing written: {error}", file=sys.stderr)
        return 1
    predict = ROOT / "build" / "predict" / "brownout.json"
    outputs.write_json(predict, predictions(chosen, design, Path(args.tables)), outputs.record(args.out))
    print(f"size: wrote {args.out} and {predict}")
    return 0


def device_point(design: dict, key: str, folder: Path, vds: float, vgs: float | None = None,
                 current: float | None = None):
    """A design device at tt and 27 C, at a gate voltage or a drain current."""
    device = design["devices"][key]
    return table_point(device["type"], device["w_um"], device["l_um"], device["units"], "tt", 27, folder, vds,
                       vgs=vgs, current=current)


def bias_current(design: dict, temp: int, folder: Path) -> float:
    """Current of the beta multiplier at tt, where MB1's VGS is MB2's VGS plus the drop on RB."""
    monitor = design["monitor"]
    resistance = monitor["beta_segments"] * monitor["beta_unit_ohm"] * resistance_scale("typ", temp, folder)

    def excess(current):
        drops = []
        for key, vsb in (("bias_n", 0.0), ("bias_k", current * resistance)):
            device = design["devices"][key]
            drops.append(table_point(device["type"], device["w_um"], device["l_um"], device["units"], "tt", temp,
                                     folder, 0.3, current=current, vsb=vsb).vgs)
        return drops[0] - drops[1] - current * resistance

    # Bisect on a log scale between the currents that bracket the root
    low, high = 6e-8, 2e-6
    if excess(low) <= 0 or excess(high) >= 0:
        raise SizingError(f"the beta multiplier has no operating point between {low:g} A and {high:g} A at {temp} C")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return math.sqrt(low * high)


def pmos_share(design: dict, key: str) -> float:
    """A PMOS on pg carries this share of the PTAT current, by W/L against the core's."""
    device, core = design["devices"][key], design["devices"]["core_p"]
    return device["w_um"] / device["l_um"] * device["units"] / (core["w_um"] / core["l_um"] * core["units"])


def predictions(sizing: Sizing, design: dict, folder: Path) -> dict:
    """Supply current and the comparator's first stage, as the benches measure them."""
    entries = []
    monitor = design["monitor"]
    tap_ohm = monitor["tap_unit_ohm"] * (monitor["tap_kept_segments"] + monitor["tap_bottom_segments"])
    # Copies of the PTAT current: the core, the comparison, the detector and
    # its mirror, the level shift, and the PMOS loads and flags on pg
    detector = CORE_RATIO * monitor["detect_units"] / monitor["q1_units"]
    copies = (1 + CORE_RATIO + MIRROR_M + SINK_B + 2 * detector + 1 / LEVEL_SHARE
              + sum(pmos_share(design, key) for key in ("decision_load", "decision_sense_load", "bias_p")))
    for temp in TEMPS:
        core = core_current_of(design, temp, folder)
        beta = bias_current(design, temp, folder)
        supply = core * copies + beta * (4 + 0.25) + 1.2 / tap_ohm
        entries.append({"row": "supply_current", "figure": "bor_op.idd_ua", "unit": "uA",
                        "where": f"tt temp={temp} vdd=1.2", "value": 1e6 * supply})

    # First stage: Q3 degenerated by Rs into the common gate, loaded by the
    # clamp MCL where the bench holds y
    rs = monitor["r_unit_ohm"] * monitor["rs_segments"]
    top = monitor["tap_switched_segments"] + monitor["tap_kept_segments"]
    bottom = monitor["tap_bottom_segments"]
    rising_k = bottom / (top + bottom)
    current = sizing.core_current
    clamp = device_point(design, "clamp", folder, CMP_Y_V, vgs=CMP_Y_V)
    sink = device_point(design, "core_n", folder, CMP_Y_V, current=SINK_B * current)
    q3_current = (MIRROR_M - SINK_B) * current - clamp.id
    rise = [trip for trip in sizing.trips if trip.hbt_corner == "typ" and trip.res_corner == "typ" and trip.temp == 27][0]
    preamp = device_point(design, "preamp", folder, rise.rising_v - CMP_SHIFT_V - CMP_Y_V,
                          current=SINK_B * current + clamp.id)
    transconductance = 1 / (rs + thermal_voltage(27) / q3_current)
    # The common gate's own output conductance is degenerated by x
    conductance = clamp.gm + clamp.gds + sink.gds
    gain = transconductance / conductance

    # Load on y: the gates of the clamp and the decision devices and the drains there
    load_f = (clamp.cgg + clamp.cdd + sink.cdd + preamp.cdd
              + sum(device_point(design, key, folder, CMP_Y_V, vgs=CMP_Y_V).cgg for key in ("decision", "decision_sense")))
    pole = conductance / (2 * math.pi * load_f)
    ugf = transconductance / (2 * math.pi * load_f)

    # Noise currents at y: MPA, the core's reference MP2 (copied into MPA and,
    # through MPN and MNB0, into MNB), MPN, the sink pair, the clamp, and the
    # tap and Rs through Q3. Referred to the supply, they pass the pole of y
    # while the bench's supply reaches y unfiltered, and the bench integrates
    # from 1 Hz to 10 MHz.
    reference = device_point(design, "core_p", folder, 0.5, current=current)
    sources = [
        (device_point(design, "mirror_a", folder, CMP_SHIFT_V, current=MIRROR_M * current), 1),
        (reference, (MIRROR_M - SINK_B) ** 2 + SINK_B ** 2),
        (sink, 2),
        (clamp, 1),
    ]
    boltzmann = 1.380649e-23 * 300.15
    tap_ohm = monitor["tap_unit_ohm"] * top * bottom / (top + bottom)
    frequencies = np.logspace(0, 7, 1401)
    density = sum(weight * (point.noise_white + point.flicker_1hz / frequencies) for point, weight in sources)
    density = density + 4 * boltzmann * (rs + tap_ohm) * transconductance ** 2
    referred = density / (rising_k * transconductance) ** 2 / (1 + (frequencies / pole) ** 2)
    noise = math.sqrt(float(np.trapezoid(referred, frequencies)))
    entries += [
        {"row": "cmp_gain", "figure": "bor_cmp.gain_db", "unit": "dB", "where": "tt", "value": 20 * math.log10(gain)},
        {"row": "cmp_ugf", "figure": "bor_cmp.ugf_hz", "unit": "Hz", "where": "tt", "value": ugf},
        {"row": "cmp_noise", "figure": "bor_cmp.noise_uv", "unit": "uVrms", "where": "tt", "value": 1e6 * noise},
    ]
    entries += [
        {"row": "rising_trip", "figure": "ramp.rise_v", "unit": "V", "where": "tt temp=27 trise=0.002", "value": rise.rising_v},
        {"row": "falling_trip", "figure": "ramp.fall_v", "unit": "V", "where": "tt temp=27 trise=0.002", "value": rise.falling_v},
    ]
    return {"generator": GENERATOR, "block": "brownout", "predictions": entries}


if __name__ == "__main__":
    sys.exit(main())
