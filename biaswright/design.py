"""Sizing file reader"""

import math
from pathlib import Path

from biaswright import cells, kit, read_json

# sizing key: device type, for each cell
DEVICES = {
    "bias_diode": "pmos",
    "bias_n": "pmos",
    "bias_nc": "pmos",
    "tail_i": "pmos",
    "tail_f": "pmos",
    "pair_i": "pmos",
    "pair_f": "pmos",
    "top": "pmos",
    "casc_p": "pmos",
    "bias_pc": "pmos",
    "bias_vbn": "nmos",
    "bias_vbnc": "nmos",
    "bias_mpc": "nmos",
    "sink": "nmos",
    "casc_n": "nmos",
    "replica": "pmos",
    "bias_rep": "nmos",
    "switch_n": "nmos",
    "switch_p": "pmos",
}

CHOPPER_DEVICES = {"switch_n": "nmos", "switch_p": "pmos"}

CMFB_DEVICES = {"switch_n": "nmos", "switch_p": "pmos", "inverter_n": "nmos", "inverter_p": "pmos"}

CELL_DEVICES = {"dda": DEVICES, "chopper": CHOPPER_DEVICES, "cmfb": CMFB_DEVICES}

# Mirrors draw the unit of the device that sets their gate.
SHARED_UNITS = {
    "bias_n": "bias_diode",
    "bias_nc": "bias_diode",
    "tail_i": "bias_diode",
    "tail_f": "bias_diode",
    "bias_mpc": "bias_vbn",
    "sink": "bias_vbn",
    "bias_rep": "bias_vbn",
    "replica": "top",
}

EVEN_UNITS = ("pair_i", "pair_f")

INTEGRATOR_KEYS = ("fs_hz", "r_ohm", "c_f", "cc_f", "cs_f", "cmfb_clock_hz", "cggf_f", "cload_f")
INTEGRATOR_COUNTS = ("r_segments", "c_units")

MIN_FINGER_UM = 1.0
GRID_UM = 0.01


class DesignError(ValueError):
    pass


def _on_grid(value: float) -> bool:
    steps = value / GRID_UM
    return math.isclose(steps, round(steps), abs_tol=1e-6)


class _Checker:
    def __init__(self, path: Path):
        self.path = path
        self._limits = None

    def limits(self) -> dict:
        """The kit's least sizes, read once; a kit that cannot be read fails the design."""
        if self._limits is None:
            try:
                self._limits = kit.device_limits()
            except kit.KitError as error:
                self.fail("kit", str(error))
        return self._limits

    def least(self, name: str, value: float, device: str, rule: str, what: str = ""):
        """Refuse a size below the kit's least width or length of a device."""
        bound = self.limits()[device][("width", "length").index(rule)]
        if value < bound - 1e-9:
            self.fail(name, f"{what}{value:g} um is below the kit's least {rule} of {device}, {bound:g} um")

    def mos(self, prefix: str, kind: str, width: float, length: float, fingers: int):
        """Refuse a finger or a gate below the kit's least sizes of this transistor."""
        device = cells.MODELS[kind]
        self.least(f"{prefix}.w_um", width / fingers, device, "width", "finger width ")
        self.least(f"{prefix}.l_um", length, device, "length")

    def fail(self, key: str, message: str):
        raise DesignError(f"{self.path}: {key}: {message}")

    def get(self, table: dict, key: str, prefix: str):
        name = f"{prefix}.{key}" if prefix else key
        if not isinstance(table, dict):
            self.fail(prefix, "must be an object")
        if key not in table:
            self.fail(name, "missing")
        return table[key], name

    def number(self, table: dict, key: str, prefix: str, positive: bool = True) -> float:
        value, name = self.get(table, key, prefix)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(name, f"must be a number, not {type(value).__name__}")
        if positive and not value > 0:
            self.fail(name, f"must be positive, not {value}")
        return float(value)

    def integer(self, table: dict, key: str, prefix: str) -> int:
        value, name = self.get(table, key, prefix)
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(name, f"must be an integer, not {type(value).__name__}")
        if value < 1:
            self.fail(name, f"must be at least 1, not {value}")
        return value

    def string(self, table: dict, key: str, prefix: str) -> str:
        value, name = self.get(table, key, prefix)
        if not isinstance(value, str) or not value:
            self.fail(name, "must be a non-empty string")
        return value


def _check_integrator(check: _Checker, integrator: dict):
    for key in INTEGRATOR_KEYS:
        check.number(integrator, key, "integrator")
    for key in INTEGRATOR_COUNTS:
        check.integer(integrator, key, "integrator")
    vicm, name = check.get(integrator, "vicm_v", "integrator")
    if not isinstance(vicm, list) or len(vicm) != 2:
        check.fail(name, "must be a list of two voltages")
    for value in vicm:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            check.fail(name, f"must hold numbers, not {type(value).__name__}")


def _check_integrator_passives(check: _Checker, integrator: dict):
    # Check every cap_cmim side and rppd segment against the kit
    for key in ("c_f", "cload_f", "cc_f", "cs_f"):
        check.least(f"integrator.{key}", cells.cmim_side(integrator[key]), "cap_cmim", "width", "side ")
    unit = cells.cmim_side(integrator["c_f"] / integrator["c_units"])
    check.least("integrator.c_units", unit, "cap_cmim", "width", "side of c_f / c_units ")
    check.least("integrator.r_ohm", cells.rppd_length(integrator["r_ohm"]), "rppd", "length", "length ")
    segment = cells.rppd_length(integrator["r_ohm"] / integrator["r_segments"])
    check.least("integrator.r_segments", segment, "rppd", "length", "length of r_ohm / r_segments ")


def _check_device(check: _Checker, devices: dict, cell: str, key: str):
    entry, prefix = check.get(devices, key, f"{cell}.devices")
    kind = check.string(entry, "type", prefix)
    expected = CELL_DEVICES[cell][key]
    if kind != expected:
        check.fail(f"{prefix}.type", f"must be {expected}, not {kind}")
    width = check.number(entry, "w_um", prefix)
    length = check.number(entry, "l_um", prefix)
    fingers = check.integer(entry, "ng", prefix)
    units = check.integer(entry, "units", prefix)

    # Check the kit's least sizes, then the layout grid and the finger width
    check.mos(prefix, kind, width, length, fingers)
    finger = width / fingers
    if finger < MIN_FINGER_UM - 1e-9:
        check.fail(f"{prefix}.w_um", f"finger width {finger:g} um is below {MIN_FINGER_UM} um")
    if not _on_grid(finger):
        check.fail(f"{prefix}.w_um", f"finger width {finger:g} um is not a multiple of {GRID_UM} um")
    if not _on_grid(length):
        check.fail(f"{prefix}.l_um", f"{length:g} um is not a multiple of {GRID_UM} um")
    if cell == "dda" and key in EVEN_UNITS and units % 2:
        check.fail(f"{prefix}.units", f"must be even for the common-centroid pair, not {units}")


def _check_cell(check: _Checker, design: dict, cell: str) -> dict:
    entry, _ = check.get(design, cell, "")
    devices, _ = check.get(entry, "devices", cell)
    if not isinstance(devices, dict):
        check.fail(f"{cell}.devices", "must be an object")
    expected = CELL_DEVICES[cell]
    for key in expected:
        _check_device(check, devices, cell, key)
    unknown = sorted(set(devices) - set(expected))
    if unknown:
        check.fail(f"{cell}.devices", f"unknown sizing keys {', '.join(unknown)}")
    return devices


def cell_devices(design, cell: str) -> dict:
    """One cell's devices from a sizing already in memory, checked as load checks them."""
    return _check_cell(_Checker(Path("sizing")), design, cell)


def load(path) -> dict:
    path = Path(path)
    check = _Checker(path)

    design = read_json(path, DesignError, "sizing")

    # Check the top level and the integrator
    check.string(design, "generator", "")
    integrator, _ = check.get(design, "integrator", "")
    _check_integrator(check, integrator)
    _check_integrator_passives(check, integrator)

    # Check every device of every cell
    for cell in CELL_DEVICES:
        _check_cell(check, design, cell)
    check.number(design["dda"], "ibias_a", "dda")

    # Check the units that mirrors share
    devices = design["dda"]["devices"]
    for key, master in SHARED_UNITS.items():
        for field in ("w_um", "l_um", "ng"):
            if devices[key][field] != devices[master][field]:
                check.fail(f"dda.devices.{key}.{field}", f"must equal {master}'s ({devices[master][field]})")

    return design


BROWNOUT_COUNTS = ("q1_units", "q2_units", "q3_units", "detect_units", "mirror_m", "sink_b", "r1_segments",
                   "rs_segments", "tap_switched_segments", "tap_kept_segments", "tap_bottom_segments",
                   "beta_segments")
BROWNOUT_VALUES = ("core_current_a", "r_unit_ohm", "tap_unit_ohm", "beta_unit_ohm", "rppd_width_um")


def load_brownout(path) -> dict:
    """The monitor's sizing file, checked field by field."""
    path = Path(path)
    check = _Checker(path)
    design = read_json(path, DesignError, "sizing")
    check.string(design, "generator", "")
    monitor, _ = check.get(design, "monitor", "")
    for key in BROWNOUT_COUNTS:
        check.integer(monitor, key, "monitor")
    for key in BROWNOUT_VALUES:
        check.number(monitor, key, "monitor")
    devices, _ = check.get(design, "devices", "")
    if not isinstance(devices, dict) or not devices:
        check.fail("devices", "must be a non-empty object")
    for key, entry in devices.items():
        prefix = f"devices.{key}"
        kind = check.string(entry, "type", prefix)
        if kind not in cells.MODELS:
            check.fail(f"{prefix}.type", f"must be {', '.join(sorted(cells.MODELS))}, not {kind}")
        width = check.number(entry, "w_um", prefix)
        length = check.number(entry, "l_um", prefix)
        fingers = check.integer(entry, "ng", prefix)
        check.integer(entry, "units", prefix)
        check.mos(prefix, kind, width, length, fingers)
        if not _on_grid(width / fingers) or not _on_grid(length):
            check.fail(prefix, f"sizes must be multiples of {GRID_UM} um")

    # Check the capacitors and the rppd segments against the kit
    capacitors, _ = check.get(design, "capacitors", "")
    if not isinstance(capacitors, dict) or not capacitors:
        check.fail("capacitors", "must be a non-empty object")
    for key in capacitors:
        side = check.number(capacitors, key, "capacitors")
        check.least(f"capacitors.{key}", side, "cap_cmim", "width", "side ")
        if not _on_grid(side):
            check.fail(f"capacitors.{key}", f"side must be a multiple of {GRID_UM} um")
    width = monitor["rppd_width_um"]
    check.least("monitor.rppd_width_um", width, "rppd", "width")
    for key in ("r_unit_ohm", "tap_unit_ohm", "beta_unit_ohm"):
        check.least(f"monitor.{key}", cells.rppd_length(monitor[key], width), "rppd", "length", "length ")
    return design
