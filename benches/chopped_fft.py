"""In-band noise of the chopped integrator from its transient record"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

BAND_HZ = 1e3
GRID_S = 1e-6
WAVE = "chopped_wave.txt"
DENSITY = "chopped_noise.txt"
WAVE_COLUMNS = ["time", "v(op,on)", "v(sig)"]
DENSITY_COLUMNS = ["frequency", "inoise_spectrum"]

# Share of an interval that a record may lack at its end
SHORT_END = 0.01

# A coherent tone leaves this share of its power in its own bin and the two beside it
TONE_SHARE = 0.999


class RecordError(RuntimeError):
    pass


def read_columns(path: Path, names: list) -> np.ndarray:
    """Numeric columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: not written")
    with path.open() as handle:
        header = handle.readline().split()
    if header != names:
        raise RecordError(f"{path}: expected the columns {' '.join(names)}, found '{' '.join(header)}'")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise RecordError(f"{path}: expected {len(names)} columns and two rows at least, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: the first column runs backwards")
    return data


def box_average(time: np.ndarray, value: np.ndarray, step: float) -> np.ndarray:
    """Mean of a piecewise-linear record over each whole interval of step from its start."""
    # The simulator saves from its first step past the start, so a record
    # may end a few nanoseconds short of its last interval, which then counts.
    count = int(np.floor((time[-1] - time[0]) / step + SHORT_END))
    if count < 2:
        raise RecordError(f"the record of {time[-1] - time[0]:g} s holds fewer than two intervals of {step:g} s")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    edges = time[0] + step * np.arange(count + 1)
    return np.diff(np.interp(edges, time, area)) / step


def spectrum(samples: np.ndarray, step: float) -> np.ndarray:
    """One-sided power density of a record, in units squared per hertz."""
    # Take no window. The tone is coherent and the band is white once chopped,
    # and unwindowed bins of white noise are independent, so 5 bins scatter about
    # as much as the 10 correlated bins of a Hann window over twice the record.
    count = len(samples)
    transform = np.fft.rfft(samples - np.mean(samples))
    density = 2 * np.abs(transform) ** 2 * step / count
    density[0] /= 2
    return density


def tone(input_density: np.ndarray, output_density: np.ndarray, bin_hz: float) -> tuple:
    """Frequency of the calibration tone and the gain from the input to the output at it."""
    index = int(np.argmax(input_density[1:])) + 1
    near = slice(index - 1, index + 2)
    share = np.sum(input_density[near]) / np.sum(input_density[1:])
    if share < TONE_SHARE:
        raise RecordError(f"the input tone near {index * bin_hz:g} Hz is not on a bin of the record "
                          f"({share:.4f} of its power around the bin)")
    gain = np.sqrt(np.sum(output_density[near]) / np.sum(input_density[near]))
    if not np.isfinite(gain) or gain <= 0:
        raise RecordError(f"no output at the tone ({index * bin_hz:g} Hz)")
    return index, float(gain)


def band_bins(bin_hz: float, band_hz: float = BAND_HZ) -> int:
    """Last bin of the band, which runs from bin 1."""
    last = int(np.floor(band_hz / bin_hz + 1e-6))
    if last < 1:
        raise RecordError(f"bins of {bin_hz:g} Hz are too coarse for a band of {band_hz:g} Hz")
    return last


def density_in_band(frequency: np.ndarray, density: np.ndarray, low: float, high: float) -> float:
    """Rms over low..high of a density sweep, interpolated on log scales."""
    if frequency[0] > low or frequency[-1] < high:
        raise RecordError(f"the density sweep {frequency[0]:g}..{frequency[-1]:g} Hz does not cover {low:g}..{high:g} Hz")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise RecordError("the density sweep holds a value that is not positive")
    grid = np.geomspace(low, high, 4001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def analyse(wave_path: Path, density_path: Path, step: float = GRID_S, band_hz: float = BAND_HZ) -> dict:
    data = read_columns(wave_path, WAVE_COLUMNS)
    time, output, tone_input = data[:, 0], data[:, 1], data[:, 2]

    # Average onto an even grid, which keeps the clock ripple out of the band
    output_samples = box_average(time, output, step)
    input_samples = box_average(time, tone_input, step)
    record = len(output_samples) * step
    bin_hz = 1 / record

    # Calibrate the gain at the tone, outside the band
    output_density = spectrum(output_samples, step)
    input_density = spectrum(input_samples, step)
    tone_bin, gain = tone(input_density, output_density, bin_hz)
    last = band_bins(bin_hz, band_hz)
    if tone_bin - 1 <= last:
        raise RecordError(f"the tone at {tone_bin * bin_hz:g} Hz lies in the band of {band_hz:g} Hz")

    # Refer the band to the input and integrate it
    inband = np.sqrt(np.sum(output_density[1:last + 1]) * bin_hz) / gain

    # Integrate the .noise density over the same band, each bin standing for its own width
    sweep = read_columns(density_path, DENSITY_COLUMNS)
    reference = density_in_band(sweep[:, 0], sweep[:, 1], 0.5 * bin_hz, (last + 0.5) * bin_hz)
    return {"record_s": record, "bin_hz": bin_hz, "band_bins": last, "tone_hz": tone_bin * bin_hz,
            "gain": gain, "inband_v": float(inband), "reference_v": reference}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the run (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("chopped_fft: no run folder; set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 1
    folder = Path(args.dir)

    # Read and analyse the record
    print(f"chopped_fft: reading {folder / WAVE}", flush=True)
    try:
        found = analyse(folder / WAVE, folder / DENSITY)
    except RecordError as error:
        print(f"chopped_fft: {error}", file=sys.stderr)
        return 1
    print(f"chopped_fft: {found['record_s'] * 1e3:g} ms record, {found['bin_hz']:g} Hz bins, "
          f"band of bins 1 to {found['band_bins']}, tone at {found['tone_hz']:g} Hz with gain {found['gain']:.4g}")
    print(f"inband_uv = {found['inband_v'] * 1e6:.4g}")
    print(f"noise_inband_uv = {found['reference_v'] * 1e6:.4g}")
    print(f"tone_gain = {found['gain']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
