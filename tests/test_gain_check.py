"""Gain check measurement tests"""

import math

import numpy as np
import pytest

from biaswright import gain_check


def write_wave(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_clocks_do_not_overlap():
    clocks = gain_check.clocks(1e-6, 1.2)
    ph1 = [float(value) for value in clocks["ph1"].split()]
    ph2 = [float(value) for value in clocks["ph2"].split()]
    chop = [float(value) for value in clocks["chop"].split()]
    # ph1 falls by 0.45 T plus an edge; ph2 rises at 0.5 T and is low again before T
    assert ph1[0] == 1.2 and ph1[2] + ph1[3] < ph2[2]
    assert ph2[2] + ph2[3] + ph2[5] + ph2[4] < 1e-6
    # chop turns in the middle of each phase
    assert chop[2] == pytest.approx(0.225e-6)
    assert chop[2] + chop[3] + chop[5] == pytest.approx(0.725e-6)


def test_read_wave(tmp_path):
    rows = [[t, 0.6, t, 0.5, t, 0.7, t, 0.72] for t in (0.0, 1e-9, 2e-9)]
    wave = gain_check.read_wave(write_wave(tmp_path / "wave.txt", rows))
    assert wave["op"][0] == pytest.approx(0.6)
    assert wave["on"][0] == pytest.approx(0.5)
    assert wave["vbn"][-1] == pytest.approx(0.72)


def test_read_wave_refuses_a_missing_file(tmp_path):
    with pytest.raises(gain_check.CheckError, match="no waveform"):
        gain_check.read_wave(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("0 0.6 0 0.5\n1e-9 0.6 1e-9 0.5\n", "expected 8 columns"),
    ("0 0.6 0 0.5 0 0.7 0 nonsense\n", "unreadable"),
    ("1e-9 0.6 1e-9 0.5 1e-9 0.7 1e-9 0.7\n0 0.6 0 0.5 0 0.7 0 0.7\n", "backwards"),
])
def test_read_wave_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(gain_check.CheckError, match=message):
        gain_check.read_wave(path)


def test_period_means_remove_the_ripple():
    period = 1e-6
    time = np.sort(np.concatenate([np.linspace(0, 10e-6, 3001), [2.5e-7, 7.5e-7]]))
    value = 0.3 + 0.05 * np.sign(np.sin(2 * np.pi * time / period))
    centres, means = gain_check.period_means(time, value, period)
    assert len(centres) == 10
    assert np.allclose(means, 0.3, atol=1e-3)


def test_period_means_need_a_whole_period():
    time = np.linspace(0, 0.5e-6, 11)
    with pytest.raises(gain_check.CheckError, match="no whole period"):
        gain_check.period_means(time, time, 1e-6)


@pytest.mark.parametrize("final, step", [(0.12, -0.01), (0.10, 0.02)])
def test_settled_value_of_an_exponential(final, step):
    time = np.linspace(20e-6, 2e-3, 400)
    value = final + step * np.exp(-(time - time[0]) / 0.9e-3)
    found, tau = gain_check.settled(time, value)
    print(f"final {found:.6f} V, tau {tau * 1e6:.1f} us")
    assert found == pytest.approx(final, abs=1e-6)
    assert tau == pytest.approx(0.9e-3, rel=1e-3)


def test_a_record_that_is_no_exponential_fails():
    time = np.linspace(0, 1e-3, 400)
    value = 0.1 * np.sin(2 * np.pi * time / 0.3e-3)
    with pytest.raises(gain_check.CheckError):
        gain_check.settled(time, value)


def test_a_record_far_shorter_than_its_settling_fails():
    time = np.linspace(0, 1e-3, 400)
    value = 0.1 - 0.1 * np.exp(-time / 50e-3)
    with pytest.raises(gain_check.CheckError, match="far beyond"):
        gain_check.settled(time, value)


def measured(ai_db, weight):
    return {"ai_db": ai_db, "weight": weight}


def test_compare_within_tolerance():
    n = 10 ** ((65.0 - 53.0) / 20)
    assert gain_check.compare(measured(65.0, n), 65.0, 53.0) == []
    assert gain_check.compare(measured(64.01, n * 1.099), 65.0, 53.0) == []


@pytest.mark.parametrize("ai_db, scale, text", [
    (63.99, 1.0, "Ai 63.99 dB"),
    (66.01, 1.0, "Ai 66.01 dB"),
    (65.0, 1.101, "weight"),
    (65.0, 0.899, "weight"),
])
def test_compare_just_past_a_tolerance(ai_db, scale, text):
    n = 10 ** ((65.0 - 53.0) / 20)
    found = gain_check.compare(measured(ai_db, n * scale), 65.0, 53.0)
    assert len(found) == 1 and text in found[0]


def test_a_halved_gain_is_caught():
    n = 10 ** ((65.0 - 53.0) / 20)
    assert gain_check.compare(measured(65.0 - 20 * math.log10(2), n), 65.0, 53.0)


@pytest.mark.parametrize("entries", [
    [("a", 0.01), ("b", -0.02)],
    [("b", -0.02), ("a", 0.01)],
])
def test_worst_common_mode_in_either_order(entries):
    assert gain_check.worst_cm(entries) == ("b", -0.02)


def test_gains_refuse_a_wrong_sign():
    results = {
        "gain_base_0.2": {"final_v": 0.0, "static_v": 0.0},
        "gain_signal_0.2": {"final_v": -0.05, "static_v": 0.06, "tau_s": 1e-3},
        "gain_feedback_0.2": {"final_v": -0.05, "static_v": -0.05},
        "held_base_0.2": {"final_v": 0.0},
        "held_signal_0.2": {"final_v": 0.08},
    }
    with pytest.raises(gain_check.CheckError, match="wrong sign"):
        gain_check.gains(results, 0.2)


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("dda_gain,tt temp=27 vdd=1.2 vicm=0.2,65.27,dB,schematic\n")
    values = gain_check.read_values(path)
    assert values[("dda_gain", "tt temp=27 vdd=1.2 vicm=0.2")] == pytest.approx(65.27)
    with pytest.raises(gain_check.CheckError, match="no values"):
        gain_check.read_values(tmp_path / "absent.csv")
    path.write_text("dda_gain\n")
    with pytest.raises(gain_check.CheckError, match="malformed"):
        gain_check.read_values(path)


def test_gains_from_the_runs():
    results = {
        "gain_base_0.2": {"final_v": 0.001, "static_v": 0.0},
        "gain_signal_0.2": {"final_v": 0.081, "static_v": 0.1, "tau_s": 1e-3},
        "gain_feedback_0.2": {"final_v": -0.049, "static_v": -0.05},
        "held_base_0.2": {"final_v": 0.0},
        "held_signal_0.2": {"final_v": 0.09},
    }
    found = gain_check.gains(results, 0.2)
    # 80 mV for 50 uV is 1600; 50 mV for 250 uV is 200
    assert found["ai_db"] == pytest.approx(20 * math.log10(1600))
    assert found["af_db"] == pytest.approx(20 * math.log10(200))
    assert found["weight"] == pytest.approx(8.0)
    assert found["held_db"] == pytest.approx(20 * math.log10(1800))


def fake_results(ai, af, held):
    results = {}
    for vicm in (0.2, 0.4):
        results[f"gain_base_{vicm:g}"] = {"final_v": 0.0, "static_v": 0.0}
        results[f"gain_signal_{vicm:g}"] = {"final_v": ai * gain_check.SIGNAL_V, "static_v": 1.2 * ai * gain_check.SIGNAL_V,
                                             "tau_s": 1e-3}
        results[f"gain_feedback_{vicm:g}"] = {"final_v": -af * gain_check.FEEDBACK_V, "static_v": 0.0}
        results[f"held_base_{vicm:g}"] = {"final_v": 0.0}
        results[f"held_signal_{vicm:g}"] = {"final_v": held * gain_check.SIGNAL_V}
    return results


def fake_values(gain_db, gain_fb_db):
    values = {}
    for vicm in (0.2, 0.4):
        where = f"tt temp=27 vdd=1.2 vicm={vicm:g}"
        values[("dda_gain", where)] = gain_db
        values[("dda_gain_feedback", where)] = gain_fb_db
    return values


def test_report_counts_every_miss():
    ai = 10 ** (63.0 / 20)
    af = ai / 4.0
    values = fake_values(65.0, 65.0 - 20 * math.log10(4.0))
    cm = [("a", 0.01), ("b", -0.031), ("c", 0.02)]
    text, misses = gain_check.report(fake_results(ai, af, ai), values, "values.csv", [0.2, 0.4], cm, {})
    print(text)
    # Ai 2 dB low at both common modes and one point of the common mode outside
    assert misses == 3
    assert "1 of the 3 points lie outside it" in text


def test_report_with_no_miss():
    ai = 10 ** (65.0 / 20)
    values = fake_values(65.0, 65.0 - 20 * math.log10(4.0))
    text, misses = gain_check.report(fake_results(ai, ai / 4.0, ai), values, "values.csv", [0.2, 0.4],
                                     [("a", 0.03), ("b", -0.029)], {})
    assert misses == 0
    assert "agrees" in text


def test_report_refuses_a_missing_point():
    ai = 10 ** (65.0 / 20)
    with pytest.raises(gain_check.CheckError, match="no dda_gain"):
        gain_check.report(fake_results(ai, ai / 4.0, ai), {}, "values.csv", [0.2, 0.4], [("a", 0.0)], {})
