"""Device tables"""

import argparse
import math
import re
import sys
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from biaswright import ROOT, cells, hbt, kit, spice

GENERATOR = "biaswright.tables"

# The devices that the tables cover, with the kit model of each
DEVICES = {kind: cells.MODELS[kind] for kind in ("nmos", "pmos", "nmos_hv")}
CORNERS = ("tt", "ss", "ff")
TEMPS = (-20, 27, 125)

# Sweep grid; every voltage is a magnitude, so PMOS tables read like NMOS ones
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0, 10.0)
# The thick-oxide NMOS starts at its least length of 0.45 um
HV_LENGTHS_UM = (0.45, 0.5, 1.0, 2.0, 4.0, 8.0, 10.0)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
VGS_SWEEP = (0.0, 1.3, 0.01)
VDS_SWEEP = (0.05, 1.3, 0.05)
WIDTH_UM = 10.0
NOISE_HZ = (1e3, 2e4, 1e6)

# PSP operating-point outputs saved from each device
OUTPUTS = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cdd", "cjd", "vdss", "sid", "sfl")

# Stored quantities, per reference device
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cdd", "vdsat", "noise_white", "noise_flicker")

DEFAULT_DIR = ROOT / "build" / "tables"

TRACE = re.compile(r"^[iv]\((@.*)\)$")
FILE_NAME = re.compile(r"^(?P<kind>[a-z_]+)_(?P<corner>[a-z]+)_(?P<temp>-?\d+)C$")


class TableError(ValueError):
    pass


def grid(sweep: tuple) -> np.ndarray:
    start, stop, step = sweep
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def name_of(kind: str, corner: str, temp: int) -> str:
    return f"{kind}_{corner}_{temp}C"


def lengths_of(kind: str) -> tuple:
    return HV_LENGTHS_UM if kind.endswith("_hv") else LENGTHS_UM


def jobs() -> list[tuple[str, str, int]]:
    return [(kind, corner, temp) for kind in DEVICES for corner in CORNERS for temp in TEMPS]


# Sweeps

def deck(kind: str, corner: str, temp: int) -> str:
    template = spice.environment().get_template("benches/tables/sweep.spice.j2")
    return template.render(
        generator=GENERATOR,
        kind=kind,
        device=DEVICES[kind],
        corner=corner,
        temp=temp,
        width=WIDTH_UM,
        lengths=lengths_of(kind),
        polarity="p" if kind.startswith("pmos") else "n",
        models="cornerMOShv.lib" if kind.endswith("_hv") else "cornerMOSlv.lib",
        vsbs=VSB,
        vgs=VGS_SWEEP,
        vds=VDS_SWEEP,
        outputs=OUTPUTS,
    )


def sweep(job: tuple[str, str, int], out_dir: Path = DEFAULT_DIR) -> Path:
    """Run one corner and temperature of one device and write its table."""
    kind, corner, temp = job
    name = name_of(kind, corner, temp)
    folder = Path(out_dir) / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sweep.spice"
    path.write_text(deck(kind, corner, temp))
    spice.run(path)
    raw = spice.read_raw(folder / "table.raw")

    # Read every vector into the grid
    vgs, vds = grid(VGS_SWEEP), grid(VDS_SWEEP)
    lengths = lengths_of(kind)
    shape = (len(lengths), len(VSB), len(vds), len(vgs))
    values = {output: np.empty(shape) for output in OUTPUTS}
    # ngspice wraps some names in i() or v() by their unit
    traces = {TRACE.sub(r"\1", name): name for name in raw.get_trace_names()}
    for bulk in range(len(VSB)):
        for index in range(len(lengths)):
            for output in OUTPUTS:
                trace = f"@n.xm{bulk}_{index}.n{DEVICES[kind]}[{output}]"
                if trace not in traces:
                    raise spice.SpiceError(f"{folder}: {trace} is missing from the raw file")
                wave = np.abs(np.asarray(raw.get_trace(traces[trace]).get_wave(), dtype=float))
                # ngspice writes zeros for an output that the model does not have
                if not np.any(wave):
                    raise spice.SpiceError(f"{folder}: {trace} is zero at every point")
                if wave.size != len(vds) * len(vgs):
                    raise spice.SpiceError(f"{folder}: {trace} has {wave.size} points, not {len(vds) * len(vgs)}")
                # ngspice steps the first source of the sweep fastest
                values[output][index, bulk] = wave.reshape(len(vds), len(vgs))

    # Combine the model outputs into the stored quantities
    table = {
        "id": values["ids"],
        "gm": values["gm"],
        "gds": values["gds"],
        "gmb": values["gmb"],
        "cgg": values["cgg"] + values["cgsol"] + values["cgdol"],
        "cdd": values["cdd"] + values["cgdol"] + values["cjd"],
        "vdsat": values["vdss"],
        "noise_white": values["sid"],
        "noise_flicker": np.stack([values["sfl"] / frequency for frequency in NOISE_HZ]),
    }
    target = Path(out_dir) / f"{name}.npz"
    np.savez_compressed(
        target,
        generator=GENERATOR,
        device=DEVICES[kind],
        kind=kind,
        corner=corner,
        temp=temp,
        width_um=WIDTH_UM,
        lengths_um=np.array(lengths),
        vsb=np.array(VSB),
        vds=vds,
        vgs=vgs,
        noise_hz=np.array(NOISE_HZ),
        **table,
    )
    return target


def build(out_dir: Path = DEFAULT_DIR, workers: int | None = None) -> list[Path]:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    work = jobs()
    print(f"tables: {len(work)} sweeps of up to {len(LENGTHS_UM)} lengths, {len(VSB)} VSB, "
          f"{len(grid(VDS_SWEEP))} VDS and {len(grid(VGS_SWEEP))} VGS points", flush=True)
    with spice.executor(workers) as pool:
        return spice.run_all(_sweep_into(out_dir), work, pool, label="tables")


class _sweep_into:
    """Picklable sweep into a given folder."""

    def __init__(self, out_dir: Path):
        self.out_dir = out_dir

    def __call__(self, job):
        return sweep(job, self.out_dir)


# Lookup

@dataclass
class OperatingPoint:
    """Small-signal values of one device at its bias, scaled to its width."""

    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cdd: float
    vdsat: float
    noise_white: float
    flicker_1hz: float

    def noise(self, frequency: float) -> float:
        """Drain noise current density in A2/Hz, flicker included."""
        return self.noise_white + self.flicker_1hz / frequency

    def flicker_corner(self) -> float:
        return self.flicker_1hz / self.noise_white

    @property
    def gm_id(self) -> float:
        return self.gm / self.id

    @property
    def intrinsic_gain(self) -> float:
        return self.gm / self.gds

    @property
    def ft(self) -> float:
        return self.gm / (2 * math.pi * self.cgg)


def check_name(path: Path, fields: dict) -> None:
    """Refuse a table whose recorded device, corner or temperature is not the one its file name gives."""
    match = FILE_NAME.match(path.stem)
    if not match or match["kind"] not in DEVICES or match["corner"] not in CORNERS:
        raise TableError(f"{path}: the file name must read KIND_CORNER_TEMPC.npz, with a kind of "
                         f"{' or '.join(DEVICES)} and a corner of {', '.join(CORNERS)}")
    named = {"device": DEVICES[match["kind"]], "corner": match["corner"], "temperature": float(match["temp"])}
    try:
        recorded = {"device": str(fields["device"]), "corner": str(fields["corner"]),
                    "temperature": float(fields["temp"])}
    except (TypeError, ValueError):
        raise TableError(f"{path}: the recorded device, corner or temperature cannot be read") from None
    differ = [key for key in named if recorded[key] != named[key]]
    if differ:
        raise TableError(f"{path}: records {_listed(recorded, differ)}, but its file name gives {_listed(named, differ)}")


def _listed(values: dict, keys: list) -> str:
    return " and ".join(f"{key} {values[key]:g} C" if key == "temperature" else f"{key} {values[key]}" for key in keys)


class Table:
    def __init__(self, path):
        self.path = Path(path)
        try:
            data = np.load(self.path, allow_pickle=False)
            fields = {key: data[key] for key in data.files}
        except FileNotFoundError:
            raise TableError(f"{self.path}: no such table; run make tables") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{self.path}: not a readable table ({error})") from None

        # Check the recorded device, corner and temperature, then the axes and every quantity
        for key in ("device", "corner", "temp", "width_um", "lengths_um", "vsb", "vds", "vgs", "noise_hz", *QUANTITIES):
            if key not in fields:
                raise TableError(f"{self.path}: {key} is missing")
        check_name(self.path, fields)
        self.device = str(fields["device"])
        self.corner = str(fields["corner"])
        self.temp = float(fields["temp"])
        self.width = float(fields["width_um"])
        self.axes = [np.log(fields["lengths_um"]), fields["vsb"], fields["vds"], fields["vgs"]]
        self.lengths = fields["lengths_um"]
        shape = tuple(len(axis) for axis in self.axes)
        for axis, name in zip(self.axes, ("lengths_um", "vsb", "vds", "vgs")):
            if len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise TableError(f"{self.path}: axis {name} must rise in at least two steps")
        self.noise_hz = fields["noise_hz"]
        self.data = {}
        for key in QUANTITIES:
            value = np.asarray(fields[key], dtype=float)
            expected = (len(self.noise_hz), *shape) if key == "noise_flicker" else shape
            if value.shape != expected:
                raise TableError(f"{self.path}: {key} has shape {value.shape}, not {expected}")
            if not np.all(np.isfinite(value)):
                raise TableError(f"{self.path}: {key} holds values that are not finite")
            self.data[key] = value
        # flicker at 1 Hz from the lowest stored frequency
        self.data["flicker_1hz"] = self.data["noise_flicker"][0] * self.noise_hz[0]

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.temp:g} C)"

    def _weights(self, index: int, value: float, name: str, unit: str):
        axis = self.axes[index]
        shown = math.exp(value) if index == 0 else value
        low = math.exp(axis[0]) if index == 0 else axis[0]
        high = math.exp(axis[-1]) if index == 0 else axis[-1]
        if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise TableError(f"{self!r}: {name} = {shown:.4g} {unit} is outside the table ({low:g} to {high:g} {unit})")
        position = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
        fraction = (value - axis[position]) / (axis[position + 1] - axis[position])
        return position, min(max(fraction, 0.0), 1.0)

    def curve(self, key: str, length: float, vds: float, vsb: float) -> np.ndarray:
        """A quantity of the reference device against VGS, interpolated in L, VSB and VDS."""
        if length <= 0:
            raise TableError(f"{self!r}: L = {length} um must be positive")
        corners = [
            self._weights(0, math.log(length), "L", "um"),
            self._weights(1, vsb, "VSB", "V"),
            self._weights(2, vds, "VDS", "V"),
        ]
        values = self.data[key]
        result = 0.0
        for bits in range(8):
            weight = 1.0
            index = []
            for axis, (position, fraction) in enumerate(corners):
                upper = (bits >> axis) & 1
                weight *= fraction if upper else 1 - fraction
                index.append(position + upper)
            if weight:
                result = result + weight * values[tuple(index)]
        return np.asarray(result)

    def at(self, length: float, vgs: float, vds: float, vsb: float = 0.0, width: float | None = None) -> OperatingPoint:
        """The operating point at a gate voltage, scaled to width (the reference width if None)."""
        vgs_axis = self.axes[3]
        if not (vgs_axis[0] - 1e-9 <= vgs <= vgs_axis[-1] + 1e-9):
            raise TableError(f"{self!r}: VGS = {vgs:.4g} V is outside the table ({vgs_axis[0]:g} to {vgs_axis[-1]:g} V)")
        scale = (width if width is not None else self.width) / self.width
        if scale <= 0:
            raise TableError(f"{self!r}: W = {width} um must be positive")
        values = {key: float(np.interp(vgs, vgs_axis, self.curve(key, length, vds, vsb))) for key in
                  ("gm", "gds", "gmb", "cgg", "cdd", "vdsat", "noise_white", "flicker_1hz")}
        # interpolate the current as vgs_for does, in its logarithm
        ids = np.maximum(self.curve("id", length, vds, vsb), 1e-30)
        values["id"] = float(np.exp(np.interp(vgs, vgs_axis, np.log(ids))))
        return OperatingPoint(
            vgs=vgs, vds=vds, vsb=vsb,
            id=values["id"] * scale,
            gm=values["gm"] * scale,
            gds=values["gds"] * scale,
            gmb=values["gmb"] * scale,
            cgg=values["cgg"] * scale,
            cdd=values["cdd"] * scale,
            vdsat=values["vdsat"],
            noise_white=values["noise_white"] * scale,
            flicker_1hz=values["flicker_1hz"] * scale,
        )

    def vgs_for(self, length: float, width: float, current: float, vds: float, vsb: float = 0.0) -> float:
        """The gate voltage that gives this drain current."""
        density = current * self.width / width
        ids = self.curve("id", length, vds, vsb)
        rising = np.maximum.accumulate(ids)
        if not (rising[0] < density <= rising[-1]):
            raise TableError(f"{self!r}: {current:.4g} A in W/L = {width:g}/{length:g} um at VDS = {vds:.3g} V "
                             f"is outside the table's current range")
        start = int(np.searchsorted(rising, density)) - 1
        low, high = ids[start], ids[start + 1]
        vgs = self.axes[3]
        # interpolate the logarithm, which is close to linear in weak inversion
        fraction = (math.log(density) - math.log(max(low, 1e-30))) / (math.log(high) - math.log(max(low, 1e-30)))
        return float(vgs[start] + fraction * (vgs[start + 1] - vgs[start]))

    def bias(self, length: float, width: float, current: float, vds: float, vsb: float = 0.0) -> OperatingPoint:
        """The operating point of a device of this size carrying this current."""
        return self.at(length, self.vgs_for(length, width, current, vds, vsb), vds, vsb, width)

    def density_for(self, length: float, gm_id: float, vds: float, vsb: float = 0.0) -> float:
        """Drain current per um of width at this gm/ID, on the falling side of the gm/ID curve."""
        ids = self.curve("id", length, vds, vsb)
        gms = self.curve("gm", length, vds, vsb)
        ratio = gms / np.maximum(ids, 1e-30)
        # from the peak of gm/ID up, the ratio falls with VGS
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not (falling[-1] <= gm_id <= falling[0]):
            raise TableError(f"{self!r}: gm/ID = {gm_id:g} /V at L = {length:g} um is outside the table "
                             f"({falling[-1]:.3g} to {falling[0]:.3g} /V)")
        vgs = np.interp(-gm_id, -falling, self.axes[3][peak:])
        return float(np.interp(vgs, self.axes[3], ids)) / self.width


def load_all(folder: Path = DEFAULT_DIR) -> dict:
    """Every table, keyed by (kind, corner, temp)."""
    return {(kind, corner, temp): Table(Path(folder) / f"{name_of(kind, corner, temp)}.npz")
            for kind, corner, temp in jobs()}


def faults(folder: Path = DEFAULT_DIR) -> list[str]:
    """One line for each MOS, HBT or rppd table of the folder that is missing or cannot be used."""
    found = []
    readers = [(Table, Path(folder) / f"{name_of(*job)}.npz", TableError) for job in jobs()]
    for corner in hbt.CORNERS:
        readers.append((hbt.HbtTable, hbt.hbt_path(folder, corner), hbt.HbtError))
        readers.append((hbt.RppdTable, hbt.rppd_path(folder, corner), hbt.HbtError))
    for reader, path, error in readers:
        try:
            reader(path)
        except error as fault:
            found.append(str(fault))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m biaswright.tables", description="Build the device tables.")
    parser.add_argument("--out", default=str(DEFAULT_DIR))
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--check", action="store_true", help="build nothing; exit 1 if a table is missing or unusable")
    args = parser.parse_args(argv)

    # Check the tables that are there
    if args.check:
        found = faults(Path(args.out))
        for line in found:
            print(f"tables: {line}", file=sys.stderr)
        return 1 if found else 0

    # Check the kit before anything is written, then sweep
    try:
        kit.spiceinit()
        kit.models_dir()
        written = build(Path(args.out), args.workers)
    except (kit.KitError, spice.SpiceError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: wrote {len(written)} tables to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
