"""Chopped noise post script tests"""

import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from biaswright import ROOT

SCRIPT = ROOT / "benches" / "chopped_fft.py"

spec = importlib.util.spec_from_file_location("chopped_fft", SCRIPT)
chopped_fft = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chopped_fft)

RECORD_S = 5e-3
START_S = 200e-6
STEP_S = 1e-6
SEEDS = range(1, 49)
TONE_HZ = 2e3
TONE_V = 200e-6
WHITE_V2_HZ = (40e-9) ** 2
NOISE_LIMIT_HZ = 50e3


def band_power(white: float, flicker: float, low: float, high: float) -> float:
    return white * (high - low) + flicker * math.log(high / low)


def assert_close(found: float, expected: float, tolerance: float):
    assert abs(found / expected - 1) <= tolerance, f"{found:.4g} against {expected:.4g}"


def write_record(folder, white=WHITE_V2_HZ, flicker=0.0, gain=4.0, tone_hz=TONE_HZ, seed=1):
    """Output and tone columns as wrdata writes them, with noise of a known density and random phases."""
    count = int(round(RECORD_S / STEP_S))
    time = START_S + STEP_S * np.arange(count + 1)
    frequency = np.fft.rfftfreq(count, STEP_S)
    density = np.zeros_like(frequency)
    inside = (frequency > 0) & (frequency < NOISE_LIMIT_HZ)
    density[inside] = white + flicker / frequency[inside]
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(frequency))
    spectrum = count * np.sqrt(density / (2 * RECORD_S)) * np.exp(1j * phases)
    noise = np.fft.irfft(spectrum, count)
    noise = np.append(noise, noise[0])
    tone = TONE_V * np.sin(2 * np.pi * tone_hz * time)
    data = np.column_stack([time, gain * (tone + noise), tone])
    np.savetxt(folder / chopped_fft.WAVE, data, fmt="%.10e", header=" ".join(chopped_fft.WAVE_COLUMNS), comments="")


def write_density(folder, white=WHITE_V2_HZ, flicker=0.0, low=10.0, high=10e6):
    frequency = np.geomspace(low, high, 121)
    density = np.sqrt(white + flicker / frequency)
    np.savetxt(folder / chopped_fft.DENSITY, np.column_stack([frequency, density]), fmt="%.10e",
               header=" ".join(chopped_fft.DENSITY_COLUMNS), comments="")


def expected_band(white, flicker) -> float:
    bin_hz = 1 / RECORD_S
    last = int(round(chopped_fft.BAND_HZ / bin_hz))
    return math.sqrt(band_power(white, flicker, 0.5 * bin_hz, (last + 0.5) * bin_hz))


@pytest.fixture
def run(tmp_path):
    def analyse(**options):
        density = {key: options[key] for key in ("white", "flicker") if key in options}
        write_record(tmp_path, **options)
        write_density(tmp_path, **density)
        return chopped_fft.analyse(tmp_path / chopped_fft.WAVE, tmp_path / chopped_fft.DENSITY)
    return analyse


def mean_band(run, **options) -> float:
    """Rms in the band over many records, since one record of five bins scatters by about 22 %."""
    power = [run(seed=seed, **options)["inband_v"] ** 2 for seed in SEEDS]
    found = math.sqrt(np.mean(power))
    print(f"in band over {len(power)} records {found * 1e6:.4f} uV, single records "
          f"{math.sqrt(min(power)) * 1e6:.3f} to {math.sqrt(max(power)) * 1e6:.3f} uV")
    return found


def test_white_records_give_band_rms(run):
    assert_close(mean_band(run, white=WHITE_V2_HZ), expected_band(WHITE_V2_HZ, 0.0), 0.04)


def test_white_and_flicker_records_give_band_rms(run):
    flicker = 300 * WHITE_V2_HZ
    assert_close(mean_band(run, white=WHITE_V2_HZ, flicker=flicker), expected_band(WHITE_V2_HZ, flicker), 0.05)


def test_white_records_scatter_as_independent_bins():
    count = int(round(RECORD_S / STEP_S))
    bins = chopped_fft.band_bins(1 / RECORD_S)
    generator = np.random.default_rng(7)
    power = []
    for _ in range(400):
        samples = generator.normal(0.0, math.sqrt(WHITE_V2_HZ / (2 * STEP_S)), count)
        power.append(np.sum(chopped_fft.spectrum(samples, STEP_S)[1:bins + 1]) / RECORD_S)
    mean, spread = np.mean(power), np.std(power) / np.mean(power)
    print(f"band power over {len(power)} records {mean / WHITE_V2_HZ:.1f} Hz times the density, "
          f"spread {spread:.3f}, {math.sqrt(1 / bins):.3f} for {bins} independent bins")
    assert mean == pytest.approx(WHITE_V2_HZ * bins / RECORD_S, rel=0.05)
    assert spread == pytest.approx(math.sqrt(1 / bins), rel=0.15)


def test_coherent_tone_stays_in_its_bin():
    count = int(round(RECORD_S / STEP_S))
    time = STEP_S * np.arange(count)
    density = chopped_fft.spectrum(np.sin(2 * np.pi * TONE_HZ * time), STEP_S)
    index = int(round(TONE_HZ * RECORD_S))
    share = density[index] / np.sum(density)
    print(f"tone bin {index} holds {share:.9f} of the power")
    assert share > 1 - 1e-9
    assert np.sum(density) / RECORD_S == pytest.approx(0.5, rel=1e-9)


def test_density_sweep_is_integrated_over_the_band(run):
    flicker = 20e3 * WHITE_V2_HZ
    found = run(white=WHITE_V2_HZ, flicker=flicker)
    print(f".noise in band {found['reference_v'] * 1e6:.4f} uV")
    assert_close(found["reference_v"], expected_band(WHITE_V2_HZ, flicker), 0.005)


def test_tone_sets_the_referral(run):
    low, high = run(gain=0.5), run(gain=3.7)
    print(f"gains {low['gain']:.4f} and {high['gain']:.4f}, in band {low['inband_v'] * 1e6:.4f} "
          f"and {high['inband_v'] * 1e6:.4f} uV")
    assert_close(low["gain"], 0.5, 0.01)
    assert_close(high["gain"], 3.7, 0.01)
    assert low["tone_hz"] == pytest.approx(TONE_HZ)
    assert_close(high["inband_v"], low["inband_v"], 0.002)


def test_referral_off_by_two_is_caught(run, monkeypatch):
    right = run(gain=3.7)
    measure = chopped_fft.tone
    monkeypatch.setattr(chopped_fft, "tone", lambda *args: (measure(*args)[0], 2 * measure(*args)[1]))
    wrong = run(gain=3.7)
    print(f"in band {right['inband_v'] * 1e6:.4f} uV, with the gain doubled {wrong['inband_v'] * 1e6:.4f} uV")
    with pytest.raises(AssertionError):
        assert_close(wrong["inband_v"], right["inband_v"], 0.03)


def test_tone_off_a_bin_fails(run):
    with pytest.raises(chopped_fft.RecordError, match="not on a bin"):
        run(tone_hz=TONE_HZ + 37)


@pytest.mark.parametrize("tone_hz", [600.0, 1200.0])
def test_tone_in_or_next_to_the_band_fails(run, tone_hz):
    with pytest.raises(chopped_fft.RecordError, match="lies in the band"):
        run(tone_hz=tone_hz)


def test_tone_two_bins_past_the_band_is_taken(run):
    found = run(tone_hz=1400.0)
    assert found["tone_hz"] == pytest.approx(1400.0)


@pytest.mark.parametrize("band_hz, last", [(1000.0, 10), (999.0, 9), (1099.0, 10), (100.0, 1)])
def test_band_ends_on_the_last_whole_bin(band_hz, last):
    assert chopped_fft.band_bins(100.0, band_hz) == last


def test_band_narrower_than_a_bin_fails():
    with pytest.raises(chopped_fft.RecordError, match="too coarse"):
        chopped_fft.band_bins(100.0, 99.0)


def test_box_average_of_a_ramp_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.4, 1.0, 1.3, 2.0, 2.05])
    averages = chopped_fft.box_average(time, 3 * time, 1.0)
    assert averages == pytest.approx([1.5, 4.5])


@pytest.mark.parametrize("end, count", [(3.0, 3), (2.995, 3), (2.98, 2)])
def test_record_a_little_short_keeps_its_last_interval(end, count):
    time = np.linspace(0.0, end, 41)
    averages = chopped_fft.box_average(time, np.ones_like(time), 1.0)
    print(f"record of {end:g} s gives {len(averages)} intervals")
    assert len(averages) == count


def test_record_started_late_gives_whole_bins(tmp_path):
    write_record(tmp_path)
    write_density(tmp_path)
    wave = tmp_path / chopped_fft.WAVE
    data = np.loadtxt(wave, skiprows=1)
    data[0, 0] += 6e-9
    np.savetxt(wave, data, fmt="%.12e", header=" ".join(chopped_fft.WAVE_COLUMNS), comments="")
    found = chopped_fft.analyse(wave, tmp_path / chopped_fft.DENSITY)
    assert found["bin_hz"] == pytest.approx(200.0)
    assert found["band_bins"] == 5


def test_sweep_that_misses_the_band_edge_fails(tmp_path):
    write_record(tmp_path)
    write_density(tmp_path, low=120.0)
    with pytest.raises(chopped_fft.RecordError, match="does not cover"):
        chopped_fft.analyse(tmp_path / chopped_fft.WAVE, tmp_path / chopped_fft.DENSITY)


def garble(path, how):
    lines = path.read_text().splitlines(keepends=True)
    if how == "header":
        lines[0] = "time v(op) v(sig)\n"
    elif how == "text":
        lines[500] = "1.0e-3 overflow 0.0\n"
    elif how == "nan":
        lines[500] = "1.0e-3 nan 0.0\n"
    elif how == "columns":
        lines = [lines[0]] + [" ".join(line.split()[:2]) + "\n" for line in lines[1:]]
    elif how == "backwards":
        lines[400], lines[401] = lines[401], lines[400]
    elif how == "short":
        lines = lines[:2]
    elif how == "empty":
        lines = []
    path.write_text("".join(lines))


def run_main(folder, capsys):
    status = chopped_fft.main(["--dir", str(folder)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out


def test_clean_run_prints_the_figures(tmp_path, capsys):
    write_record(tmp_path)
    write_density(tmp_path)
    status, out = run_main(tmp_path, capsys)
    assert status == 0
    assert "inband_uv = " in out and "noise_inband_uv = " in out


@pytest.mark.parametrize("how", ["missing", "header", "text", "nan", "columns", "backwards", "short", "empty"])
def test_broken_wave_fails_without_a_figure(tmp_path, capsys, how):
    write_record(tmp_path)
    write_density(tmp_path)
    wave = tmp_path / chopped_fft.WAVE
    if how == "missing":
        wave.unlink()
    else:
        garble(wave, how)
    status, out = run_main(tmp_path, capsys)
    assert status == 1
    assert "inband_uv" not in out


def test_missing_density_fails_without_a_figure(tmp_path, capsys):
    write_record(tmp_path)
    status, out = run_main(tmp_path, capsys)
    assert status == 1
    assert "inband_uv" not in out


def test_script_reads_the_signoff_folder(tmp_path):
    write_record(tmp_path)
    write_density(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "inband_uv = " in done.stdout


def test_script_without_a_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=environment)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "inband_uv" not in done.stdout
