"""Synthetic HBT and rppd tables for tests/test_hbt.py"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from biaswright import hbt  # noqa: E402

# Ideal unit: VBE at 1 uA falls linearly from VG at 0 K through V0 at 300.15 K
GAP_V = 1.2
VBE_V = 0.665
IC_A = 1e-6
T0_K = 300.15
BETA = 100.0
EARLY_V = 50.0
TEMPS = (-20, 27, 75, 125)

# rppd with its sheet, width offset and ends
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
OFFSET_UM = 0.012
END_OHM_UM = 35.0
TC1, TC2, TC_END = 170e-6, 0.4e-6, -950e-6
WIDTHS_UM = (0.5, 1.0)
LENGTHS_UM = (1.0, 10.0, 100.0)


def ideal_vbe(ic: float, temp: float, vcb: float = 0.0) -> float:
    kelvin = temp + hbt.KELVIN
    return (GAP_V - (GAP_V - VBE_V) * kelvin / T0_K
            + hbt.thermal_voltage(temp) * math.log(ic / (IC_A * (1 + vcb / EARLY_V))))


def ideal_ohm(length_um: float, width_um: float, temp: float, corner: str = "typ") -> float:
    rise = temp - 27
    sheet = SHEET[corner] * (1 + TC1 * rise + TC2 * rise ** 2) * length_um / (width_um + OFFSET_UM)
    return sheet + 2 * END_OHM_UM / width_um * (1 + TC_END * rise)


def hbt_arrays() -> dict:
    vbe = hbt.grid(hbt.VBE_SWEEP)
    ic = np.empty((len(TEMPS), len(hbt.VCB), len(vbe)))
    for place, temp in enumerate(TEMPS):
        kelvin = temp + hbt.KELVIN
        for index, vcb in enumerate(hbt.VCB):
            exponent = (vbe - GAP_V + (GAP_V - VBE_V) * kelvin / T0_K) / hbt.thermal_voltage(temp)
            ic[place, index] = IC_A * (1 + vcb / EARLY_V) * np.exp(exponent)
    return dict(temps=TEMPS, vcb=hbt.VCB, vbe=vbe, ic=ic, ib=ic / BETA)


def rppd_arrays(corner: str) -> dict:
    resistance = np.array([[[ideal_ohm(length, width, temp, corner) for temp in TEMPS]
                            for length in LENGTHS_UM] for width in WIDTHS_UM])
    return dict(current=1e-6, temps=TEMPS, widths_um=WIDTHS_UM, lengths_um=LENGTHS_UM, resistance=resistance)


def main(folder: Path) -> Path:
    good = Path(folder) / "good"
    broken = Path(folder) / "broken"
    good.mkdir(parents=True, exist_ok=True)
    broken.mkdir(parents=True, exist_ok=True)

    # Write one sound table of each kind for every corner
    for corner in hbt.CORNERS:
        hbt.write_hbt(hbt.hbt_path(good, corner), corner, **hbt_arrays())
        hbt.write_rppd(hbt.rppd_path(good, corner), corner, **rppd_arrays(corner))
    print(f"wrote {len(hbt.CORNERS)} HBT and {len(hbt.CORNERS)} rppd tables to {good}")

    # Cut a table in half
    data = hbt.hbt_path(good, "typ").read_bytes()
    hbt.hbt_path(broken, "typ").write_bytes(data[: len(data) // 2])

    # Leave out the base current
    arrays = hbt_arrays()
    np.savez_compressed(hbt.hbt_path(broken, "wcs"), generator=hbt.GENERATOR, device=hbt.HBT, corner="wcs",
                        nx=1, temps=arrays["temps"], vcb=arrays["vcb"], vbe=arrays["vbe"], ic=arrays["ic"])

    # Store the currents of one temperature too few
    arrays = hbt_arrays()
    arrays["ib"] = arrays["ib"][:-1]
    hbt.write_hbt(hbt.hbt_path(broken, "bcs"), "bcs", **arrays)

    # Leave out the resistance
    arrays = rppd_arrays("typ")
    np.savez_compressed(hbt.rppd_path(broken, "typ"), generator=hbt.GENERATOR, device=hbt.RESISTOR, corner="typ",
                        current=1e-6, temps=TEMPS, widths_um=WIDTHS_UM, lengths_um=LENGTHS_UM)
    print(f"wrote truncated, incomplete and misshapen tables to {broken}")
    return Path(folder)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/cases/hbt"))
