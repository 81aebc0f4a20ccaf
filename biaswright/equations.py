"""Integrator and DDA design equations"""

import math

import numpy as np
import sympy as sp

BOLTZMANN = 1.380649e-23

# Symbols
fs, gain_g, r, c, temp_k = sp.symbols("f_s G R C T", positive=True)
gmi, gmf, rout = sp.symbols("g_mi g_mf R_out", positive=True)
g_n, g_p, c_s, f_cmfb, f_ch, c_par, c_ggf = sp.symbols("G_n G_p C_s f_cmfb f_ch C_par C_ggf", nonnegative=True)
ro_c, r_src, gm_c = sp.symbols("r_oc r_src g_mc", positive=True)
s_pair_i, s_pair_f, s_sink, s_top = sp.symbols("S_pi S_pf S_sink S_top", nonnegative=True)
s = sp.symbols("s")
current, g_fold, c_fold, gds_c, g_up, c_out, c_x = sp.symbols("I G_fold C_fold g_dsc G_up C_out C_x", positive=True)

# Integrator time constant: 1/RC = G/Ts
TIME_CONSTANT = 1 / (gain_g * fs)

# Resistor noise at the signal input, both resistors, scaled by the port weights
RESISTOR_NOISE = 8 * BOLTZMANN * temp_k * r * (gmf / gmi) ** 2

# DDA gains
GAIN_SIGNAL = gmi * rout
GAIN_FEEDBACK = gmf * rout

# Cascode output resistance over its source resistance
CASCODE = ro_c + r_src + gm_c * ro_c * r_src

# Output resistance: both cascodes, the CMFB's switched Cs and an output chopper's switched parasitics
OUTPUT_RESISTANCE = 1 / (g_n + g_p + f_cmfb * c_s + 2 * f_ch * c_par)

# Integrator pole in rad/s
POLE = 1 / ((GAIN_FEEDBACK + 1) * r * c)

# DDA noise at the signal input: noise currents of one side at the folding node, both sides
DDA_NOISE = 2 * (s_pair_i + s_pair_f + s_sink + s_top) / gmi ** 2

# Input chopper's load between the two feedback nodes
CHOPPER_LOAD = 1 / (4 * c_ggf * f_ch)


def _half_circuit():
    """Transimpedance of one side of the DDA from the folding node to the output.

    The pair current I enters the folding node, which has G_fold and C_fold to
    ground and the NMOS cascode (g_mc with its body effect, g_dsc) up to the
    output. The output has G_up (PMOS cascode and CMFB load) and C_out to
    ground, and the integrator C into the replica node, which holds R and the
    feedback gate capacitance C_x.
    """
    v_fold, v_out, v_x = sp.symbols("v_fold v_out v_x")
    into_fold = -gm_c * v_fold + gds_c * (v_out - v_fold)
    equations = [
        current + into_fold - (g_fold + s * c_fold) * v_fold,
        -into_fold - (g_up + s * c_out) * v_out - s * c * (v_out - v_x),
        s * c * (v_out - v_x) - (1 / r + s * c_x) * v_x,
    ]
    solved = sp.solve(equations, [v_fold, v_out, v_x], dict=True)[0]
    return sp.simplify(solved[v_out] / current)


TRANSIMPEDANCE = _half_circuit()

# Numeric forms
time_constant = sp.lambdify((fs, gain_g), TIME_CONSTANT)
resistor_noise = sp.lambdify((temp_k, r, gmf, gmi), RESISTOR_NOISE)
cascode = sp.lambdify((ro_c, r_src, gm_c), CASCODE)
output_resistance = sp.lambdify((g_n, g_p, f_cmfb, c_s, f_ch, c_par), OUTPUT_RESISTANCE)
pole = sp.lambdify((gmf, rout, r, c), POLE)
dda_noise = sp.lambdify((s_pair_i, s_pair_f, s_sink, s_top, gmi), DDA_NOISE)
chopper_load = sp.lambdify((c_ggf, f_ch), CHOPPER_LOAD)
_transimpedance = sp.lambdify(
    (s, g_fold, c_fold, gm_c, gds_c, g_up, c_out, c, r, c_x), TRANSIMPEDANCE, modules="numpy"
)


def transimpedance(frequencies, **values) -> np.ndarray:
    """Complex v_out/I of one side at these frequencies in Hz."""
    jw = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return _transimpedance(
        jw, values["g_fold"], values["c_fold"], values["gm_c"], values["gds_c"],
        values["g_up"], values["c_out"], values["c"], values["r"], values["c_x"],
    )


def unity_crossing(frequencies, magnitude) -> float:
    """Highest frequency at which the magnitude falls through one, by log interpolation; nan if it never does."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(falls):
        return math.nan
    index = falls[-1]
    low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
    fraction = low / (low - high)
    return float(math.exp(math.log(frequencies[index]) + fraction * math.log(frequencies[index + 1] / frequencies[index])))


def db(ratio: float) -> float:
    return 20 * math.log10(ratio)
