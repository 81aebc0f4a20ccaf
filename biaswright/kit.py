"""IHP SG13G2 paths, devices and corners."""

import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"

# The README names this folder as the one used when PDK_ROOT is unset
DEFAULT_ROOT = "/opt/pdk"

# The PCells read their least sizes from this file, so the sizing reader
# refuses what they would silently widen or lengthen.
TECH_JSON = ("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")

# kit device: techParams of its least width and least length
LIMIT_KEYS = {
    "sg13_lv_nmos": ("nmos_minW", "nmos_minL"),
    "sg13_lv_pmos": ("pmos_minW", "pmos_minL"),
    "sg13_hv_nmos": ("nmosHV_minW", "nmosHV_minL"),
    "sg13_hv_pmos": ("pmosHV_minW", "pmosHV_minL"),
    "rppd": ("rppd_minW", "rppd_minL"),
    "cap_cmim": ("cmim_minLW", "cmim_minLW"),
}

SCALE_UM = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}
LENGTH = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([mun]?)\s*$")


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    where = f"PDK_ROOT ({root})" if root else f"{DEFAULT_ROOT}, the default when PDK_ROOT is unset"
    path = Path(root or DEFAULT_ROOT) / KIT
    if not path.is_dir():
        raise KitError(f"{KIT} is not installed under {where}; set PDK_ROOT to the folder that holds {KIT}")
    return path


def kit_path(*parts: str, folder: bool = False) -> Path:
    """A file or folder of the kit, refused when the kit lacks it."""
    path = pdk_root().joinpath(*parts)
    if not (path.is_dir() if folder else path.is_file()):
        raise KitError(f"{path}: missing from the kit under PDK_ROOT")
    return path


def spiceinit() -> Path:
    return kit_path("libs.tech", "ngspice", ".spiceinit")


def models_dir() -> Path:
    return kit_path("libs.tech", "ngspice", "models", folder=True)


def klayout_python() -> list[Path]:
    base = kit_path("libs.tech", "klayout", "python", folder=True)
    return [base, base / "pycell4klayout-api" / "source" / "python"]


def ngspice_env() -> dict:
    # Every ngspice run sees this kit, whatever PDK the shell carries.
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(pdk_root().parent)
    return env


def _length_um(path: Path, key: str, value) -> float:
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    match = LENGTH.match(value) if isinstance(value, str) else None
    if not match:
        raise KitError(f"{path}: techParams.{key} = {value!r} is not a length")
    return float(match.group(1)) * SCALE_UM[match.group(2)]


def device_limits() -> dict[str, tuple[float, float]]:
    """Least width and least length in um of each kit device, as the kit's PCells state them."""
    return _read_limits(str(kit_path(*TECH_JSON)))


@lru_cache(maxsize=4)
def _read_limits(name: str) -> dict[str, tuple[float, float]]:
    path = Path(name)
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path}: not a readable tech file ({type(error).__name__}: {error})") from None
    limits = {}
    for device, keys in LIMIT_KEYS.items():
        for key in keys:
            if key not in params:
                raise KitError(f"{path}: techParams.{key} is missing")
        width, length = (_length_um(path, key, params[key]) for key in keys)
        if not (width > 0 and length > 0):
            raise KitError(f"{path}: the least sizes of {device} must be positive")
        limits[device] = (width, length)
    return limits
