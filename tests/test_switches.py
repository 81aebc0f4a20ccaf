"""Switch, replica and passive sizing tests"""

import math
from dataclasses import dataclass

import pytest

from biaswright import ROOT
from biaswright.sizing import model, switches

LIMITS = ROOT / "signoff" / "integrator.limits.toml"


@dataclass
class Point:
    id: float


class OhmicTable:
    """A switch that conducts in proportion to its overdrive and width."""

    def __init__(self, threshold: float, beta: float, reach: float = 1.0):
        self.threshold = threshold
        self.beta = beta
        self.reach = reach

    def at(self, length, vgs, vds, vsb, width):
        if vsb > self.reach:
            raise switches.TableError(f"VSB = {vsb} V is outside the table")
        return Point(self.beta * width * max(vgs - self.threshold, 0.0) * vds)


def test_thermal_noise_by_hand():
    # 4 kT R for two 5 kohm switches at 27 C is 12.9 nV/rtHz
    value = switches.noise_nv(5e3, 27.0)
    print(f"two 5 kohm switches at 27 C: {value:.2f} nV/rtHz")
    assert value == pytest.approx(12.87, abs=0.02)


def test_on_resistance_adds_both_devices():
    nmos = OhmicTable(0.4, 1e-4)
    pmos = OhmicTable(0.4, 1e-4)
    # NMOS overdrive 0.2 V, PMOS overdrive 0.3 V at 1 um: 50 uS in all
    both = switches.on_resistance(nmos, pmos, 1.0, 1.3, 0.7)
    alone = switches.on_resistance(nmos, pmos, 1.0, 1.3, 0.7, cmos=False)
    assert both == pytest.approx(1 / 50e-6)
    assert alone == pytest.approx(1 / 20e-6)


def test_a_pmos_beyond_its_table_only_overstates():
    nmos = OhmicTable(0.4, 1e-4)
    pmos = OhmicTable(0.4, 1e-4, reach=0.5)
    assert switches.on_resistance(nmos, pmos, 1.0, 1.3, 0.7) == pytest.approx(1 / 20e-6)


def test_a_switch_that_conducts_nothing_fails():
    off = OhmicTable(2.0, 1e-4)
    with pytest.raises(switches.SwitchError, match="conducts nothing"):
        switches.on_resistance(off, off, 1.0, 1.2, 0.3)


def test_least_width_takes_the_first_that_fits():
    assert switches.least_width(lambda width: width >= 2.0, "test") == 2.0
    assert switches.least_width(lambda width: width > 2.0, "test") == 3.0
    with pytest.raises(switches.SwitchError, match="no test width"):
        switches.least_width(lambda width: False, "test")


def test_replica_at_the_top_source_density():
    devices = {"top": {"type": "pmos", "w_um": 10.0, "l_um": 8.0, "ng": 2, "units": 1},
               "bias_vbn": {"type": "nmos", "w_um": 6.6, "l_um": 10.0, "ng": 1, "units": 1}}
    top, mirror = switches.replica(devices, 1e-6, 1e-6)
    assert top["units"] == 1 and mirror["units"] == 1
    top, mirror = switches.replica(devices, 1.5e-6, 1e-6)
    assert top["units"] == 2 and mirror["units"] == 3
    top, mirror = switches.replica(devices, 1.25e-6, 1e-6)
    assert top["units"] == 4 and mirror["units"] == 5
    # 1.51 is within 2% of 3/2 and 1.34 of 4/3; 1.1 is 9% from every
    # count, so one copy does
    assert switches.replica(devices, 1.51e-6, 1e-6)[0]["units"] == 2
    assert switches.replica(devices, 1.34e-6, 1e-6)[0]["units"] == 3
    top, mirror = switches.replica(devices, 1.1e-6, 1e-6)
    print(top["units"], mirror["units"])
    assert (top["units"], mirror["units"]) == (1, 1)
    with pytest.raises(switches.SwitchError, match="no replica"):
        switches.replica(devices, 0.2e-6, 1e-6)
    with pytest.raises(switches.SwitchError, match="within 10%"):
        switches.replica(devices, 1.113e-6, 1e-6)


@pytest.mark.parametrize("resistance, capacitance, segments, units", [
    (100e3, 20e-12, 8, 16),
    (100.1e3, 20.1e-12, 9, 18),
    (12.5e3, 1.25e-12, 1, 2),
])
def test_passive_units(resistance, capacitance, segments, units):
    found = switches.passive_units(resistance, capacitance)
    assert found == {"r_segments": segments, "c_units": units}
    assert resistance / found["r_segments"] <= switches.SEGMENT_MAX_OHM
    assert capacitance / found["c_units"] <= switches.CMIM_UNIT_MAX_F


def test_sizing_from_the_tables_keeps_the_noise_rule():
    limits = model.read_limits(LIMITS)
    nmos = OhmicTable(0.45, 3e-4)
    pmos = OhmicTable(0.45, 1e-4)
    corner = limits.corners["ss_wcs"]
    tables = {("nmos", corner["process"], corner["temp"]): nmos, ("pmos", corner["process"], corner["temp"]): pmos}
    sized = switches.size(tables, limits, {"fa": 0.3, "pa": 0.85, "cmfb": 0.7}, 9e-15, 1e6, 1e-6)
    width = sized.chopper["switch_n"]["w_um"]
    print(f"chopper switches {width} um, {sized.figures['chopper_noise_nv']:.1f} nV/rtHz")
    assert sized.figures["chopper_noise_nv"] <= switches.CHOPPER_NOISE_NV

    # The next narrower width breaks the rule
    narrower = [value for value in switches.SWITCH_WIDTHS_UM if value < width]
    if narrower:
        worst = max(switches.on_resistance(nmos, pmos, narrower[-1], corner["vdd"], level) for level in (0.2, 0.4))
        assert switches.noise_nv(worst, corner["temp"]) > switches.CHOPPER_NOISE_NV
    assert math.isclose(sized.cmfb["switch_n"]["l_um"], switches.SWITCH_L_UM)
