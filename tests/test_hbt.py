"""HBT and rppd tables"""

import importlib.util
import math
import tempfile
from pathlib import Path

import numpy as np
import pytest

from biaswright import hbt

SOURCE = Path(__file__).parent / "cases" / "hbt"
CASES = Path(tempfile.mkdtemp(prefix="hbt-cases-"))
GOOD = CASES / "good"
BROKEN = CASES / "broken"

# Write the synthetic tables
_spec = importlib.util.spec_from_file_location("make_cases", SOURCE / "make_cases.py")
_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_cases)
_cases.main(CASES)


# Faulty files

def test_a_missing_table_names_the_file(tmp_path):
    with pytest.raises(hbt.HbtError) as caught:
        hbt.load_hbt(tmp_path, "wcs")
    print(caught.value)
    assert str(caught.value) == f"{tmp_path / 'npn13G2_wcs.npz'}: no such table; run make tables"

    with pytest.raises(hbt.RppdError, match=r"rppd_typ\.npz: no such table; run make tables"):
        hbt.rppd_ohm(10, "typ", 27, folder=tmp_path)
    with pytest.raises(hbt.HbtError, match=r"npn13G2_bcs\.npz: no such table"):
        hbt.delta_vbe(8, 1e-6, 27, "bcs", folder=tmp_path)


def test_a_truncated_table_fails():
    with pytest.raises(hbt.HbtError) as caught:
        hbt.load_hbt(BROKEN, "typ")
    print(caught.value)
    assert str(caught.value).startswith(f"{BROKEN / 'npn13G2_typ.npz'}: not a readable table")


def test_a_missing_field_fails():
    with pytest.raises(hbt.HbtError) as caught:
        hbt.load_hbt(BROKEN, "wcs")
    print(caught.value)
    assert str(caught.value) == f"{BROKEN / 'npn13G2_wcs.npz'}: ib is missing"

    with pytest.raises(hbt.RppdError) as caught:
        hbt.load_rppd(BROKEN, "typ")
    print(caught.value)
    assert str(caught.value) == f"{BROKEN / 'rppd_typ.npz'}: resistance is missing"


def test_a_misshapen_field_fails():
    with pytest.raises(hbt.HbtError, match=r"npn13G2_bcs\.npz: ib has shape \(3, 3, 801\), not \(4, 3, 801\)"):
        hbt.load_hbt(BROKEN, "bcs")


def test_an_unknown_corner_fails():
    with pytest.raises(hbt.HbtError, match="corner 'tt' is not one of typ, wcs, bcs"):
        hbt.load_hbt(GOOD, "tt")


# Range

@pytest.mark.parametrize("call, message", [
    (lambda table: table.vbe(1.0, 27), r"IC = 1 A at 27 C and VCB = 0 V is outside the table"),
    (lambda table: table.vbe(1e-20, 27), r"IC = 1e-20 A at 27 C and VCB = 0 V is outside the table"),
    (lambda table: table.vbe(1e-6, 130), r"temperature = 130 C is outside the table \(-20 to 125 C\)"),
    (lambda table: table.vbe(1e-6, -40), r"temperature = -40 C is outside the table"),
    (lambda table: table.vbe(1e-6, 27, 0.5), r"VCB = 0.5 V is outside the table \(-0.3 to 0.3 V\)"),
    (lambda table: table.ic(1.2, 27), r"VBE = 1.2 V at 27 C and VCB = 0 V is outside the table"),
    (lambda table: table.beta(1.0, 27), r"IC = 1 A at 27 C"),
    (lambda table: table.vbe(-1e-6, 27), r"IC = -1e-06 A must be positive"),
])
def test_a_request_outside_the_table_fails(call, message):
    table = hbt.load_hbt(GOOD, "typ")
    with pytest.raises(hbt.HbtError, match=message) as caught:
        call(table)
    print(caught.value)
    assert str(caught.value).startswith(str(table.path))


@pytest.mark.parametrize("call, message", [
    (lambda: hbt.rppd_ohm(0.5, "typ", 27, folder=GOOD), r"L = 0.5 um is outside the table \(1 to 100 um\)"),
    (lambda: hbt.rppd_ohm(10, "typ", 150, folder=GOOD), r"temperature = 150 C is outside the table"),
    (lambda: hbt.rppd_ohm(10, "typ", 27, 0.8, folder=GOOD), r"W = 0.8 um is not in the table \(0.5, 1 um\)"),
    (lambda: hbt.rppd_length(1e6, folder=GOOD), r"R = 1e\+06 ohm at W = 0.5 um and 27 C is outside the table"),
])
def test_an_rppd_request_outside_the_table_fails(call, message):
    with pytest.raises(hbt.RppdError, match=message) as caught:
        call()
    print(caught.value)
    assert "rppd_typ.npz" in str(caught.value)


# Lookup on the synthetic tables

@pytest.mark.parametrize("temp", [-20, 0, 27, 50, 100, 125])
def test_vbe_follows_the_exponential(temp):
    table = hbt.load_hbt(GOOD, "typ")
    thermal = hbt.thermal_voltage(temp)
    for ic in (1e-9, 1e-7, 1e-6, 1e-4):
        assert table.vbe(ic, temp) == pytest.approx(_cases.ideal_vbe(ic, temp), abs=1e-7)
    step = table.vbe(1e-5, temp) - table.vbe(1e-8, temp)
    print(f"{temp} C: VBE(10 uA) - VBE(10 nA) = {step * 1e3:.4f} mV, VT ln 1000 = {thermal * math.log(1e3) * 1e3:.4f} mV")
    assert step == pytest.approx(thermal * math.log(1e3), abs=1e-7)


def test_ic_is_the_inverse_of_vbe():
    table = hbt.load_hbt(GOOD, "typ")
    for temp in (-20, 40, 125):
        for ic in (3e-9, 2e-6, 5e-4):
            assert table.ic(table.vbe(ic, temp), temp) == pytest.approx(ic, rel=1e-8)
    print(f"IC at 0.6 V and 40 C: {table.ic(0.6, 40):.4g} A")


def test_vcb_and_beta():
    table = hbt.load_hbt(GOOD, "typ")
    shift = table.vbe(1e-6, 27, 0.3) - table.vbe(1e-6, 27)
    print(f"VBE shift at VCB = 0.3 V: {shift * 1e6:.2f} uV")
    assert shift == pytest.approx(_cases.ideal_vbe(1e-6, 27, 0.3) - _cases.ideal_vbe(1e-6, 27), abs=1e-8)
    assert table.beta(1e-6, 60) == pytest.approx(_cases.BETA)


def test_delta_vbe_of_eight_at_27_c():
    delta = hbt.delta_vbe(8, 0.5e-6, 27, "typ", folder=GOOD)
    ideal = hbt.thermal_voltage(27) * math.log(8)
    print(f"delta VBE of 8 at 27 C: {delta * 1e3:.4f} mV, VT ln 8 = {ideal * 1e3:.4f} mV")
    assert abs(delta - ideal) < 0.1e-3
    assert hbt.delta_vbe(8, 0.5e-6, 27, "hbt_wcs", folder=GOOD) == pytest.approx(delta)


def test_rppd_resistance_and_length():
    for length in (1.0, 7.5, 100.0):
        for temp in _cases.TEMPS:
            value = hbt.rppd_ohm(length, "wcs", temp, folder=GOOD)
            assert value == pytest.approx(_cases.ideal_ohm(length, 0.5, temp, "wcs"), rel=1e-12)

        # Check the straight line between 27 C and 75 C
        between = (_cases.ideal_ohm(length, 0.5, 27, "wcs") + _cases.ideal_ohm(length, 0.5, 75, "wcs")) / 2
        assert hbt.rppd_ohm(length, "wcs", 51, folder=GOOD) == pytest.approx(between, rel=1e-12)
    ohm = hbt.rppd_ohm(42.0, "typ", 27, folder=GOOD)
    length = hbt.rppd_length(ohm, folder=GOOD)
    print(f"42 um at W = 0.5 um: {ohm:.1f} ohm, back to {length:.6f} um")
    assert length == pytest.approx(42.0, rel=1e-9)


def test_rppd_sheet_and_ratio_spread():
    table = hbt.load_rppd(GOOD, "typ")
    sheet, offset = table.sheet(27)
    slope, ends = table.fit(27, 0.5)
    print(f"sheet {sheet:.2f} ohm/sq, W + {offset * 1e3:.2f} nm, ends {ends:.2f} ohm at W = 0.5 um")
    assert sheet == pytest.approx(_cases.SHEET["typ"])
    assert offset == pytest.approx(_cases.OFFSET_UM)
    assert ends == pytest.approx(2 * _cases.END_OHM_UM / 0.5)

    # Only the ends can move the ratio
    ratios = hbt.ratio_spread(100.0, 10.0, folder=GOOD)
    nominal = ratios["typ", 27.0]
    moved = max(abs(value / nominal - 1) for value in ratios.values())
    print(f"ratio 100 um / 10 um: {nominal:.5f}, moves at most {moved * 100:.3f}%")
    assert len(ratios) == len(hbt.CORNERS) * len(_cases.TEMPS)
    assert 0 < moved < 0.01


# Build failures

def test_an_unreadable_raw_file_fails(tmp_path):
    path = tmp_path / "hbt_27C.raw"
    path.write_text("Title: * cut short\nNo. Variables: 2\nNo. Points: 4\nValues:\n0\t0.2\n")
    with pytest.raises(hbt.spice.SpiceError, match=r"hbt_27C\.raw: unreadable raw file") as caught:
        hbt.traces(path)
    print(caught.value)
    with pytest.raises(hbt.spice.SpiceError, match=r"hbt_27C\.raw: vb0 has 2 points, not 801"):
        hbt.trace({"vb0": np.zeros(2)}, "vb0", 801, path)
    with pytest.raises(hbt.spice.SpiceError, match=r"hbt_27C\.raw: vc0 is missing from the raw file"):
        hbt.trace({}, "vc0", 801, path)


def test_a_failed_run_exits_with_one_line(tmp_path, monkeypatch, capsys):
    def failed(out_dir, workers):
        raise hbt.spice.SpiceError(f"{out_dir}/runs/npn13G2_typ/sweep.spice: ngspice exited with 1")

    monkeypatch.setattr(hbt, "build", failed)
    assert hbt.main(["--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("hbt: ") and "ngspice exited with 1" in error
