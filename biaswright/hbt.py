"""HBT and rppd tables"""

import argparse
import math
import sys
import zipfile
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from biaswright import ROOT, kit, spice

GENERATOR = "biaswright.hbt"

HBT = "npn13G2"
RESISTOR = "rppd"
CORNERS = ("typ", "wcs", "bcs")

# Steps of 5 C keep the linear interpolation of VBE in temperature within
# 5 uV, where steps of 40 C miss by up to 0.35 mV.
TEMPS = tuple(sorted({*range(-20, 126, 5), 27}))

# HBT sweep grid, where a negative VCB forward-biases the collector junction
NX = 1
VCB = (-0.3, 0.0, 0.3)
VBE_SWEEP = (0.2, 1.0, 0.001)

# rppd grid and test current
WIDTHS_UM = (0.5, 1.0, 2.0)
LENGTHS_UM = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0)
TEST_CURRENT = 1e-6

HBT_FIELDS = ("device", "corner", "nx", "temps", "vcb", "vbe", "ic", "ib")
RPPD_FIELDS = ("device", "corner", "current", "temps", "widths_um", "lengths_um", "resistance")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

DEFAULT_DIR = ROOT / "build" / "tables"


class HbtError(ValueError):
    pass


class RppdError(HbtError):
    pass


def thermal_voltage(temp: float) -> float:
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def grid(sweep: tuple) -> np.ndarray:
    start, stop, step = sweep
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def corner_of(corner: str) -> str:
    """The short corner name (wcs for hbt_wcs or res_wcs)."""
    name = str(corner).removeprefix("hbt_").removeprefix("res_")
    if name not in CORNERS:
        raise HbtError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return name


def hbt_path(folder: Path, corner: str) -> Path:
    return Path(folder) / f"{HBT}_{corner_of(corner)}.npz"


def rppd_path(folder: Path, corner: str) -> Path:
    return Path(folder) / f"{RESISTOR}_{corner_of(corner)}.npz"


def jobs() -> list[tuple[str, str]]:
    return [(device, corner) for device in (HBT, RESISTOR) for corner in CORNERS]


# Table files

def write_hbt(path: Path, corner: str, temps, vcb, vbe, ic, ib) -> Path:
    """Write an HBT table with ic and ib indexed [temperature, VCB, VBE]."""
    np.savez_compressed(
        path,
        generator=GENERATOR,
        device=HBT,
        corner=corner_of(corner),
        nx=NX,
        temps=np.asarray(temps, dtype=float),
        vcb=np.asarray(vcb, dtype=float),
        vbe=np.asarray(vbe, dtype=float),
        ic=np.asarray(ic, dtype=float),
        ib=np.asarray(ib, dtype=float),
    )
    return Path(path)


def write_rppd(path: Path, corner: str, current, temps, widths_um, lengths_um, resistance) -> Path:
    """Write an rppd table with the resistance indexed [width, length, temperature]."""
    np.savez_compressed(
        path,
        generator=GENERATOR,
        device=RESISTOR,
        corner=corner_of(corner),
        current=float(current),
        temps=np.asarray(temps, dtype=float),
        widths_um=np.asarray(widths_um, dtype=float),
        lengths_um=np.asarray(lengths_um, dtype=float),
        resistance=np.asarray(resistance, dtype=float),
    )
    return Path(path)


def read_fields(path: Path, names: tuple, error: type) -> dict:
    """Every named field of an .npz table, or error with the file and the fault named."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            fields = {key: data[key] for key in data.files}
    except FileNotFoundError:
        raise error(f"{path}: no such table; run make tables") from None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as fault:
        raise error(f"{path}: not a readable table ({fault})") from None
    for name in names:
        if name not in fields:
            raise error(f"{path}: {name} is missing")
    return fields


def check_name(path: Path, fields: dict, device: str, error: type) -> None:
    """Refuse a table whose recorded device or corner is not the one its file name gives."""
    path = Path(path)
    corner = path.stem.removeprefix(f"{device}_")
    if corner == path.stem or corner not in CORNERS:
        raise error(f"{path}: the file name must read {device}_CORNER.npz, with a corner of {', '.join(CORNERS)}")
    named = {"device": device, "corner": corner}
    recorded = {"device": str(fields["device"]), "corner": str(fields["corner"])}
    differ = [key for key in named if recorded[key] != named[key]]
    if differ:
        listed = {name: " and ".join(f"{key} {values[key]}" for key in differ)
                  for name, values in (("recorded", recorded), ("named", named))}
        raise error(f"{path}: records {listed['recorded']}, but its file name gives {listed['named']}")


def rising_axis(path: Path, fields: dict, name: str, error: type, least: int = 2) -> np.ndarray:
    axis = np.asarray(fields[name], dtype=float)
    if axis.ndim != 1 or len(axis) < least or not np.all(np.diff(axis) > 0):
        raise error(f"{path}: axis {name} must rise and hold at least {least} values")
    return axis


def checked(path: Path, fields: dict, name: str, shape: tuple, error: type) -> np.ndarray:
    value = np.asarray(fields[name], dtype=float)
    if value.shape != shape:
        raise error(f"{path}: {name} has shape {value.shape}, not {shape}")
    if not np.all(np.isfinite(value)):
        raise error(f"{path}: {name} holds values that are not finite")
    return value


def weights(path: Path, axis: np.ndarray, value: float, name: str, unit: str, error: type) -> list:
    """Linear interpolation weights on a rising axis, refusing a value outside it."""
    if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
        raise error(f"{path}: {name} = {value:.4g} {unit} is outside the table ({axis[0]:g} to {axis[-1]:g} {unit})")
    position = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    fraction = min(max((value - axis[position]) / (axis[position + 1] - axis[position]), 0.0), 1.0)
    return [(index, weight) for index, weight in ((position, 1 - fraction), (position + 1, fraction)) if weight > 0]


# Sweeps

def hbt_deck(corner: str) -> str:
    template = spice.environment().get_template("benches/tables/hbt_sweep.spice.j2")
    return template.render(generator=GENERATOR, device=HBT, corner=corner, nx=NX,
                           temps=TEMPS, vcbs=VCB, vbe=VBE_SWEEP)


def rppd_deck(corner: str) -> str:
    template = spice.environment().get_template("benches/tables/rppd_sweep.spice.j2")
    return template.render(generator=GENERATOR, corner=corner, temps=TEMPS,
                           widths=WIDTHS_UM, lengths=LENGTHS_UM, current=TEST_CURRENT)


def traces(path: Path) -> dict:
    """Every vector of a raw file by its name, without ngspice's i() or v()."""
    try:
        raw = spice.read_raw(path)
        return {name.lower()[2:-1] if name[:2].lower() in ("i(", "v(") else name.lower():
                np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in raw.get_trace_names()}
    except spice.SpiceError:
        raise
    # spicelib raises many kinds of error on a damaged file
    except Exception as fault:
        raise spice.SpiceError(f"{path}: unreadable raw file ({type(fault).__name__}: {fault})") from None


def trace(vectors: dict, name: str, size: int, path: Path) -> np.ndarray:
    if name not in vectors:
        raise spice.SpiceError(f"{path}: {name} is missing from the raw file")
    wave = vectors[name]
    if wave.size != size:
        raise spice.SpiceError(f"{path}: {name} has {wave.size} points, not {size}")
    return wave


def sweep_hbt(corner: str, out_dir: Path) -> Path:
    folder = Path(out_dir) / "runs" / f"{HBT}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.spice"
    deck.write_text(hbt_deck(corner))
    spice.run(deck)

    # Collect both currents at every temperature and VCB
    vbe = grid(VBE_SWEEP)
    shape = (len(TEMPS), len(VCB), len(vbe))
    ic, ib = np.empty(shape), np.empty(shape)
    for place, temp in enumerate(TEMPS):
        raw = folder / f"hbt_{temp}C.raw"
        vectors = traces(raw)
        for index in range(len(VCB)):
            # Both sources carry the current out of the device, so the signs turn
            ic[place, index] = -trace(vectors, f"vc{index}", len(vbe), raw)
            ib[place, index] = trace(vectors, f"vb{index}", len(vbe), raw)
    if not np.all(np.isfinite(ic)) or not np.all(np.isfinite(ib)):
        raise spice.SpiceError(f"{folder}: the sweep holds currents that are not finite")

    return write_hbt(hbt_path(out_dir, corner), corner, TEMPS, VCB, vbe, ic, ib)


def sweep_rppd(corner: str, out_dir: Path) -> Path:
    folder = Path(out_dir) / "runs" / f"{RESISTOR}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sweep.spice"
    deck.write_text(rppd_deck(corner))
    spice.run(deck)

    # Divide each node voltage by the test current
    resistance = np.empty((len(WIDTHS_UM), len(LENGTHS_UM), len(TEMPS)))
    for place, temp in enumerate(TEMPS):
        raw = folder / f"rppd_{temp}C.raw"
        vectors = traces(raw)
        for width in range(len(WIDTHS_UM)):
            for length in range(len(LENGTHS_UM)):
                voltage = trace(vectors, f"a{width}_{length}", 1, raw)[0]
                resistance[width, length, place] = voltage / TEST_CURRENT
    if not np.all(resistance > 0):
        raise spice.SpiceError(f"{folder}: a resistance is not positive")

    return write_rppd(rppd_path(out_dir, corner), corner, TEST_CURRENT, TEMPS, WIDTHS_UM, LENGTHS_UM, resistance)


class _sweep_into:
    """Picklable sweep into a given folder."""

    def __init__(self, out_dir: Path):
        self.out_dir = out_dir

    def __call__(self, job):
        device, corner = job
        if device == HBT:
            return sweep_hbt(corner, self.out_dir)
        return sweep_rppd(corner, self.out_dir)


def build(out_dir: Path = DEFAULT_DIR, workers: int | None = None) -> list[Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    work = jobs()
    print(f"hbt: {len(work)} sweeps, {len(TEMPS)} temperatures from {TEMPS[0]} C to {TEMPS[-1]} C; "
          f"{HBT} over {len(grid(VBE_SWEEP))} VBE points at VCB of {', '.join(f'{v:g}' for v in VCB)} V; "
          f"{RESISTOR} at {len(WIDTHS_UM)} widths and {len(LENGTHS_UM)} lengths", flush=True)
    with spice.executor(workers) as pool:
        return spice.run_all(_sweep_into(out_dir), work, pool, label="hbt")


# HBT lookup

class HbtTable:
    """Collector and base current of one npn13G2 unit at one HBT corner."""

    def __init__(self, path):
        self.path = Path(path)
        fields = read_fields(self.path, HBT_FIELDS, HbtError)
        check_name(self.path, fields, HBT, HbtError)
        self.device = str(fields["device"])
        self.corner = str(fields["corner"])
        self.nx = int(fields["nx"])
        self.temps = rising_axis(self.path, fields, "temps", HbtError)
        self.vcbs = rising_axis(self.path, fields, "vcb", HbtError)
        self.vbes = rising_axis(self.path, fields, "vbe", HbtError)
        shape = (len(self.temps), len(self.vcbs), len(self.vbes))
        self.collector = checked(self.path, fields, "ic", shape, HbtError)
        self.base = checked(self.path, fields, "ib", shape, HbtError)

        # Keep the tail of each curve where both currents are positive and IC rises
        self.curves = {}
        for place in range(len(self.temps)):
            for index in range(len(self.vcbs)):
                ic, ib = self.collector[place, index], self.base[place, index]
                bad = np.flatnonzero((ic <= 0) | (ib <= 0) | np.r_[False, np.diff(ic) <= 0])
                start = int(bad[-1]) + 1 if bad.size else 0
                if len(ic) - start < 2:
                    raise HbtError(f"{self.path}: no rising collector current at {self.temps[place]:g} C "
                                   f"and VCB = {self.vcbs[index]:g} V")
                self.curves[place, index] = (self.vbes[start:], np.log(ic[start:]), np.log(ib[start:]))

    def __repr__(self):
        return f"HbtTable({self.path})"

    def _points(self, temp: float, vcb: float) -> list:
        """Stored curves around a temperature and VCB, with their weights."""
        around = weights(self.path, self.temps, temp, "temperature", "C", HbtError)
        sides = weights(self.path, self.vcbs, vcb, "VCB", "V", HbtError)
        return [((place, index), first * second) for place, first in around for index, second in sides]

    def _range(self, key: tuple) -> tuple[float, float]:
        log_ic = self.curves[key][1]
        return math.exp(log_ic[0]), math.exp(log_ic[-1])

    def _vbe_on(self, key: tuple, ic: float) -> float:
        vbe, log_ic, _ = self.curves[key]
        low, high = self._range(key)
        if not (low * (1 - 1e-9) <= ic <= high * (1 + 1e-9)):
            place, index = key
            raise HbtError(f"{self.path}: IC = {ic:.4g} A at {self.temps[place]:g} C and VCB = {self.vcbs[index]:g} V "
                           f"is outside the table ({low:.3g} to {high:.3g} A)")
        return float(np.interp(math.log(ic), log_ic, vbe))

    def vbe(self, ic: float, temp: float, vcb: float = 0.0) -> float:
        """VBE in V that gives collector current ic in A, interpolated in log(ic) and temperature."""
        if not ic > 0:
            raise HbtError(f"{self.path}: IC = {ic:.4g} A must be positive")
        return sum(weight * self._vbe_on(key, ic) for key, weight in self._points(temp, vcb))

    def ic(self, vbe: float, temp: float, vcb: float = 0.0) -> float:
        """Collector current in A at this VBE, the inverse of vbe()."""
        points = self._points(temp, vcb)

        # Search only where every stored curve around the point is defined
        low = max(self._range(key)[0] for key, _ in points)
        high = min(self._range(key)[1] for key, _ in points)
        bottom, top = self.vbe(low, temp, vcb), self.vbe(high, temp, vcb)
        if not (bottom - 1e-9 <= vbe <= top + 1e-9):
            raise HbtError(f"{self.path}: VBE = {vbe:.4g} V at {temp:g} C and VCB = {vcb:g} V "
                           f"is outside the table ({bottom:.4f} to {top:.4f} V)")
        if vbe <= bottom:
            return low
        if vbe >= top:
            return high
        log_ic = brentq(lambda value: self.vbe(math.exp(value), temp, vcb) - vbe,
                        math.log(low), math.log(high), xtol=1e-12)
        return math.exp(log_ic)

    def beta(self, ic: float, temp: float, vcb: float = 0.0) -> float:
        """IC/IB at collector current ic in A."""
        if not ic > 0:
            raise HbtError(f"{self.path}: IC = {ic:.4g} A must be positive")
        total = 0.0
        for key, weight in self._points(temp, vcb):
            vbe, _, log_ib = self.curves[key]
            ib = math.exp(float(np.interp(self._vbe_on(key, ic), vbe, log_ib)))
            total += weight * ic / ib
        return total


def load_hbt(folder: Path = DEFAULT_DIR, corner: str = "typ") -> HbtTable:
    table = HbtTable(hbt_path(folder, corner))
    if table.corner != corner_of(corner):
        raise HbtError(f"{table.path}: holds corner {table.corner}, not {corner_of(corner)}")
    return table


@lru_cache(maxsize=16)
def _cached(kind: type, path: str, stamp: int):
    return kind(path)


def cached(kind: type, path: Path):
    """A table read once for each version of its file."""
    try:
        stamp = Path(path).stat().st_mtime_ns
    except OSError:
        return kind(path)
    return _cached(kind, str(path), stamp)


def delta_vbe(ratio: float, ic: float, temp: float, corner: str, vcb: float = 0.0,
              folder: Path = DEFAULT_DIR) -> float:
    """VBE(ic) - VBE(ic/ratio) of one unit, close to VT ln(ratio)."""
    if not ratio > 0:
        raise HbtError(f"ratio = {ratio:g} must be positive")
    table = cached(HbtTable, hbt_path(folder, corner))
    return table.vbe(ic, temp, vcb) - table.vbe(ic / ratio, temp, vcb)


# rppd lookup

class RppdTable:
    """Resistance of straight rppd resistors at one resistor corner."""

    def __init__(self, path):
        self.path = Path(path)
        fields = read_fields(self.path, RPPD_FIELDS, RppdError)
        check_name(self.path, fields, RESISTOR, RppdError)
        self.device = str(fields["device"])
        self.corner = str(fields["corner"])
        self.current = float(fields["current"])
        self.temps = rising_axis(self.path, fields, "temps", RppdError)
        self.widths = rising_axis(self.path, fields, "widths_um", RppdError, least=1)
        self.lengths = rising_axis(self.path, fields, "lengths_um", RppdError)
        shape = (len(self.widths), len(self.lengths), len(self.temps))
        self.resistance = checked(self.path, fields, "resistance", shape, RppdError)
        if not np.all(self.resistance > 0):
            raise RppdError(f"{self.path}: resistance holds values that are not positive")

    def __repr__(self):
        return f"RppdTable({self.path})"

    def _width(self, width_um: float) -> int:
        found = np.flatnonzero(np.isclose(self.widths, width_um, rtol=0, atol=1e-6))
        if not found.size:
            raise RppdError(f"{self.path}: W = {width_um:g} um is not in the table "
                            f"({', '.join(f'{w:g}' for w in self.widths)} um)")
        return int(found[0])

    def curve(self, temp: float, width_um: float = 0.5) -> np.ndarray:
        """Resistance at every stored length, interpolated in temperature."""
        row = self.resistance[self._width(width_um)]
        around = weights(self.path, self.temps, temp, "temperature", "C", RppdError)
        return sum(weight * row[:, place] for place, weight in around)

    def ohm(self, length_um: float, temp: float, width_um: float = 0.5) -> float:
        values = self.curve(temp, width_um)
        weights(self.path, self.lengths, length_um, "L", "um", RppdError)
        return float(np.interp(length_um, self.lengths, values))

    def length(self, resistance: float, temp: float, width_um: float = 0.5) -> float:
        values = self.curve(temp, width_um)
        if not (values[0] * (1 - 1e-9) <= resistance <= values[-1] * (1 + 1e-9)):
            raise RppdError(f"{self.path}: R = {resistance:.4g} ohm at W = {width_um:g} um and {temp:g} C "
                            f"is outside the table ({values[0]:.4g} to {values[-1]:.4g} ohm)")
        return float(np.interp(resistance, values, self.lengths))

    def fit(self, temp: float, width_um: float = 0.5) -> tuple[float, float]:
        """Resistance per um of length and of both ends together, by a straight line over length."""
        slope, ends = np.polyfit(self.lengths, self.curve(temp, width_um), 1)
        return float(slope), float(ends)

    def sheet(self, temp: float) -> tuple[float, float]:
        """Sheet resistance in ohm/sq and the width offset in um, from the slopes at every width."""
        if len(self.widths) < 2:
            raise RppdError(f"{self.path}: the sheet resistance needs two widths or more")
        # The slope is Rsh/(W + dW), so its inverse is a line in W
        inverse = [1 / self.fit(temp, width)[0] for width in self.widths]
        gradient, offset = np.polyfit(self.widths, inverse, 1)
        return float(1 / gradient), float(offset / gradient)


def load_rppd(folder: Path = DEFAULT_DIR, corner: str = "typ") -> RppdTable:
    table = RppdTable(rppd_path(folder, corner))
    if table.corner != corner_of(corner):
        raise RppdError(f"{table.path}: holds corner {table.corner}, not {corner_of(corner)}")
    return table


def rppd_ohm(length_um: float, corner: str, temp: float, width_um: float = 0.5,
             folder: Path = DEFAULT_DIR) -> float:
    """Resistance in ohm of a straight rppd."""
    return cached(RppdTable, rppd_path(folder, corner)).ohm(length_um, temp, width_um)


def rppd_length(resistance: float, corner: str = "typ", temp: float = 27, width_um: float = 0.5,
                folder: Path = DEFAULT_DIR) -> float:
    """Length in um of a straight rppd of this resistance."""
    return cached(RppdTable, rppd_path(folder, corner)).length(resistance, temp, width_um)


def ratio_spread(long_um: float, short_um: float, width_um: float = 0.5,
                 folder: Path = DEFAULT_DIR) -> dict:
    """R(long)/R(short) of two equal-width rppd at every corner and stored temperature."""
    ratios = {}
    for corner in CORNERS:
        table = cached(RppdTable, rppd_path(folder, corner))
        for temp in table.temps:
            ratios[corner, float(temp)] = table.ohm(long_um, temp, width_um) / table.ohm(short_um, temp, width_um)
    return ratios


# Summary

def summary(folder: Path = DEFAULT_DIR) -> list[str]:
    """The figures that the monitor's sizing leans on, one line each."""
    lines = []
    hbts = {corner: load_hbt(folder, corner) for corner in CORNERS}
    rppds = {corner: load_rppd(folder, corner) for corner in CORNERS}

    # Read VBE and beta of one unit at 1 uA
    for temp in (-20, 27, 125):
        values = {corner: hbts[corner].vbe(1e-6, temp) for corner in CORNERS}
        spread = (max(values.values()) - min(values.values())) * 1e3
        text = ", ".join(f"{corner} {value:.4f} V" for corner, value in values.items())
        lines.append(f"VBE at 1 uA, {temp} C: {text}; spread {spread:.1f} mV")
    for temp in (-20, 27, 125):
        text = ", ".join(f"{corner} {hbts[corner].beta(1e-6, temp):.0f}" for corner in CORNERS)
        lines.append(f"beta at 1 uA, {temp} C: {text}")

    # Compare delta VBE of the unit ratio with VT ln 8
    for temp in (27, 125):
        ideal = thermal_voltage(temp) * math.log(8) * 1e3
        text = ", ".join(f"{corner} {delta_vbe(8, 0.5e-6, temp, corner, folder=folder) * 1e3:.3f} mV"
                         for corner in CORNERS)
        lines.append(f"delta VBE of 8 at 0.5 uA, {temp} C: {text}; VT ln 8 = {ideal:.3f} mV")

    # Fit the sheet resistance and its temperature coefficients
    for corner in CORNERS:
        table = rppds[corner]
        sheet, offset = table.sheet(27)
        slope, ends = table.fit(27, 0.5)
        sheets = np.array([table.sheet(temp)[0] for temp in table.temps])
        second, first, _ = np.polyfit(table.temps - 27, sheets / sheet, 2)
        lines.append(f"rppd {corner} at 27 C: {sheet:.1f} ohm/sq with W + {offset * 1e3:.1f} nm, "
                     f"{slope:.1f} ohm/um and ends of {ends:.1f} ohm at W = 0.5 um; "
                     f"TC1 {first * 1e6:.0f} ppm/K, TC2 {second * 1e6:.2f} ppm/K2")

    # Follow the ratio of each length to the longest
    longest = float(rppds["typ"].lengths[-1])
    for short in rppds["typ"].lengths[:-1]:
        ratios = ratio_spread(longest, float(short), 0.5, folder)
        nominal = ratios["typ", 27.0]
        low, high = min(ratios.values()) / nominal - 1, max(ratios.values()) / nominal - 1
        lines.append(f"rppd ratio {longest:g} um / {short:g} um at W = 0.5 um: {nominal:.4f} at typ 27 C, "
                     f"moves {low * 100:+.3f}% to {high * 100:+.3f}% over corner and temperature")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m biaswright.hbt", description="Build the npn13G2 and rppd tables.")
    parser.add_argument("--out", default=str(DEFAULT_DIR))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    # Check the kit before anything is written
    try:
        kit.spiceinit()
        kit.models_dir()
        written = build(Path(args.out), args.workers)
        print(f"hbt: wrote {len(written)} tables to {args.out}", flush=True)
        for line in summary(Path(args.out)):
            print(f"hbt: {line}")
    except (kit.KitError, spice.SpiceError, HbtError) as error:
        print(f"hbt: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
