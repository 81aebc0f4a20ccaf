"""Integrator gains and output common mode with the clocks running"""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from biaswright import ROOT, kit, outputs, spice
from biaswright.design import DesignError, load
from biaswright.sizing import model

GENERATOR = "biaswright.gain_check"
TEMPLATE = "benches/checks/gain_check.spice.j2"
LIMITS = ROOT / "signoff" / "integrator.limits.toml"

# Clocks
EDGE_S = 2e-9
STEP_S = 20e-9

# Gain runs at tt: differential steps that keep each output within its swing
GAIN_STOP_S = 2e-3
SIGNAL_V = 50e-6
FEEDBACK_V = 250e-6
FIT_START_S = 20e-6
GAIN_POINT = {"temp": 27.0, "vdd": 1.2}

# Common-mode runs at every point
CM_STOP_S = 60e-6
CM_PERIODS = 5

# Agreement that the report holds the transients to
GAIN_TOLERANCE_DB = 1.0
WEIGHT_TOLERANCE = 0.10
CM_TOLERANCE_V = 0.03


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    name: str
    point: model.Point
    signal_v: float
    feedback_v: float
    stop_s: float
    chopped: bool = True


@dataclass(frozen=True)
class Task:
    job: Job
    deck: Path
    period: float

    def __str__(self):
        return f"{self.job.name} at {self.job.point.where()}"


def clocks(period: float, vdd: float, edge: float = EDGE_S) -> dict:
    """Pulse arguments: ph1 high from the start, ph2 in the second half, chop edges mid-phase."""
    def text(values):
        return " ".join(f"{value:g}" for value in values)

    return {
        "ph1": text([vdd, 0, 0.45 * period, edge, edge, 0.55 * period - 2 * edge, period]),
        "ph2": text([0, vdd, 0.5 * period, edge, edge, 0.45 * period - edge, period]),
        "chop": text([vdd, 0, 0.225 * period, edge, edge, 0.5 * period - edge, period]),
    }


def read_wave(path: Path) -> dict:
    """Time and the four probed voltages from wrdata's pairs of columns."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no waveform was written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CheckError(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != 8 or data.shape[0] < 2:
        raise CheckError(f"{path}: expected 8 columns and two rows at least, found {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise CheckError(f"{path}: time runs backwards")
    return {"time": time, "op": data[:, 1], "on": data[:, 3], "cmfb": data[:, 5], "vbn": data[:, 7]}


def period_means(time: np.ndarray, value: np.ndarray, period: float, start: float = 0.0):
    """Mean over each whole period from start on, on the simulator's uneven time steps."""
    edges = np.arange(start, time[-1] + 1e-15, period)
    if len(edges) < 2:
        raise CheckError(f"the record of {time[-1]:g} s holds no whole period of {period:g} s after {start:g} s")
    centres, means = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        grid = np.linspace(low, high, 201)
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / (high - low))
        centres.append(0.5 * (low + high))
    return np.array(centres), np.array(means)


def settled(time: np.ndarray, value: np.ndarray) -> tuple[float, float]:
    """Final value and time constant of a + b exp(-t/tau) fitted to a record."""
    span = time[-1] - time[0]
    if span <= 0:
        raise CheckError("the record is empty")

    def curve(t, final, step, tau):
        return final + step * np.exp(-(t - time[0]) / tau)

    guess = (value[-1], value[0] - value[-1], span / 3)
    try:
        (final, step, tau), _ = curve_fit(curve, time, value, p0=guess, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise CheckError(f"no exponential fits the record ({error})") from None
    scale = max(np.ptp(value), 1e-9)
    residual = np.max(np.abs(curve(time, final, step, tau) - value))
    if not tau > 0 or residual > 0.02 * scale + 1e-7:
        raise CheckError(f"the record is no single exponential (tau {tau:g} s, worst residual {residual:g} V)")
    # A record much shorter than its time constant leaves the final value undecided
    if tau > 5 * span and abs(step) > 0.05 * max(abs(final), scale):
        raise CheckError(f"the time constant {tau:g} s is far beyond the record of {span:g} s")
    return float(final), float(tau)


def jobs(limits: model.Limits, vicms: list) -> list:
    typical = limits.corners["tt"]
    listed = []
    for vicm in vicms:
        point = model.Point("tt", typical["process"], GAIN_POINT["temp"], GAIN_POINT["vdd"], vicm)
        for case, signal, feedback in (("base", 0.0, 0.0), ("signal", SIGNAL_V, 0.0), ("feedback", 0.0, FEEDBACK_V)):
            listed.append(Job(f"gain_{case}_{vicm:g}", point, signal, feedback, GAIN_STOP_S))
        # The same signal gain with the choppers held, which leaves the CMFB's load alone
        for case, signal in (("base", 0.0), ("signal", SIGNAL_V)):
            listed.append(Job(f"held_{case}_{vicm:g}", point, signal, 0.0, GAIN_STOP_S, chopped=False))
    for index, point in enumerate(limits.points):
        listed.append(Job(f"cm_{index:02d}", point, 0.0, 0.0, CM_STOP_S))
    return listed


def render(job: Job, design: dict, netlists: Path, folder: Path) -> Path:
    point = job.point
    text = spice.environment().get_template(TEMPLATE).render(
        generator=GENERATOR, source="designs/integrator.json", models=str(kit.models_dir()),
        netlists=str(Path(netlists).resolve()), process=point.process, res=point.res, cap=point.cap,
        temp=point.temp, vdd=point.vdd, vicm=point.vicm, ibias_a=design["dda"]["ibias_a"],
        signal_v=job.signal_v, feedback_v=job.feedback_v, chopped=job.chopped, clocks=clocks(1 / design["integrator"]["fs_hz"], point.vdd),
        step=STEP_S, stop=job.stop_s, output="wave.txt",
    )
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "gain_check.spice"
    deck.write_text(text)
    return deck


def simulate(task: Task) -> dict:
    job, deck, period = task.job, task.deck, task.period
    spice.run(deck)

    # A transient that had to ramp into its start has no DC state to settle from
    log = deck.with_suffix(".log").read_text(errors="replace")
    if "source stepping failed" in log:
        raise CheckError(f"{deck}: the operating point failed; see {deck.with_suffix('.log')}")
    wave = read_wave(deck.parent / "wave.txt")
    differential = wave["op"] - wave["on"]
    common = 0.5 * (wave["op"] + wave["on"])
    centres, means = period_means(wave["time"], differential, period, FIT_START_S)
    _, cm = period_means(wave["time"], common, period, FIT_START_S)
    result = {"job": job, "cm_v": float(np.mean(cm[-CM_PERIODS:])), "static_v": float(differential[0])}
    if job.stop_s == GAIN_STOP_S:
        result["final_v"], result["tau_s"] = settled(centres, means)
    return result


def read_values(path: Path) -> dict:
    """Figures of a sign-off run by row and point."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no values of a dda_ac run; run signoff first")
    values = {}
    with path.open() as handle:
        for row in csv.reader(handle):
            if len(row) < 3:
                raise CheckError(f"{path}: malformed line {row}")
            try:
                values[(row[0], row[1])] = float(row[2])
            except ValueError:
                continue
    return values


def gains(results: dict, vicm: float) -> dict:
    """Signal and feedback DC gains and their ratio from the runs at one common mode."""
    base = results[f"gain_base_{vicm:g}"]
    signal = results[f"gain_signal_{vicm:g}"]
    feedback = results[f"gain_feedback_{vicm:g}"]
    ai = (signal["final_v"] - base["final_v"]) / SIGNAL_V
    af = (base["final_v"] - feedback["final_v"]) / FEEDBACK_V
    static = (signal["static_v"] - base["static_v"]) / SIGNAL_V
    held = (results[f"held_signal_{vicm:g}"]["final_v"] - results[f"held_base_{vicm:g}"]["final_v"]) / SIGNAL_V
    if not (ai > 0 and af > 0 and held > 0):
        raise CheckError(f"vicm {vicm:g} V: a gain has the wrong sign (Ai {ai:g}, Af {af:g}, Ai held {held:g})")
    return {"ai_db": 20 * math.log10(ai), "af_db": 20 * math.log10(af), "weight": ai / af,
            "static_db": 20 * math.log10(static), "held_db": 20 * math.log10(held), "tau_s": signal["tau_s"]}


def compare(measured: dict, gain_db: float, gain_fb_db: float) -> list[str]:
    """Misses of the transient against dda_ac at one point."""
    misses = []
    if abs(measured["ai_db"] - gain_db) > GAIN_TOLERANCE_DB:
        misses.append(f"Ai {measured['ai_db']:.2f} dB against {gain_db:.2f} dB in dda_ac")
    n = 10 ** ((gain_db - gain_fb_db) / 20)
    if abs(measured["weight"] / n - 1) > WEIGHT_TOLERANCE:
        misses.append(f"weight {measured['weight']:.3f} against n = {n:.3f}")
    return misses


def worst_cm(entries: list) -> tuple:
    """The point whose output common mode lies furthest from vcm."""
    return max(entries, key=lambda entry: abs(entry[1]))


def report(results: dict, values: dict, values_path: Path, vicms: list, cm_entries: list, design: dict) -> tuple[str, int]:
    lines = [
        "# Gain check with the clocks running",
        "",
        f"Written by `python -m {GENERATOR}` from `designs/integrator.json` and `{values_path}`. Do not edit.",
        "",
        "The integrator is simulated at tt, 27 C and 1.2 V with the choppers and the CMFB clocked at fs. "
        "Each run starts from the operating point with the clocks held and settles as a single exponential, "
        "whose final value is fitted to the output averaged over each clock period. Three runs at each "
        f"input common mode give the DC gain from the signal input ({SIGNAL_V * 1e6:g} uV step), the DC gain from "
        f"the feedback input ({FEEDBACK_V * 1e6:g} uV step) and their ratio, the weight of the signal input against "
        "the feedback input. Two more runs repeat the signal gain with the CMFB clocked and the choppers held, "
        "which separates the CMFB's load from the choppers' share. The figures are compared with `dda_ac` at the "
        "same point, whose gain carries the CMFB's switched load as the resistor 1/(fs Cs) and whose ratio of gains "
        f"is n = gmi/gmf. The tolerance is {GAIN_TOLERANCE_DB:g} dB on Ai with every clock running and "
        f"{WEIGHT_TOLERANCE:.0%} on the weight.",
        "",
        "| vicm | Ai clocked | Ai, choppers held | Ai, clocks held | Ai in dda_ac | Af clocked | Af in dda_ac "
        "| weight | n | settling | state |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    misses = 0
    for vicm in vicms:
        where = f"tt temp={GAIN_POINT['temp']:g} vdd={GAIN_POINT['vdd']:g} vicm={vicm:g}"
        try:
            gain_db = values[("dda_gain", where)]
            gain_fb_db = values[("dda_gain_feedback", where)]
        except KeyError:
            raise CheckError(f"{values_path}: no dda_gain or dda_gain_feedback at {where}") from None
        measured = gains(results, vicm)
        found = compare(measured, gain_db, gain_fb_db)
        misses += len(found)
        n = 10 ** ((gain_db - gain_fb_db) / 20)
        lines.append(
            f"| {vicm:g} V | {measured['ai_db']:.2f} dB | {measured['held_db']:.2f} dB | {measured['static_db']:.2f} dB "
            f"| {gain_db:.2f} dB | {measured['af_db']:.2f} dB | {gain_fb_db:.2f} dB | {measured['weight']:.3f} | {n:.3f} "
            f"| {measured['tau_s'] * 1e6:.0f} us | {'; '.join(found) if found else 'agrees'} |")

    # Output common mode at every point
    where, offset = worst_cm(cm_entries)
    outside = sum(abs(entry[1]) > CM_TOLERANCE_V for entry in cm_entries)
    state = "within" if abs(offset) <= CM_TOLERANCE_V else "outside"
    misses += state == "outside"
    lines += [
        "",
        "## Output common mode",
        "",
        f"The CMFB charges Cs to the level `vbn` that the DDA's replica of a top source makes. At each of the "
        f"{len(cm_entries)} points of the specification, with the clocks running and both inputs at rest, the output "
        f"common mode is read over the last {CM_PERIODS} clock periods of a {CM_STOP_S * 1e6:g} us run. It lies "
        f"{min(entry[1] for entry in cm_entries) * 1e3:+.1f} mV to {max(entry[1] for entry in cm_entries) * 1e3:+.1f} mV "
        f"from `vcm`, at worst {offset * 1e3:+.1f} mV at {where}, {state} the {CM_TOLERANCE_V * 1e3:g} mV that the "
        f"output swing allows. {outside} of the {len(cm_entries)} points lie outside it.",
    ]
    return "\n".join(lines) + "\n", misses


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description=__doc__)
    parser.add_argument("--design", default=str(ROOT / "designs" / "integrator.json"))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("--values", default="build/signoff/integrator.sim.dda_ac/spec/values.csv")
    parser.add_argument("--runs", default=str(ROOT / "build" / "gain_check"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "gain_check.md"))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)

    try:
        design = load(args.design)
        # Refuse netlists made from another design
        for name in ("dda.spice", "integrator.spice"):
            outputs.check(Path(args.netlists) / name, args.design)
        limits = model.read_limits(LIMITS)
        values = read_values(ROOT / args.values)
    except (DesignError, model.ModelError, CheckError, outputs.OutputError) as error:
        print(f"gain_check: {error}", file=sys.stderr)
        return 1
    vicms = design["integrator"]["vicm_v"]
    period = 1 / design["integrator"]["fs_hz"]

    # Render and run every deck, one folder a run
    listed = jobs(limits, vicms)
    tasks = [Task(job, render(job, design, Path(args.netlists), Path(args.runs) / job.name), period) for job in listed]
    try:
        done = spice.run_all(simulate, tasks, spice.executor(args.workers), label="gain_check")
    except (spice.SpiceError, CheckError) as error:
        print(f"gain_check: {error}", file=sys.stderr)
        return 1
    results = {entry["job"].name: entry for entry in done}
    cm_entries = [(entry["job"].point.where(), entry["cm_v"] - entry["job"].point.vdd / 2)
                  for entry in done if entry["job"].name.startswith("cm_")]

    try:
        text, misses = report(results, values, Path(args.values), vicms, cm_entries, design)
    except CheckError as error:
        print(f"gain_check: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    print(f"gain_check: wrote {args.out}, {misses} misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
