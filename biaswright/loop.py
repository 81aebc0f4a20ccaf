"""Second-order delta-sigma loop around the integrator"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from biaswright import ROOT
from biaswright.design import DesignError, load
from biaswright.predict import PredictError, read_values

GENERATOR = "biaswright.loop"

# Loop of the reference paper, Fig. 5
GAIN = 0.5
OSR = 500
FEEDBACKS = (1, 2, 4, 8)
SPREAD_DB = 1.0

# Differential DAC level at N = 1, the paper's full scale of 100 mV (Section V)
DAC_V = 0.1

# Record: a count of clock periods, never a time
SETTLE = 4096
SAMPLES = 2**18
TONE_BIN = 223
DC_BINS = 3
TONE_HALF_WIDTH = 1
SEED = 1

# Runs stepped together; the bit streams of one batch take about 256 MB
BATCH = 1024

# Input levels in dB of the full scale DAC_V / (n N). The noise floor is
# averaged over the lower ones, where one record's tones scatter the SQNR
# by a dB or two from level to level, so each of them also runs at four
# starting phases of the tone.
FLOOR_LEVELS_DBFS = tuple(-50.0 + 2.5 * step for step in range(17))
FLOOR_PHASES = tuple(step * math.pi / 4 for step in range(4))
TOP_LEVELS_DBFS = (-8.0, -6.0, -5.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0)
LEVELS_DBFS = FLOOR_LEVELS_DBFS + TOP_LEVELS_DBFS

# The second integrator's state, in units of the DAC level, beyond which the loop counts as overloaded
STATE_LIMIT = 8.0

# A change this large in peak SQNR or in the overload level is reported as moving the loop
MOVE_DB = 1.0


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Transfer:
    """First integrator from the sensor input and from the DAC, sharing two poles.

    H_i(s) = K_i (1 + s/zi) / ((1 + s/p1)(1 + s/p2))
    H_f(s) = -K_f (1 - s/wz) / ((1 + s/p1)(1 + s/p2))
    Frequencies in Hz; wz is the right-half-plane zero of the feedback path.
    """
    name: str
    sig_gain: float
    fb_gain: float
    pole_hz: float
    pole2_hz: float
    zero_hz: float
    sig_zero_hz: float

    @property
    def n(self) -> float:
        return self.sig_gain / self.fb_gain


@dataclass(frozen=True)
class Variant:
    name: str
    label: str
    transfer: Transfer | None = None
    n: float = 1.0
    noise_v_rthz: float = 0.0
    clip_v: tuple | None = None


def state_space(variant: Variant, fs: float) -> tuple:
    """Continuous matrices of the first integrator, output on the first state.

    Observable form: x0' = -a1 x0 + x1 + b1 u, x1' = -a0 x0 + b0 u, y = x0,
    with u the sensor input and the DAC output as two columns of b.
    """
    if variant.transfer is None:
        # Ideal: 1/(s RC) with RC = Ts/G, the signal scaled by n
        unit = GAIN * fs
        a = np.array([[0.0, 1.0], [0.0, 0.0]])
        b = np.array([[variant.n * unit, -unit], [0.0, 0.0]])
        return a, b

    t = variant.transfer
    p1, p2 = 2 * math.pi * t.pole_hz, 2 * math.pi * t.pole2_hz
    wz, zi = 2 * math.pi * t.zero_hz, 2 * math.pi * t.sig_zero_hz
    a1, a0 = p1 + p2, p1 * p2
    a = np.array([[-a1, 1.0], [-a0, 0.0]])
    b = np.array([[t.sig_gain * a0 / zi, t.fb_gain * a0 / wz],
                  [t.sig_gain * a0, -t.fb_gain * a0]])
    return a, b


def discrete(a: np.ndarray, b: np.ndarray, fs: float) -> tuple:
    """Exact discrete matrices for inputs held over each clock period."""
    order, inputs = b.shape
    block = np.zeros((order + inputs, order + inputs))
    block[:order, :order] = a
    block[:order, order:] = b
    held = expm(block / fs)
    return held[:order, :order], held[:order, order:]


@dataclass
class Run:
    variant: Variant
    feedback: int
    level_dbfs: float
    phase: float = 0.0


def simulate(runs: list, fs: float, samples: int = SAMPLES, settle: int = SETTLE, seed: int = SEED) -> dict:
    """Bit streams and state peaks of every run, all stepped together."""
    count = len(runs)
    tone_hz = TONE_BIN * fs / samples

    # Per-run matrices, references and sources
    ad = np.empty((count, 2, 2))
    bd = np.empty((count, 2, 2))
    cache = {}
    for index, run in enumerate(runs):
        key = run.variant.name
        if key not in cache:
            cache[key] = discrete(*state_space(run.variant, fs), fs)
        ad[index], bd[index] = cache[key]
    reference = np.array([DAC_V / run.feedback for run in runs])
    amplitude = np.array([10 ** (run.level_dbfs / 20) * DAC_V / (run.variant.n * run.feedback) for run in runs])
    phase = np.array([run.phase for run in runs])
    sine, cosine = amplitude * np.cos(phase), amplitude * np.sin(phase)
    sigma = np.array([run.variant.noise_v_rthz * math.sqrt(fs / 2) for run in runs])
    low = np.array([run.variant.clip_v[0] if run.variant.clip_v else -np.inf for run in runs])
    high = np.array([run.variant.clip_v[1] if run.variant.clip_v else np.inf for run in runs])

    noisy = bool(np.any(sigma > 0))
    clipped = bool(np.any(np.isfinite(low) | np.isfinite(high)))

    # One seeded noise record serves every run, scaled by its density
    total = settle + samples
    rng = np.random.default_rng(seed)
    noise = rng.standard_normal(total) if noisy else np.zeros(total)
    angle = 2 * np.pi * tone_hz * np.arange(total) / fs
    tone, quadrature = np.sin(angle), np.cos(angle)

    # Contiguous per-run coefficients, the DAC's folded into its level
    a00, a01, a10, a11 = (np.ascontiguousarray(ad[:, row, column]) for row in (0, 1) for column in (0, 1))
    bs0, bs1 = np.ascontiguousarray(bd[:, 0, 0]), np.ascontiguousarray(bd[:, 1, 0])
    bf0, bf1 = bd[:, 0, 1] * reference, bd[:, 1, 1] * reference
    second = GAIN * reference
    inverse = 1 / reference

    x0 = np.zeros(count)
    x1 = np.zeros(count)
    x2 = np.zeros(count)
    peak = np.zeros(count)
    first_peak = np.zeros(count)
    v = np.empty(count)
    sensor = np.empty(count)
    swap = np.empty(count)
    term = np.empty(count)
    # Bits are stored one period a row, so that each step writes one contiguous row
    rows = np.empty((samples, count), dtype=np.int8)

    def add(target, left, right):
        np.multiply(left, right, out=term)
        target += term

    for step in range(total):
        # Quantize
        np.greater_equal(x2, 0.0, out=swap)
        np.multiply(swap, 2.0, out=v)
        v -= 1.0
        np.multiply(sine, tone[step], out=sensor)
        add(sensor, cosine, quadrature[step])
        if noisy:
            add(sensor, sigma, noise[step])

        # Second integrator samples the first at this edge
        add(x2, GAIN, x0)
        np.multiply(second, v, out=term)
        x2 -= term

        # First integrator over one period with both inputs held
        np.multiply(a00, x0, out=swap)
        add(swap, a01, x1)
        add(swap, bs0, sensor)
        add(swap, bf0, v)
        x1 *= a11
        add(x1, a10, x0)
        add(x1, bs1, sensor)
        add(x1, bf1, v)
        x0, swap = swap, x0
        if clipped:
            np.clip(x0, low, high, out=x0)

        if step >= settle:
            rows[step - settle] = v
            np.abs(x2, out=term)
            term *= inverse
            np.maximum(peak, term, out=peak)
            np.abs(x0, out=term)
            np.maximum(first_peak, term, out=first_peak)
    bits = np.ascontiguousarray(rows.T)
    return {"bits": bits, "peak": peak, "first_peak": first_peak, "tone_hz": tone_hz, "fs": fs}


def spectrum(bits: np.ndarray) -> np.ndarray:
    """One-sided power in each bin of a Hann-windowed record, in units of the record's power."""
    samples = bits.shape[-1]
    window = np.hanning(samples + 1)[:-1]
    scale = 2.0 / (samples * np.sum(window**2))
    return scale * np.abs(np.fft.rfft(bits * window, axis=-1)) ** 2


def band_bins(samples: int, osr: int = OSR) -> dict:
    """Bins of the signal band: the tone's, the noise's and the DC bins left out."""
    edge = samples // (2 * osr)
    tone = list(range(TONE_BIN - TONE_HALF_WIDTH, TONE_BIN + TONE_HALF_WIDTH + 1))
    noise = [index for index in range(DC_BINS, edge + 1) if index not in tone]
    return {"tone": tone, "noise": noise, "edge": edge}


def snr_db(power: np.ndarray, bins: dict) -> float:
    signal = np.sum(power[bins["tone"]])
    noise = np.sum(power[bins["noise"]])
    if not noise > 0:
        raise LoopError("no noise power in the band")
    return float(10 * math.log10(signal / noise))


def spread_db(by_feedback: dict) -> float:
    """Largest less smallest figure over N."""
    if not by_feedback:
        raise LoopError("no figures to compare over N")
    return max(by_feedback.values()) - min(by_feedback.values())


def worst(by_feedback: dict) -> tuple:
    """N and figure of the least figure; the smaller N where two are equal."""
    return min(sorted(by_feedback.items()), key=lambda item: item[1])


def best(by_feedback: dict) -> tuple:
    """N and figure of the greatest figure; the smaller N where two are equal."""
    return max(sorted(by_feedback.items(), reverse=True), key=lambda item: item[1])


def check_spread(by_feedback: dict, limit: float = SPREAD_DB) -> str | None:
    """A miss when the spread over N passes the limit."""
    spread = spread_db(by_feedback)
    if spread > limit:
        low, high = worst(by_feedback), best(by_feedback)
        return f"the spread over N is {spread:.2f} dB (N = {high[0]}: {high[1]:.2f} dB, N = {low[0]}: {low[1]:.2f} dB), over {limit:g} dB"
    return None


def overload_dbfs(levels: list, peaks: list, limit: float = STATE_LIMIT) -> float | None:
    """Highest level below the first one whose state passes the limit; None if none passes."""
    order = sorted(zip(levels, peaks))
    for index, (level, state) in enumerate(order):
        if state > limit:
            if index == 0:
                raise LoopError(f"the loop is overloaded at the lowest level, {level:g} dBFS")
            return order[index - 1][0]
    return None


def textbook_sqnr_db(level_dbfs: float, osr: int = OSR) -> float:
    """Second-order single-bit loop: a sine against (D^2/12) pi^4 / (5 OSR^5), D = 2."""
    signal = 0.5 * 10 ** (level_dbfs / 10)
    noise = (4 / 12) * math.pi**4 / (5 * osr**5)
    return 10 * math.log10(signal / noise)


# Rows of the sign-off run that the loop reads
FEEDBACK_GAIN_ROW = "dda_gain_feedback"
GAIN_ROW = "dda_gain"
WHITE_ROW = "white_noise"
CHOPPED_ROW = "inband_noise"
TRANSFER_ROWS = {
    "sig_gain_db": "loop_sig_gain",
    "fb_gain_db": "loop_fb_gain",
    "fb_pole_hz": "loop_fb_pole",
    "pole2_hz": "loop_pole2",
    "fb_zero_hz": "loop_fb_zero",
    "sig_zero_hz": "loop_sig_zero",
}
FEEDTHROUGH_ROW = "loop_feedthrough"
FIT_ROW = "loop_fit_error"
SWING_ROWS = ("loop_swing_neg", "loop_swing_pos")
TYPICAL = ("tt", {"temp": 27.0, "vdd": 1.2})


def unity_ratio(transfer: Transfer, fs: float) -> float:
    """Unity-gain frequency of the feedback port, Af p1, against G fs / (2 pi) of equation 3."""
    return transfer.fb_gain * transfer.pole_hz / (GAIN * fs / (2 * math.pi))


def gmf_r(transfer: Transfer) -> float:
    """gmf R from the feed-through Af p1/wz, which is 1/(1 + gmf R)."""
    feedthrough = transfer.fb_gain * transfer.pole_hz / transfer.zero_hz
    if not 0 < feedthrough < 1:
        raise LoopError(f"{transfer.name}: a feed-through of {feedthrough:.3g} does not give a positive gmf R")
    return 1 / feedthrough - 1


def recovered(transfer: Transfer, fs: float, gmf_scale: float = 1.0, fb_gain: float | None = None,
              pole2_scale: float = 1.0) -> Transfer:
    """The transfer with its unity-gain frequency brought back to G fs / (2 pi), by C.

    The integrator's resistance is R + 1/gmf, and its zero lies at (1 + gmf R)
    times its unity-gain frequency, so scaling C alone keeps gmf R, and gmf_scale
    moves it. fb_gain raises Af where it is larger than the built one, and
    pole2_scale moves the second pole.
    """
    unity = GAIN * fs / (2 * math.pi)
    gain = transfer.fb_gain if fb_gain is None else max(fb_gain, transfer.fb_gain)
    return Transfer(transfer.name, gain * transfer.n, gain, unity / gain, pole2_scale * transfer.pole2_hz,
                    unity * (1 + gmf_scale * gmf_r(transfer)), transfer.sig_zero_hz)


def read(path: Path) -> dict:
    try:
        return read_values(Path(path))
    except PredictError as error:
        raise LoopError(str(error)) from None


def parse_where(where: str) -> tuple:
    """Corner and conditions of a point as signoff prints it, 'tt temp=27 vdd=1.2 vicm=0.2'."""
    words = where.split()
    if not words or "=" in words[0]:
        raise LoopError(f"point {where!r} does not start with a corner")
    conditions = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise LoopError(f"point {where!r}: {word!r} is not NAME=NUMBER") from None
    return words[0], conditions


def points(values: dict, path: Path, row: str) -> dict:
    found = {where: line for (name, where), line in values.items() if name == row}
    if not found:
        raise LoopError(f"{path}: no figure {row}")
    return found


def at(values: dict, path: Path, row: str, where: str) -> dict:
    """The line of a row at a point, matched on the parsed conditions."""
    wanted = parse_where(where)
    for point, line in points(values, path, row).items():
        if parse_where(point) == wanted:
            return line
    raise LoopError(f"{path}: no figure {row} at {where!r}")


def least(values: dict, path: Path, row: str) -> tuple:
    """Point and value of the least figure of a row; the first point in order where two are equal."""
    found = points(values, path, row)
    where = min(sorted(found), key=lambda point: found[point]["value"])
    return where, found[where]["value"]


def greatest(values: dict, path: Path, row: str) -> tuple:
    found = points(values, path, row)
    where = max(sorted(found, reverse=True), key=lambda point: found[point]["value"])
    return where, found[where]["value"]


def extracted(line: dict, path: Path, row: str, where: str):
    if line.get("netlist") == "schematic":
        raise LoopError(f"{path}: {row} at {where!r} was measured on the schematic, not on the extracted integrator")


def transfer_at(values: dict, path: Path, where: str, name: str) -> Transfer:
    found = {}
    for key, row in TRANSFER_ROWS.items():
        line = at(values, path, row, where)
        extracted(line, path, row, where)
        found[key] = line["value"]
        if not key.endswith("_db") and not found[key] > 0:
            raise LoopError(f"{path}: {row} at {where!r} is {found[key]:g}, not a positive frequency")
    return Transfer(name, 10 ** (found["sig_gain_db"] / 20), 10 ** (found["fb_gain_db"] / 20),
                    found["fb_pole_hz"], found["pole2_hz"], found["fb_zero_hz"], found["sig_zero_hz"])


def typical_point(values: dict, path: Path, vicm: float) -> str:
    corner, conditions = TYPICAL
    for where in sorted(points(values, path, FEEDBACK_GAIN_ROW)):
        if parse_where(where) == (corner, conditions | {"vicm": vicm}):
            return where
    raise LoopError(f"{path}: no {FEEDBACK_GAIN_ROW} at {corner} temp=27 vdd=1.2 vicm={vicm:g}")


def read_inputs(path: Path, vicm: float) -> dict:
    """Every figure of the built integrator that the loop takes, with its point."""
    values = read(path)
    inputs = {"path": Path(path)}

    # Transfers at tt and at the least feedback gain
    typical = typical_point(values, path, vicm)
    worst_where, worst_gain = least(values, path, FEEDBACK_GAIN_ROW)
    inputs["points"] = {"tt": typical, "worst": worst_where}
    inputs["transfers"] = {key: transfer_at(values, path, where, key) for key, where in inputs["points"].items()}
    inputs["dda_n"] = {}
    inputs["details"] = {}
    for key, where in inputs["points"].items():
        gain = at(values, path, GAIN_ROW, where)["value"]
        gain_fb = at(values, path, FEEDBACK_GAIN_ROW, where)["value"]
        inputs["dda_n"][key] = 10 ** ((gain - gain_fb) / 20)
        inputs["details"][key] = {
            "dda_gain_db": gain, "dda_gain_fb_db": gain_fb,
            "feedthrough": at(values, path, FEEDTHROUGH_ROW, where)["value"],
            "fit_error_db": at(values, path, FIT_ROW, where)["value"],
        }

    # Noise at the input
    inputs["white"] = greatest(values, path, WHITE_ROW)
    chopped = points(values, path, CHOPPED_ROW)
    if len(chopped) != 1:
        raise LoopError(f"{path}: {CHOPPED_ROW} is measured at {len(chopped)} points, not one")
    inputs["chopped"] = next(iter(chopped.items()))

    # Narrowest swing of the slow corner
    low_where, low = greatest(values, path, SWING_ROWS[0])
    high_where, high = least(values, path, SWING_ROWS[1])
    for row, where in zip(SWING_ROWS, (low_where, high_where)):
        extracted(at(values, path, row, where), path, row, where)
    if not low < 0 < high:
        raise LoopError(f"{path}: the swing runs from {low:g} V to {high:g} V, which does not hold zero")
    inputs["swing"] = {"low": (low_where, low), "high": (high_where, high)}
    return inputs


def variants(inputs: dict, fs: float) -> list:
    """The ideal loop and the built integrator one figure at a time, then all together."""
    tt, worst = inputs["transfers"]["tt"], inputs["transfers"]["worst"]
    n = tt.n
    white = inputs["white"][1] * 1e-9
    chopped = inputs["chopped"][1]["value"] * 1e-6 / math.sqrt(fs / (2 * OSR))
    clip = (inputs["swing"]["low"][1], inputs["swing"]["high"][1])
    return [
        Variant("ideal", "ideal first integrator"),
        Variant("tt", "transfer at tt", transfer=tt, n=tt.n),
        Variant("worst", "transfer at the least feedback gain", transfer=worst, n=worst.n),
        Variant("clip", "swing of the slow corner as a clip", clip_v=clip),
        Variant("white", "white noise of integ_noise", n=n, noise_v_rthz=white),
        Variant("chopped", "chopped in-band noise", n=n, noise_v_rthz=chopped),
        Variant("built", "transfer at the least feedback gain, clip and chopped noise", transfer=worst, n=worst.n,
                noise_v_rthz=chopped, clip_v=clip),
    ]


def recoveries(inputs: dict, fs: float) -> list:
    """Each measured transfer with its unity-gain frequency restored, then gmf R doubled, Af at OSR and p2 doubled."""
    found = []
    for key, label in (("tt", "tt"), ("worst", "least feedback gain")):
        transfer = inputs["transfers"][key]
        found += [
            Variant(f"{key}_unity", f"{label}, C scaled to restore the unity-gain frequency",
                    transfer=recovered(transfer, fs), n=transfer.n),
            Variant(f"{key}_gmf", f"{label}, as above with gmf R doubled",
                    transfer=recovered(transfer, fs, 2.0), n=transfer.n),
            Variant(f"{key}_osr", f"{label}, as above with Af at OSR",
                    transfer=recovered(transfer, fs, 2.0, float(OSR)), n=transfer.n),
            Variant(f"{key}_pole2", f"{label}, as above with the second pole doubled",
                    transfer=recovered(transfer, fs, 2.0, float(OSR), 2.0), n=transfer.n),
        ]
    return found


def feedbacks_of(variant: Variant) -> tuple:
    """Every N for the ideal loop and for a variant with noise or clip, N = 1 for any other."""
    if variant.transfer is None or variant.noise_v_rthz > 0 or variant.clip_v is not None:
        return FEEDBACKS
    return FEEDBACKS[:1]


def sweep(variant_list: list, levels=LEVELS_DBFS, feedbacks=FEEDBACKS, phases=FLOOR_PHASES) -> list:
    """Every level at every N; the floor levels at every phase, the others at the first."""
    runs = []
    for variant in variant_list:
        for feedback in feedbacks:
            for level in levels:
                for phase in (phases if level in FLOOR_LEVELS_DBFS else phases[:1]):
                    runs.append(Run(variant, feedback, level, phase))
    return runs


def floor_db(pairs: list, levels=FLOOR_LEVELS_DBFS) -> float:
    """S(Q)NR referred to a full-scale sine, from the noise power averaged over the runs at the lower levels."""
    used = [(level, snr) for level, snr in pairs if level in levels]
    if not used:
        raise LoopError("none of the floor levels was run")
    noise = np.mean([10 ** ((level - snr) / 10) for level, snr in used])
    return float(-10 * math.log10(noise))


def floor_error_db(pairs: list, levels=FLOOR_LEVELS_DBFS) -> float:
    """One standard error of the floor, from the scatter of the noise power over its runs."""
    noise = np.array([10 ** ((level - snr) / 10) for level, snr in pairs if level in levels])
    if len(noise) < 2:
        raise LoopError(f"{len(noise)} runs at the floor levels, too few for a scatter")
    error = np.std(noise, ddof=1) / math.sqrt(len(noise))
    return float(10 * math.log10(1 + error / np.mean(noise)))


def measure(runs: list, fs: float, options: dict) -> list:
    """S(Q)NR and state peaks of each run of a batch."""
    result = simulate(runs, fs, **options)
    bins = band_bins(result["bits"].shape[1])
    return [(snr_db(spectrum(result["bits"][index].astype(float)), bins), float(result["peak"][index]),
             float(result["first_peak"][index])) for index in range(len(runs))]


def collect(runs: list, figures_of_runs: list, table: dict):
    """Figures of a batch, added to the table."""
    for run, (snr, peak, first) in zip(runs, figures_of_runs):
        entry = table.setdefault(run.variant.name, {}).setdefault(
            run.feedback, {"levels": {}, "states": {}, "first": {}, "floor_runs": []})
        entry["floor_runs"].append((run.level_dbfs, snr))
        if run.phase == 0.0:
            entry["levels"][run.level_dbfs] = snr
            entry["states"][run.level_dbfs] = peak
            entry["first"][run.level_dbfs] = first


def finish(table: dict) -> dict:
    """Noise floor, best level and overload level of every variant at every N."""
    for by_feedback in table.values():
        for entry in by_feedback.values():
            levels = sorted(entry["levels"])
            entry["overload"] = overload_dbfs(levels, [entry["states"][level] for level in levels])
            stable = [level for level in levels if entry["overload"] is None or level <= entry["overload"]]
            top = max(stable, key=lambda level: (entry["levels"][level], -level))
            entry["peak"] = (top, entry["levels"][top])
            entry["floor"] = floor_db(entry["floor_runs"])
            entry["floor_error"] = floor_error_db(entry["floor_runs"])
    return table


def run_all(runs: list, fs: float, batch: int = BATCH, workers: int = 1, **options) -> dict:
    """Every run in batches of equal size, one process a batch, analysed as each batch ends."""
    count = max(workers, math.ceil(len(runs) / batch))
    count = workers * math.ceil(count / workers)
    size = math.ceil(len(runs) / count)
    parts = [runs[start:start + size] for start in range(0, len(runs), size)]
    print(f"loop: {len(runs)} runs in {len(parts)} batches on {workers} processes", flush=True)
    table = {}
    if workers == 1:
        for part in parts:
            collect(part, measure(part, fs, options), table)
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            for part, found in zip(parts, pool.map(measure, parts, [fs] * len(parts), [options] * len(parts))):
                collect(part, found, table)
    return finish(table)


def figures(table: dict, name: str, key: str) -> dict:
    """One figure of a variant by N: floor, or the value of peak."""
    return {feedback: entry[key][1] if key == "peak" else entry[key] for feedback, entry in table[name].items()}


def moves(table: dict, reference: str = "ideal") -> dict:
    """Largest change over N of floor, peak and overload level against the reference, with its N."""
    top = max(LEVELS_DBFS)
    found = {}
    for name, by_feedback in table.items():
        if name == reference:
            continue
        change = {"floor": {}, "peak": {}, "overload": {}}
        for feedback, entry in by_feedback.items():
            base = table[reference][feedback]
            change["floor"][feedback] = entry["floor"] - base["floor"]
            change["peak"][feedback] = entry["peak"][1] - base["peak"][1]
            mine = top if entry["overload"] is None else entry["overload"]
            theirs = top if base["overload"] is None else base["overload"]
            change["overload"][feedback] = mine - theirs
        found[name] = {key: max(sorted(values.items()), key=lambda item: abs(item[1])) for key, values in change.items()}
    return found


def held_range(by_feedback: dict, tolerance: float = SPREAD_DB) -> int:
    """Largest N up to which every N keeps its figure within tolerance of the figure at the least N."""
    if not by_feedback:
        raise LoopError("no figures to compare over N")
    order = sorted(by_feedback.items())
    first = order[0][1]
    held = order[0][0]
    for feedback, value in order[1:]:
        if abs(value - first) > tolerance:
            break
        held = feedback
    return held


def referred(by_feedback: dict) -> dict:
    """Floors referred to the full scale of the least N, as for a sensor of fixed amplitude."""
    least = min(by_feedback)
    return {feedback: value + 20 * math.log10(feedback / least) for feedback, value in by_feedback.items()}


def level_table(table: dict, name: str, levels: list) -> list:
    lines = ["| N | " + " | ".join(f"{level:g} dBFS" for level in levels) + " | peak | overload |",
             "|---|" + "---|" * (len(levels) + 2)]
    for feedback, entry in sorted(table[name].items()):
        cells = [f"{entry['levels'][level]:.1f}" for level in levels]
        overload = "none" if entry["overload"] is None else f"{entry['overload']:g} dBFS"
        lines.append(f"| {feedback} | " + " | ".join(cells) +
                     f" | {entry['peak'][1]:.1f} dB at {entry['peak'][0]:g} dBFS | {overload} |")
    return lines


def plot(path: Path, variant_list: list, table: dict, names: tuple, fs: float):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Run again the N = 1 run at the peak level of each variant shown
    chosen = [variant for name in names for variant in variant_list if variant.name == name]
    runs = [Run(variant, 1, table[variant.name][1]["peak"][0]) for variant in chosen]
    result = simulate(runs, fs)

    samples = result["bits"].shape[1]
    frequency = np.arange(samples // 2 + 1) * fs / samples
    figure, axes = pyplot.subplots(figsize=(7, 4))
    for index, run in enumerate(runs):
        power = spectrum(result["bits"][index].astype(float))
        label = f"{run.variant.label}, N = 1, {run.level_dbfs:g} dBFS"
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6, label=label)
    axes.axvspan(frequency[DC_BINS], fs / (2 * OSR), color="0.85", zorder=0, label="signal band")
    axes.set_xlim(frequency[1], fs / 2)
    axes.set_ylim(-220, 0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dB of full scale)")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def leak_loss_db(pole_hz: float, band_hz: float) -> float:
    """In-band noise rise when a leak moves the first NTF zero from DC to the integrator pole."""
    return 10 * math.log10(1 + (5 / 3) * (pole_hz / band_hz) ** 2)


def held_text(held: dict, fall: float, largest: int) -> str:
    """How far in N the SNR of a full-scale sine holds within SPREAD_DB, in words."""
    ranges = {name: "at N = 1 only" if held[name] == 1 else f"from N = 1 to N = {held[name]}"
              for name in ("built", "white", "chopped")}
    return (f"The SNR of a full-scale sine of the built integrator holds within {SPREAD_DB:g} dB of its value at "
            f"N = 1 {ranges['built']} ({ranges['white']} with the white noise alone, {ranges['chopped']} with the "
            f"chopped noise alone), and falls by {-fall:.1f} dB from N = 1 to N = {largest}.")


def range_section(table: dict, n: float) -> list:
    """Floors by N against the full scale of each N and against a sensor of fixed amplitude."""
    floors = {name: figures(table, name, "floor") for name in ("ideal", "white", "chopped", "built")}
    fixed = referred(floors["built"])
    lines = [
        "| N | full scale at the sensor input | SQNR, ideal | SNR, white noise | SNR, chopped noise | SNR, built "
        "| SNR, built, for the full-scale sensor of N = 1 |",
        "|---|---|---|---|---|---|---|",
    ]
    for feedback in sorted(floors["built"]):
        cells = [str(feedback), f"{DAC_V / (n * feedback) * 1e3:.2f} mV"]
        cells += [f"{floors[name][feedback]:.1f} dB" for name in floors] + [f"{fixed[feedback]:.1f} dB"]
        lines.append("| " + " | ".join(cells) + " |")
    held = {name: held_range(floors[name]) for name in floors}
    fall = floors["built"][max(floors["built"])] - floors["built"][min(floors["built"])]
    lines += [
        "",
        "Each figure is the floor defined above, the S(Q)NR of a full-scale sine, with n of the transfer at tt for the "
        "full scale. The integrator's noise is referred to the sensor input and does not scale with N, while the "
        "full scale at the sensor input falls as 1/N. " + held_text(held, fall, max(floors["built"])) +
        f" The SQNR of the ideal loop holds within {SPREAD_DB:g} dB up to N = {held['ideal']}. "
        "For a sensor of fixed amplitude the SNR of the built integrator spans "
        f"{spread_db(fixed):.1f} dB over N, so the gain N brings a small sensor signal to the loop's full range "
        "without a loss of SNR, but without a gain either once the integrator's noise exceeds the quantization noise. "
        "The reference paper's Table III shows the same fall with device noise: 80.1 dB at a feedback of 100 mV, "
        "76.5 dB at 50 mV and 71.3 dB at 20 mV, each at -3 dBFS.",
    ]
    return lines


def moved_section(table: dict, inputs: dict, variant_list: list, changes: dict) -> list:
    """Which figure of the built integrator moves the loop by more than MOVE_DB, in words."""
    moved, still = [], []
    for variant in variant_list[1:]:
        if variant.noise_v_rthz > 0:
            continue
        change = changes[variant.name]
        text = (f"{variant.label} ({change['floor'][1]:+.1f} dB on the floor, {change['peak'][1]:+.1f} dB on the peak, "
                f"{change['overload'][1]:+.1f} dB on the overload level)")
        if any(abs(change[key][1]) > MOVE_DB for key in ("floor", "peak", "overload")):
            moved.append(text)
        else:
            still.append(text)
    first = max(entry["first"][level] for entry in table["clip"].values() for level in entry["first"]
                if entry["overload"] is None or level <= entry["overload"])
    low, high = inputs["swing"]["low"][1], inputs["swing"]["high"][1]
    lines = [""]
    lines.append("Without noise, these move the SQNR or the overload level by more than 1 dB: "
                 + ("; ".join(moved) if moved else "none") + ".")
    lines.append("")
    lines.append("These move them by 1 dB or less: " + ("; ".join(still) if still else "none") + ".")
    noisy = [variant for variant in variant_list[1:] if variant.noise_v_rthz > 0]
    lines += ["", "The noise sets the SNR at N = 1 under the ideal SQNR floor by "
              + ", ".join(f"{table['ideal'][1]['floor'] - table[variant.name][1]['floor']:.1f} dB ({variant.label})"
                          for variant in noisy)
              + ". The chopped figure comes from one transient record whose noise sources cannot be seeded, so it "
              "differs from run to run (`doc/integrator.md`)."]
    lines += [
        "",
        f"Up to the overload level the first integrator's differential output peaks at {first * 1e3:.0f} mV, inside "
        f"the swing of {low:.3f} V to {high:.3f} V at the slow corner, so the clip does not bind and the loop's "
        "stability at the largest input is set by the quantizer, as in the ideal loop. The circuit noise sets the SNR "
        "far below the SQNR, so a change of the SQNR by a few dB does not show in the SNR. The overload level assumes "
        "a linear integrator. The built integrator's input range is not characterised, and at N = 1 its feedback pair "
        "runs out of tail current below this model's full scale at some corners (`doc/integrator.md`).",
    ]
    return lines


def agreement(model: float, hand: float, error: float) -> str:
    """Model against hand estimate of a change of floor, judged at two standard errors of a difference."""
    margin = 2 * math.sqrt(2) * error
    if abs(model - hand) <= margin:
        return f"agree within {margin:.1f} dB"
    return f"differ by {abs(model - hand):.1f} dB, more than the {margin:.1f} dB of two standard errors"


def osr_check(table: dict, built: dict, key: str, label: str, fs: float, error: float) -> str:
    """Gain in floor from Af raised to OSR, in the model and by the leak formula."""
    band = fs / (2 * OSR)
    unity = GAIN * fs / (2 * math.pi)
    hand = (leak_loss_db(unity / built[key].fb_gain, band) - leak_loss_db(unity / max(OSR, built[key].fb_gain), band))
    model = table[f"{key}_osr"][1]["floor"] - table[f"{key}_gmf"][1]["floor"]
    return (f"{label} Af at OSR gains {model:+.1f} dB of floor in the model and {hand:+.2f} dB by the formula, "
            f"which {agreement(model, hand, error)}.")


def recovery_section(table: dict, inputs: dict, recovery_list: list) -> list:
    """Floors with the unity-gain frequency restored, gmf R doubled and Af at OSR, and the sizes that give them."""
    fs = inputs["fs"]
    band = fs / (2 * OSR)
    ideal = table["ideal"][1]["floor"]
    resistance, capacitance = inputs["r_ohm"], inputs["c_f"]
    lines = [
        "| Variant | Af p1 against G fs / (2 pi) | gmf R | Af | p1 | floor | against the ideal loop |",
        "|---|---|---|---|---|---|---|",
    ]
    built = {"tt": inputs["transfers"]["tt"], "worst": inputs["transfers"]["worst"]}
    rows = [("tt", built["tt"], "transfer at tt"), ("worst", built["worst"], "transfer at the least feedback gain")]
    rows += [(variant.name, variant.transfer, variant.label) for variant in recovery_list]
    for name, transfer, label in sorted(rows, key=lambda row: row[0].startswith("worst")):
        floor = table[name][1]["floor"]
        lines.append(f"| {label} | {unity_ratio(transfer, fs):.3f} | {gmf_r(transfer):.1f} "
                     f"| {20 * math.log10(transfer.fb_gain):.1f} dB | {transfer.pole_hz:.0f} Hz | {floor:.1f} dB "
                     f"| {floor - ideal:+.1f} dB |")

    def verdict(name: str) -> str:
        change = table[name][1]["floor"] - ideal
        if abs(change) <= MOVE_DB:
            return f"within {MOVE_DB:g} dB of the ideal loop ({change:+.1f} dB)"
        return f"{-change:.1f} dB under the ideal loop"

    text = []
    for key, label in (("tt", "At tt"), ("worst", "At the least feedback gain")):
        transfer = built[key]
        ratio, product = unity_ratio(transfer, fs), gmf_r(transfer)
        series = resistance / product
        resistor = ratio * (resistance + series) - series
        text.append(
            f"{label} the integrator's unity-gain frequency Af p1 is {ratio:.3f} of the G fs / (2 pi) of equation 3 "
            f"and gmf R is {product:.1f}. The integrator's resistance is R + 1/gmf, not R, so at this point its "
            f"time constant is {1 / ratio:.3f} times the intended one. C of {ratio * capacitance * 1e12:.2f} pF in place of "
            f"{capacitance * 1e12:g} pF, or R of {resistor / 1e3:.0f} kohm in place of {resistance / 1e3:.0f} kohm "
            f"(R + 1/gmf scaled by {ratio:.3f}), restores it and puts the floor {verdict(key + '_unity')}. "
            f"Doubling gmf R as well, to {2 * product:.1f}, puts the floor {verdict(key + '_gmf')}, and Af raised "
            f"to OSR on top of that puts it {verdict(key + '_osr')}.")
    lines += ["", text[0], "", text[1]]
    lines += [
        "",
        f"Doubling the second pole as well, to {2 * built['tt'].pole2_hz / 1e6:.2f} MHz at tt and "
        f"{2 * built['worst'].pole2_hz / 1e6:.2f} MHz at the least feedback gain, puts the floor "
        f"{verdict('tt_pole2')} at tt and {verdict('worst_pole2')} at the least feedback gain. The second pole is "
        "the DDA's own, set by its output load and the UGF of the feedback pair.",
    ]

    tt, worst = built["tt"], built["worst"]
    error = max(entry["floor_error"] for by_feedback in table.values() for entry in by_feedback.values())
    lines += [
        "",
        "The unity-gain frequency moves with the corner, because R and C move with it and gmf with the bias, so "
        "C can restore it at one corner only. gmf R doubles at the same R with twice gmf, or at the same gmf with "
        "R doubled and C halved, which is the 1 Mohm and 2 pF point of the area front. The next point on the front "
        "must therefore keep R + 1/gmf times C at Ts/G and raise gmf R where the floor must come back.",
        "",
        "The reference paper takes the loss from the leak to be small when A is near OSR or above (Section III.A). "
        f"The built Af is {20 * math.log10(tt.fb_gain):.1f} dB ({tt.fb_gain:.0f}) at tt and "
        f"{20 * math.log10(worst.fb_gain):.1f} dB ({worst.fb_gain:.0f}) at the least feedback gain, against OSR "
        f"= {OSR}. The leak moves the first noise-transfer zero from DC to the pole p1, and over a band B the noise "
        "then rises by 10 log10(1 + (5/3)(p1/B)^2), which is "
        f"{leak_loss_db(tt.pole_hz, band):.2f} dB at tt ({tt.pole_hz:.0f} Hz) and "
        f"{leak_loss_db(worst.pole_hz, band):.2f} dB at the least feedback gain ({worst.pole_hz:.0f} Hz). With Af at "
        f"OSR and the unity-gain frequency restored the pole is {GAIN * fs / (2 * math.pi * OSR):.0f} Hz and the rise "
        f"{leak_loss_db(GAIN * fs / (2 * math.pi * OSR), band):.2f} dB. "
        f"One standard error of a floor, from the scatter of its {len(FLOOR_LEVELS_DBFS) * len(FLOOR_PHASES)} runs, is "
        f"{error:.2f} dB at most, so the difference of two floors is known to about {math.sqrt(2) * error:.1f} dB. "
        + " ".join(osr_check(table, built, key, label, fs, error)
                   for key, label in (("tt", "At tt"), ("worst", "At the least feedback gain"))),
    ]
    return lines


def report(table: dict, inputs: dict, variant_list: list, recovery_list: list, run_name: str, seconds: float,
           workers: int, run_count: int, plot_name: str) -> str:
    fs = inputs["fs"]
    band = fs / (2 * OSR)
    tone_hz = TONE_BIN * fs / SAMPLES
    ideal = table["ideal"]
    spread = spread_db(figures(table, "ideal", "peak"))
    floor_spread = spread_db(figures(table, "ideal", "floor"))
    textbook = textbook_sqnr_db(0.0)
    ideal_floor = ideal[1]["floor"]
    peak_level, peak = ideal[1]["peak"]
    path = shown_path(inputs["path"])
    tt, worst = inputs["transfers"]["tt"], inputs["transfers"]["worst"]
    changes = moves(table)
    shown = [-50.0, -40.0, -30.0, -20.0, -10.0, -6.0, -4.0, -3.0, -2.0, -1.0, -0.5, 0.0]

    lines = [
        "# Loop model of the modulator",
        "",
        f"Written by `python -m {GENERATOR}` (`make loop`) from `{path}`, the values of {run_name}. Do not edit.",
        "",
        "The model is the second-order single-loop 1-bit modulator of the reference paper (Delta-Sigma Modulator "
        "based Compact Sensor Signal Acquisition Front-end System, Section III.A and III.B, Fig. 5 and equation 3). "
        f"A gain G = {GAIN:g} stands before each integrator, the quantizer has one bit, the DAC level of both stages "
        "is scaled by 1/N, and the input is scaled by 1/N too, so that the modulator sees the same level at every N. "
        f"The clock is fs = {fs / 1e6:g} MHz and the band {band:g} Hz (OSR {OSR}). The DAC level at N = 1 is "
        f"{DAC_V * 1e3:g} mV differential, the paper's full scale (Section V), so the feedback inputs stay within "
        "0.2 V to 0.4 V around a DAC common mode of 0.3 V.",
        "",
        "The first integrator is continuous in time. The model holds its transfer from the sensor input and from the "
        "DAC as a state-space system and steps it exactly over each clock period with both inputs held, which is the "
        "discrete-time equivalent for a non-return-to-zero DAC. With the ideal transfer 1/(sRC) and RC = Ts/G this "
        "gives equation 3 exactly. The second integrator is the ideal switched-capacitor stage of the next release "
        "and samples the first at every clock edge.",
        "",
        f"Each run settles for {SETTLE} clock periods and then records {SAMPLES} periods. The bit stream gets a Hann "
        f"window and an FFT of {SAMPLES} points, with bins of {fs / SAMPLES:.3f} Hz. The tone lies on bin {TONE_BIN} "
        f"({tone_hz:.1f} Hz, near the paper's 854.5 Hz), so its harmonics fall outside the band. The signal is bins "
        f"{TONE_BIN - TONE_HALF_WIDTH} to {TONE_BIN + TONE_HALF_WIDTH}, bins 0 to {DC_BINS - 1} (DC) are left out, and "
        f"the noise is every other bin up to bin {band_bins(SAMPLES)['edge']} ({band:g} Hz). A level in dBFS is the "
        "tone's amplitude against the full scale DAC_V / (n N) at the sensor input, where n = Ai/Af is the "
        "integrator's signal gain (n = 1 for the ideal integrator).",
        "",
        "One record's in-band noise is made of tones that move with the level, so the SQNR of one level scatters by "
        "one or two dB. The table therefore also gives the floor: the noise power averaged over the "
        f"{len(FLOOR_LEVELS_DBFS)} levels from {min(FLOOR_LEVELS_DBFS):g} dBFS to {max(FLOOR_LEVELS_DBFS):g} dBFS, "
        f"each run at {len(FLOOR_PHASES)} starting phases of the tone, and expressed as the S(Q)NR of a full-scale "
        "sine. The tables by level give the runs at the first phase. The loop counts as overloaded at a level where the second "
        f"integrator's state passes {STATE_LIMIT:g} times the DAC level, and the overload level is the highest level "
        "below the first one that does.",
        "",
        "## Ideal first integrator",
        "",
        "SQNR in dB:",
        "",
    ]
    lines += level_table(table, "ideal", shown)
    lines += [
        "",
        f"The spread of the peak SQNR over N is {spread:.2f} dB against the limit of {SPREAD_DB:g} dB, and the spread "
        f"of the floor {floor_spread:.2f} dB. With an ideal first integrator the loop is linear up to its quantizer, "
        "whose sign no scale moves, so every N gives the same bit stream.",
        "",
        "### Hand estimate",
        "",
        "A single-bit quantizer with levels of plus and minus one has a step D = 2 and an error power of "
        "D^2/12 = 1/3. With G = 0.5 before each integrator, a binary quantizer settles at a gain near 1/G^2 = 4, "
        "for which the noise transfer is (1 - z^-1)^2, so the loop behaves as the textbook second-order modulator. "
        "(Equation 4 of the paper takes a quantizer gain of one, which would put the noise 20 log10(1/G^2) = 12 dB "
        "higher.) Over the band the noise power is",
        "",
        "    (1/3) pi^4 / (5 OSR^5) = (1/3) (97.41 / 5) / 500^5 = 2.08e-13, or -126.8 dB,",
        "",
        "and a sine of amplitude A has the power A^2/2, so",
        "",
        f"    SQNR = 10 log10(1.5 A^2 5 OSR^5 / pi^4) = {textbook:.1f} dB + 20 log10(A).",
        "",
        f"The simulated floor is {ideal_floor:.1f} dB, {ideal_floor - textbook:+.1f} dB from the estimate. A factor "
        "of 2 in the noise power would move it by 3 dB. The peak SQNR is "
        f"{peak:.1f} dB at {peak_level:g} dBFS, where the estimate gives {textbook_sqnr_db(peak_level):.1f} dB. "
        f"The peak lies {textbook_sqnr_db(peak_level) - peak:.1f} dB under the estimate at its level because the noise "
        "rises as the quantizer input grows toward overload, which the linear estimate leaves out.",
        "",
        "## The built integrator in the loop",
        "",
        "The built integrator enters through figures of the extracted integrator, each from the sign-off run's "
        f"`{path}`. The transfer comes from the testbench `integ_ac`, which runs .ac on the extracted integrator "
        "from the feedback port and from the signal port with the clocks held, and fits both responses with two "
        "shared poles, the right-half-plane zero of the feedback path and the zero of the signal path.",
        "",
        "| Figure | tt | least feedback gain |",
        "|---|---|---|",
        f"| point | {inputs['points']['tt']} | {inputs['points']['worst']} |",
        f"| `dda_gain_feedback` (dda_ac) | {inputs['details']['tt']['dda_gain_fb_db']:.2f} dB "
        f"| {inputs['details']['worst']['dda_gain_fb_db']:.2f} dB |",
        f"| Af, feedback port of the integrator | {20 * math.log10(tt.fb_gain):.2f} dB "
        f"| {20 * math.log10(worst.fb_gain):.2f} dB |",
        f"| Ai, signal port of the integrator | {20 * math.log10(tt.sig_gain):.2f} dB "
        f"| {20 * math.log10(worst.sig_gain):.2f} dB |",
        f"| n = Ai/Af | {tt.n:.3f} | {worst.n:.3f} |",
        f"| n from dda_ac | {inputs['dda_n']['tt']:.3f} | {inputs['dda_n']['worst']:.3f} |",
        f"| pole | {tt.pole_hz:.1f} Hz | {worst.pole_hz:.1f} Hz |",
        f"| pole against 1/(2 pi (Af + 1) RC) | {tt.pole_hz * 2 * math.pi * (tt.fb_gain + 1) * inputs['rc_s']:.3f} "
        f"| {worst.pole_hz * 2 * math.pi * (worst.fb_gain + 1) * inputs['rc_s']:.3f} |",
        f"| right-half-plane zero of the feedback path | {tt.zero_hz / 1e3:.1f} kHz | {worst.zero_hz / 1e3:.1f} kHz |",
        f"| zero of the signal path | {tt.sig_zero_hz / 1e3:.1f} kHz | {worst.sig_zero_hz / 1e3:.1f} kHz |",
        f"| second pole | {tt.pole2_hz / 1e6:.2f} MHz | {worst.pole2_hz / 1e6:.2f} MHz |",
        f"| feed-through between the poles, Af p1/wz | {inputs['details']['tt']['feedthrough']:.3f} "
        f"| {inputs['details']['worst']['feedthrough']:.3f} |",
        f"| worst error of the fit | {inputs['details']['tt']['fit_error_db']:.2f} dB "
        f"| {inputs['details']['worst']['fit_error_db']:.2f} dB |",
        "",
        f"| Other figure | Value | Point |",
        "|---|---|---|",
        f"| `white_noise` (integ_noise), greatest | {inputs['white'][1]:.2f} nV/rtHz | {inputs['white'][0]} |",
        f"| `inband_noise` (chopped) | {inputs['chopped'][1]['value']:.3f} uV over {band:g} Hz, "
        f"{inputs['chopped'][1]['value'] * 1e3 / math.sqrt(band):.1f} nV/rtHz | {inputs['chopped'][0]} |",
        f"| output swing, narrowest negative side (integ_swing) | {inputs['swing']['low'][1]:.3f} V "
        f"| {inputs['swing']['low'][0]} |",
        f"| output swing, narrowest positive side (integ_swing) | {inputs['swing']['high'][1]:.3f} V "
        f"| {inputs['swing']['high'][0]} |",
        "",
        "The noise enters as one seeded white source at the sensor input, of the density given, and the swing as a "
        "clip of the first integrator's differential output at the end of each period. Each variant below adds one "
        "of these to the ideal loop, and the last adds them together. Without noise or clip every N gives the same "
        "bit stream, as the ideal loop shows, so the transfers alone run at N = 1 only.",
        "",
        "| Variant | N | floor | peak | at | overload |",
        "|---|---|---|---|---|---|",
    ]
    for variant in variant_list:
        for feedback, entry in sorted(table[variant.name].items()):
            overload = "none" if entry["overload"] is None else f"{entry['overload']:g} dBFS"
            lines.append(f"| {variant.label} | {feedback} | {entry['floor']:.1f} dB | {entry['peak'][1]:.1f} dB "
                         f"| {entry['peak'][0]:g} dBFS | {overload} |")
    lines += [
        "",
        "Against the ideal loop, the largest change over N:",
        "",
        "| Variant | floor | peak | overload level | moves the loop by more than 1 dB |",
        "|---|---|---|---|---|",
    ]
    for variant in variant_list[1:]:
        change = changes[variant.name]
        moved = [key for key in ("floor", "overload") if abs(change[key][1]) > MOVE_DB]
        lines.append(
            f"| {variant.label} | {change['floor'][1]:+.1f} dB (N = {change['floor'][0]}) "
            f"| {change['peak'][1]:+.1f} dB (N = {change['peak'][0]}) "
            f"| {change['overload'][1]:+.1f} dB (N = {change['overload'][0]}) | {', '.join(moved) if moved else 'no'} |")
    lines += [
        "",
    ]
    lines += moved_section(table, inputs, variant_list, changes)
    lines += ["", "## What recovers the floor", ""]
    lines += recovery_section(table, inputs, recovery_list)
    lines += [
        "",
        "## SNR against N and level",
        "",
        "SNR in dB with the white noise of integ_noise:",
        "",
    ]
    lines += level_table(table, "white", shown)
    lines += ["", "SNR in dB with the chopped in-band noise:", ""]
    lines += level_table(table, "chopped", shown)
    lines += ["", "SNR in dB of the built integrator (transfer at the least feedback gain, clip and chopped noise):", ""]
    lines += level_table(table, "built", shown)
    lines += ["", "## Range of N", ""]
    lines += range_section(table, tt.n)
    lines += [
        "",
        f"![Output spectra]({plot_name})",
        "",
        f"The model ran {run_count} runs of {SETTLE + SAMPLES} clock periods in {seconds:.1f} s on {workers} "
        f"{'process' if workers == 1 else 'processes'}.",
        "",
    ]
    return "\n".join(lines)


def shown_path(path: Path) -> str:
    """A path inside the project relative to its root, any other as given."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT.resolve()))
    except ValueError:
        return str(path)


def run_name(path: Path) -> str:
    """The sign-off run that wrote a values file, by its configuration and date."""
    path = Path(path)
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(path.stat().st_mtime))
    return f"the `signoff run signoff/integrator.toml` (`make signoff`) of {stamp}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description=__doc__)
    parser.add_argument("--design", default=str(ROOT / "designs" / "integrator.json"))
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff" / "integrator" / "spec" / "values.csv"))
    parser.add_argument("--report", default=str(ROOT / "doc" / "loop.md"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "loop_spectrum.png"))
    parser.add_argument("--run", help="words that name the sign-off run (default: its configuration and the file's date)")
    args = parser.parse_args(argv)

    # Read the design and the sign-off run's figures
    try:
        design = load(args.design)
        integrator = design["integrator"]
        inputs = read_inputs(Path(args.values), integrator["vicm_v"][0])
    except (DesignError, LoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    fs = integrator["fs_hz"]
    inputs["fs"] = fs
    inputs["rc_s"] = integrator["r_ohm"] * integrator["c_f"]

    # Run every variant at every N and level together
    inputs["r_ohm"], inputs["c_f"] = integrator["r_ohm"], integrator["c_f"]
    variant_list = variants(inputs, fs)

    # Without noise or clip every N gives the same bit stream, so only the
    # ideal loop, which shows it, runs at every N with them
    try:
        recovery_list = recoveries(inputs, fs)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    runs = [run for variant in variant_list for run in sweep([variant], feedbacks=feedbacks_of(variant))]
    runs += sweep(recovery_list, feedbacks=(1,))
    print(f"loop: {len(runs)} runs of {SETTLE + SAMPLES} clock periods, "
          f"{len(variant_list) + len(recovery_list)} variants")
    workers = len(os.sched_getaffinity(0))
    start = time.perf_counter()
    try:
        table = run_all(runs, fs, workers=workers)
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    seconds = time.perf_counter() - start

    # Print the figures by N
    for variant in variant_list + recovery_list:
        for feedback, entry in sorted(table[variant.name].items()):
            overload = "none" if entry["overload"] is None else f"{entry['overload']:g} dBFS"
            print(f"loop: {variant.name:12s} N = {feedback}  floor {entry['floor']:6.1f} dB  peak {entry['peak'][1]:6.1f} dB "
                  f"at {entry['peak'][0]:g} dBFS  overload {overload}")
    ideal_peaks = figures(table, "ideal", "peak")
    print(f"loop: ideal spread over N {spread_db(ideal_peaks):.2f} dB (limit {SPREAD_DB:g} dB)")

    # Write the report and the spectra
    report_path, plot_path = Path(args.report), Path(args.plot)
    plot(plot_path, variant_list, table, ("built", "ideal"), fs)
    text = report(table, inputs, variant_list, recovery_list, args.run or run_name(args.values), seconds, workers,
                  len(runs),
                  plot_path.name if plot_path.parent == report_path.parent else str(plot_path))
    report_path.write_text(text)
    print(f"loop: wrote {report_path} and {plot_path} in {seconds:.1f} s")

    miss = check_spread(ideal_peaks)
    if miss:
        print(f"loop: ideal first integrator: {miss}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
