"""Two-pole fit of the integrator's transfer from the feedback port and from the signal port

Reads the two complex responses that benches/integ_ac.spice.j2 writes into
the run folder and fits, by least squares on log magnitude and phase over
1 Hz to 1 MHz, one model with two shared poles:

    H_f(s) = -K_f (1 - s/wz) / ((1 + s/p1)(1 + s/p2))    feedback port, RHP zero wz
    H_i(s) =  K_i (1 + s/zi) / ((1 + s/p1)(1 + s/p2))    signal port

It prints the fitted figures as "name = number" lines, and the worst error
of the fit over the band and where it lies.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from wrdata import read_columns

FEEDBACK = "integ_ac_fb.txt"
SIGNAL = "integ_ac_sig.txt"
FEEDBACK_COLUMNS = ["frequency", "h_f", "h_f"]
SIGNAL_COLUMNS = ["frequency", "h_i", "h_i"]

# Band of the fit, up to the loop's clock, and the frequency of the raw
# feedback magnitude. Above the clock the extracted integrator has more
# poles and zeros than the loop model holds.
BAND_HZ = (1.0, 1e6)
PROBE_HZ = 1e6

# The two-pole model is taken to describe the integrator when it holds within these
TOLERANCE_DB = 0.5
TOLERANCE_DEG = 5.0

# A fitted frequency this far outside the band is not determined by the data
RUNAWAY = 1e3
MAX_EVALUATIONS = 2000

# Parameters in the order of the fit
NAMES = ("k_f", "k_i", "p1_hz", "p2_hz", "wz_hz", "zi_hz")


class ResponseError(RuntimeError):
    pass


def read_response(path: Path, names: list) -> tuple:
    """Frequencies and complex values of a wrdata file."""
    data = read_columns(path, names, len(NAMES), ResponseError)
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ResponseError(f"{path}: the frequencies are not positive and rising")
    response = data[:, 1] + 1j * data[:, 2]
    if np.any(response == 0):
        raise ResponseError(f"{path}: the response is zero at {frequency[response == 0][0]:g} Hz")
    return frequency, response


def model(parameters, frequency: np.ndarray) -> tuple:
    """Both responses of the two-pole model at these frequencies."""
    k_f, k_i, p1, p2, wz, zi = parameters
    s = 1j * frequency
    poles = (1 + s / p1) * (1 + s / p2)
    return -k_f * (1 - s / wz) / poles, k_i * (1 + s / zi) / poles


def residuals(log_parameters, frequency, feedback, signal) -> np.ndarray:
    """Log magnitude in nepers and phase in radians of model over measurement, both ports."""
    fitted_f, fitted_i = model(np.exp(log_parameters), frequency)
    error_f = np.log(fitted_f / feedback)
    error_i = np.log(fitted_i / signal)
    return np.concatenate([error_f.real, error_f.imag, error_i.real, error_i.imag])


def crossing(frequency: np.ndarray, magnitude: np.ndarray, level: float) -> float:
    """First frequency at which the magnitude falls through level, on log scales."""
    below = np.nonzero(magnitude <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ResponseError(f"the feedback magnitude never falls through {level:.4g}")
    k = below[0]
    x = np.log(frequency[k - 1:k + 1])
    y = np.log(magnitude[k - 1:k + 1])
    return float(np.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def flattest(frequency: np.ndarray, magnitude: np.ndarray, above: float) -> float:
    """Magnitude where the log slope is highest above a frequency: the floor that a zero sets."""
    slope = np.gradient(np.log(magnitude), np.log(frequency))
    inside = np.nonzero(frequency > above)[0]
    if len(inside) < 3:
        raise ResponseError(f"fewer than three points above {above:g} Hz to find the floor")
    return float(magnitude[inside[np.argmax(slope[inside])]])


def starting_values(frequency, feedback, signal) -> np.ndarray:
    """Hand figures read off the curves' asymptotes.

    K_f and K_i are the magnitudes at the lowest frequency, p1 is the -3 dB
    point of the feedback port. Past p1 each port falls as an integrator
    until its zero, and the floor after the zero is K p1/z, which gives wz
    and zi. p2 is where the feedback floor has fallen by 3 dB.
    """
    k_f, k_i = abs(feedback[0]), abs(signal[0])
    magnitude_f, magnitude_i = np.abs(feedback), np.abs(signal)
    p1 = crossing(frequency, magnitude_f, k_f / math.sqrt(2))
    floor_f = flattest(frequency, magnitude_f, 10 * p1)
    floor_i = flattest(frequency, magnitude_i, 10 * p1)
    wz = k_f * p1 / floor_f
    zi = k_i * p1 / floor_i
    beyond = frequency > wz
    try:
        p2 = crossing(frequency[beyond], magnitude_f[beyond], floor_f / math.sqrt(2))
    except ResponseError:
        p2 = frequency[-1]
    return np.array([k_f, k_i, p1, max(p2, 2 * p1), wz, zi])


def fit(frequency, feedback, signal, max_evaluations: int = MAX_EVALUATIONS) -> dict:
    """Least-squares fit of both ports together over the band."""
    low, high = BAND_HZ
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ResponseError(f"the sweep {frequency[0]:g}..{frequency[-1]:g} Hz does not cover {low:g}..{high:g} Hz")
    band = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    frequency, feedback, signal = frequency[band], feedback[band], signal[band]

    # The model's signs: the feedback port inverts and the signal port does not
    if feedback[0].real >= 0:
        raise ResponseError(f"the feedback port does not invert at {frequency[0]:g} Hz ({feedback[0]:.4g})")
    if signal[0].real <= 0:
        raise ResponseError(f"the signal port inverts at {frequency[0]:g} Hz ({signal[0]:.4g})")

    start = starting_values(frequency, feedback, signal)
    result = least_squares(residuals, np.log(start), args=(frequency, feedback, signal),
                           method="lm", xtol=1e-12, ftol=1e-12, max_nfev=max_evaluations)
    parameters = np.exp(result.x)
    if not result.success or not np.all(np.isfinite(parameters)):
        raise ResponseError(f"the fit does not converge ({result.message.strip()})")
    k_f, k_i, p1, p2, wz, zi = parameters
    for name, value in zip(NAMES[2:], parameters[2:]):
        if not low / RUNAWAY < value < high * RUNAWAY:
            raise ResponseError(f"the fit does not converge: {name} ran to {value:.4g} Hz")
    # The poles are shared and interchangeable; p1 is the lower one
    p1, p2 = sorted((p1, p2))
    parameters = np.array([k_f, k_i, p1, p2, wz, zi])

    # Worst error over the band, on either port
    fitted_f, fitted_i = model(parameters, frequency)
    errors = []
    for port, fitted, measured in (("feedback", fitted_f, feedback), ("signal", fitted_i, signal)):
        ratio = fitted / measured
        error_db = 20 * np.log10(np.abs(ratio))
        error_deg = np.degrees(np.angle(ratio))
        errors.append((port, error_db, error_deg))
    worst_db = max(((port, abs(db[k]), db[k], frequency[k]) for port, db, _ in errors
                    for k in [int(np.argmax(np.abs(db)))]), key=lambda item: item[1])
    worst_deg = max(((port, abs(deg[k]), deg[k], frequency[k]) for port, _, deg in errors
                     for k in [int(np.argmax(np.abs(deg)))]), key=lambda item: item[1])

    return {
        "start": dict(zip(NAMES, start)),
        "parameters": dict(zip(NAMES, parameters)),
        "evaluations": result.nfev,
        "worst_db": worst_db,
        "worst_deg": worst_deg,
    }


def magnitude_at(frequency: np.ndarray, response: np.ndarray, at: float) -> float:
    """Measured magnitude at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ResponseError(f"the sweep {frequency[0]:g}..{frequency[-1]:g} Hz does not reach {at:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.abs(response)))))


def analyse(folder: Path, max_evaluations: int = MAX_EVALUATIONS) -> dict:
    folder = Path(folder)
    frequency, feedback = read_response(folder / FEEDBACK, FEEDBACK_COLUMNS)
    frequency_i, signal = read_response(folder / SIGNAL, SIGNAL_COLUMNS)
    if len(frequency_i) != len(frequency) or not np.allclose(frequency_i, frequency, rtol=1e-9):
        raise ResponseError(f"{folder / SIGNAL}: its frequencies differ from those of {FEEDBACK}")
    found = fit(frequency, feedback, signal, max_evaluations)
    k_f, k_i, p1, p2, wz, zi = (found["parameters"][name] for name in NAMES)
    found["figures"] = {
        "fb_gain_db": 20 * math.log10(k_f),
        "sig_gain_db": 20 * math.log10(k_i),
        "n_ratio": k_i / k_f,
        "fb_pole_hz": p1,
        "fb_zero_hz": wz,
        "sig_zero_hz": zi,
        "pole2_hz": p2,
        "feedthrough": k_f * p1 / wz,
        "fb_mag_1mhz": magnitude_at(frequency, feedback, PROBE_HZ),
        "fit_error_db": found["worst_db"][1],
        "fit_error_db_hz": found["worst_db"][3],
        "fit_error_deg": found["worst_deg"][1],
        "fit_error_deg_hz": found["worst_deg"][3],
    }
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the run (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("integ_ac_fit: no run folder; set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 1
    folder = Path(args.dir)

    # Read both responses and fit them together
    print(f"integ_ac_fit: reading {folder / FEEDBACK} and {folder / SIGNAL}", flush=True)
    try:
        found = analyse(folder)
    except ResponseError as error:
        print(f"integ_ac_fit: {error}", file=sys.stderr)
        return 1
    start = found["start"]
    print(f"integ_ac_fit: starting values K_f {start['k_f']:.4g}, K_i {start['k_i']:.4g}, p1 {start['p1_hz']:.4g} Hz, "
          f"p2 {start['p2_hz']:.4g} Hz, wz {start['wz_hz']:.4g} Hz, zi {start['zi_hz']:.4g} Hz; "
          f"{found['evaluations']} evaluations")

    # Say plainly where the model misses
    port_db, _, error_db, at_db = found["worst_db"]
    port_deg, _, error_deg, at_deg = found["worst_deg"]
    print(f"integ_ac_fit: worst error {error_db:+.3f} dB on the {port_db} port at {at_db:.4g} Hz, "
          f"{error_deg:+.2f} degrees on the {port_deg} port at {at_deg:.4g} Hz (model against measurement)")
    if abs(error_db) > TOLERANCE_DB or abs(error_deg) > TOLERANCE_DEG:
        print(f"integ_ac_fit: the two-pole model does not hold within {TOLERANCE_DB:g} dB and "
              f"{TOLERANCE_DEG:g} degrees up to {BAND_HZ[1]:g} Hz")
    for name, value in found["figures"].items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
