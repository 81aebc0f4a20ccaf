"""IHP SG13G2 paths, devices and corners."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / KIT
    if not path.is_dir():
        raise FileNotFoundError(f"{KIT} is not installed under PDK_ROOT ({root})")
    return path


def spiceinit() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"


def models_dir() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def klayout_python() -> list[Path]:
    base = pdk_root() / "libs.tech" / "klayout" / "python"
    return [base, base / "pycell4klayout-api" / "source" / "python"]


def ngspice_env() -> dict:
    # Every ngspice run sees this kit, whatever PDK the shell carries.
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(pdk_root().parent)
    return env
