"""Design equations against hand calculation"""

import math

import numpy as np
import pytest

from biaswright import equations


def test_time_constant_at_the_paper_point():
    rc = equations.time_constant(1e6, 0.5)
    print(f"RC = {rc * 1e6:g} us, C = {rc / 1e5 * 1e12:g} pF at 100 kohm")
    assert rc == pytest.approx(2e-6)
    assert rc / 1e5 == pytest.approx(20e-12)


def test_resistor_noise_of_100_kohm_at_300_k():
    density = math.sqrt(equations.resistor_noise(300.0, 1e5, 1.0, 1.0))
    print(f"8kTR of 100 kohm at 300 K: {density * 1e9:.2f} nV/rtHz")
    assert density * 1e9 == pytest.approx(57.5, rel=2e-3)


def test_resistor_noise_scales_with_the_port_weights():
    plain = equations.resistor_noise(300.0, 1e5, 1.0, 1.0)
    assert equations.resistor_noise(300.0, 1e5, 20e-6, 80e-6) == pytest.approx(plain / 16)


def test_cascode_and_output_resistance():
    # 1 Mohm cascode on 1 Mohm with gm = 20 uS: 1 + 1 + 20 Mohm
    assert equations.cascode(1e6, 1e6, 20e-6) == pytest.approx(22e6)
    # 30 Mohm on each side and the 125 Mohm of 8 fF refreshed at 1 MHz
    rout = equations.output_resistance(1 / 30e6, 1 / 30e6, 1e6, 8e-15, 1e6, 0.0)
    assert rout == pytest.approx(1 / (2 / 30e6 + 8e-9))
    # an output chopper adds 2 fch Cpar: 30 fF at 1 MHz is 16.7 Mohm
    chopped = equations.output_resistance(1e-30, 1e-30, 1e6, 0.0, 1e6, 30e-15)
    assert chopped == pytest.approx(1 / 60e-9)


def test_gains_pole_and_chopper_load():
    assert equations.db(1000.0) == pytest.approx(60.0)
    assert equations.pole(20e-6, 25e6, 1e5, 20e-12) == pytest.approx(1 / (501 * 2e-6))
    assert equations.chopper_load(34e-15, 1e6) == pytest.approx(1 / (4 * 34e-15 * 1e6))


def test_dda_noise_refers_both_sides_through_gmi():
    # one side with 4e-24 A2/Hz in all at gmi = 100 uS: 2 x 4e-24 / 1e-8
    density = math.sqrt(equations.dda_noise(1e-24, 1e-24, 1e-24, 1e-24, 100e-6))
    assert density == pytest.approx(math.sqrt(8e-16))


def test_transimpedance_at_low_frequency():
    values = dict(g_fold=4e-6, c_fold=1e-12, gm_c=15e-6, gds_c=0.4e-6, g_up=1e-8,
                  c_out=1.2e-12, c=20e-12, r=1e5, c_x=30e-15)
    # the cascode takes (gm + gds)/(gm + gds + G_fold) of the current, into Rn || 1/G_up
    rn = equations.cascode(1 / values["gds_c"], 1 / values["g_fold"], values["gm_c"])
    share = (values["gm_c"] + values["gds_c"]) / (values["gm_c"] + values["gds_c"] + values["g_fold"])
    expected = share / (1 / rn + values["g_up"])
    low = equations.transimpedance([1e-3], **values)[0]
    print(f"|Z| at 1 mHz = {abs(low) / 1e6:.3f} Mohm, by hand {expected / 1e6:.3f} Mohm")
    assert abs(low) == pytest.approx(expected, rel=1e-3)


def test_unity_crossing_takes_the_last_fall():
    frequencies = np.array([1.0, 10.0, 100.0, 1000.0, 1e4])
    magnitude = np.array([5.0, 0.5, 2.0, 1.5, 0.5])
    crossing = equations.unity_crossing(frequencies, magnitude)
    print(f"last fall through unity at {crossing:.1f} Hz")
    assert 1000.0 < crossing < 1e4


def test_unity_crossing_without_a_fall_is_nan():
    assert math.isnan(equations.unity_crossing([1.0, 10.0], [0.5, 0.2]))
    assert math.isnan(equations.unity_crossing([1.0, 10.0], [5.0, 2.0]))
