"""Integrator transfer fit and swing post script tests"""

import importlib.util
import math
import sys

import numpy as np
import pytest

from biaswright import ROOT


# The post scripts import their neighbours, as they do when signoff runs them
sys.path.insert(0, str(ROOT / "benches"))


def load(name: str):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


integ_ac_fit = load("integ_ac_fit")
integ_swing_gain = load("integ_swing_gain")

# A two-pole integrator near the built one: Af 46 dB, Ai 64 dB
KNOWN = {"k_f": 200.0, "k_i": 1600.0, "p1_hz": 400.0, "p2_hz": 4e6, "wz_hz": 570e3, "zi_hz": 2e6}


def write_ports(folder, parameters=KNOWN, low=1.0, high=100e6, points=50):
    """Both responses as wrdata writes a complex vector: frequency, real part and imaginary part."""
    frequency = np.geomspace(low, high, int(round(points * math.log10(high / low))) + 1)
    feedback, signal = integ_ac_fit.model([parameters[name] for name in integ_ac_fit.NAMES], frequency)
    for name, columns, response in ((integ_ac_fit.FEEDBACK, integ_ac_fit.FEEDBACK_COLUMNS, feedback),
                                    (integ_ac_fit.SIGNAL, integ_ac_fit.SIGNAL_COLUMNS, signal)):
        data = np.column_stack([frequency, response.real, response.imag])
        np.savetxt(folder / name, data, fmt="%.12e", header=" ".join(columns), comments="")


def test_fit_returns_known_transfer(tmp_path):
    write_ports(tmp_path)
    found = integ_ac_fit.analyse(tmp_path)
    for name, value in KNOWN.items():
        assert found["parameters"][name] == pytest.approx(value, rel=0.01), name
    figures = found["figures"]
    assert figures["fb_gain_db"] == pytest.approx(20 * math.log10(200), abs=0.01)
    assert figures["n_ratio"] == pytest.approx(8, rel=0.01)
    assert figures["feedthrough"] == pytest.approx(200 * 400 / 570e3, rel=0.01)
    assert figures["fit_error_db"] < 0.01


def test_fit_orders_poles_either_way(tmp_path):
    swapped = KNOWN | {"p1_hz": KNOWN["p2_hz"], "p2_hz": KNOWN["p1_hz"]}
    write_ports(tmp_path, swapped)
    found = integ_ac_fit.analyse(tmp_path)
    assert found["parameters"]["p1_hz"] == pytest.approx(400, rel=0.01)
    assert found["parameters"]["p2_hz"] == pytest.approx(4e6, rel=0.01)


def test_fit_refuses_short_sweep(tmp_path):
    write_ports(tmp_path, high=5e5)
    with pytest.raises(integ_ac_fit.ResponseError, match="does not cover"):
        integ_ac_fit.analyse(tmp_path)


def test_fit_refuses_port_of_wrong_sign(tmp_path):
    write_ports(tmp_path, KNOWN | {"k_f": -200.0})
    with pytest.raises(integ_ac_fit.ResponseError, match="does not invert"):
        integ_ac_fit.analyse(tmp_path)


def test_fit_missing_response_fails(tmp_path):
    write_ports(tmp_path)
    (tmp_path / integ_ac_fit.SIGNAL).unlink()
    assert integ_ac_fit.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["", "frequency h_f\n1 2\n", "frequency h_f h_f\n1 2 x\n"])
def test_fit_garbled_response_fails(tmp_path, text):
    write_ports(tmp_path)
    (tmp_path / integ_ac_fit.FEEDBACK).write_text(text)
    with pytest.raises(integ_ac_fit.ResponseError):
        integ_ac_fit.analyse(tmp_path)


def test_fit_prints_figures(tmp_path, capsys):
    write_ports(tmp_path)
    assert integ_ac_fit.main(["--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["fb_pole_hz"]) == pytest.approx(400, rel=0.01)


def write_sweep(folder, low=-0.3, high=0.25, gain=2000.0, span=3e-3, points=6001):
    """A tanh-shaped swing between two rails, not centred on zero."""
    sweep = np.linspace(-span, span, points)
    middle, half = (high + low) / 2, (high - low) / 2
    output = middle + half * np.tanh(gain * sweep / half)
    np.savetxt(folder / integ_swing_gain.SWEEP, np.column_stack([sweep, output]), fmt="%.12e",
               header=" ".join(integ_swing_gain.COLUMNS), comments="")


def tanh_half_point(low: float, high: float) -> tuple:
    """Where the gain of the tanh sweep is half its peak: tanh' = 1/2 at atanh(1/sqrt(2))."""
    middle, half = (high + low) / 2, (high - low) / 2
    reach = half / math.sqrt(2)
    return middle - reach, middle + reach


@pytest.mark.parametrize("low, high", [(-0.3, 0.25), (-0.25, 0.3)])
def test_swing_edges_both_orders(tmp_path, low, high):
    write_sweep(tmp_path, low, high)
    found = integ_swing_gain.swing(*integ_swing_gain.read_sweep(tmp_path / integ_swing_gain.SWEEP))
    expected_low, expected_high = tanh_half_point(low, high)
    assert found["swing_neg_v"] == pytest.approx(expected_low, abs=1e-3)
    assert found["swing_pos_v"] == pytest.approx(expected_high, abs=1e-3)
    assert found["swing_gain_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)


def test_swing_that_never_halves_fails(tmp_path):
    write_sweep(tmp_path, gain=20.0)
    with pytest.raises(integ_swing_gain.SweepError, match="never falls"):
        integ_swing_gain.swing(*integ_swing_gain.read_sweep(tmp_path / integ_swing_gain.SWEEP))


def test_swing_missing_sweep_fails(tmp_path):
    assert integ_swing_gain.main(["--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["", "v-sweep vout\n", "v-sweep out\n0 1\n1 2\n2 3\n3 4\n4 5\n",
                                  "v-sweep vout\n0 1\n1 x\n2 3\n3 4\n4 5\n"])
def test_swing_garbled_sweep_fails(tmp_path, text):
    (tmp_path / integ_swing_gain.SWEEP).write_text(text)
    assert integ_swing_gain.main(["--dir", str(tmp_path)]) == 1
