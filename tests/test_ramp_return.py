"""Brown-out monitor: figures of the supply's return after an interruption"""

import sys

import numpy as np
import pytest

from biaswright import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import ramp_return_trips  # noqa: E402

# power-up, hold, drop over 1 us, 5 us off and a return over 20 us, in us
CORNERS_US = [0, 50, 100, 101, 106, 126, 146]
CORNERS_V = [0, 1.3, 1.3, 0, 0, 1.3, 1.3]


def record(releases, times=CORNERS_US, levels=CORNERS_V, points=14601):
    """Supply and output, with por_n released inside each (start, end) window of time in us."""
    time = np.linspace(0, times[-1], points)
    supply = np.interp(time, times, levels)
    released = np.zeros_like(time, dtype=bool)
    for start, end in releases:
        released |= (time >= start) & (time <= end)
    return np.column_stack([time * 1e-6, supply, np.where(released, supply, 0.0)])


def at_supply(level, rising_from_us=106):
    """Time in us at which the return reaches this supply."""
    return rising_from_us + 20 * level / 1.3


def test_release_on_the_return_is_the_figure():
    data = record([(45, 100.3), (at_supply(1.13), 146)])
    found = ramp_return_trips.figures(data)
    assert found["lowest_release_v"] == pytest.approx(1.13, abs=0.002)


@pytest.mark.parametrize("level", [1.066, 1.068])
def test_release_either_side_of_the_limit_is_reported_as_it_is(level):
    data = record([(45, 100.3), (at_supply(level), 146)])
    found = ramp_return_trips.figures(data)
    assert found["lowest_release_v"] == pytest.approx(level, abs=0.001)


def test_early_release_of_the_power_up_is_not_judged():
    data = record([(20, 100.3), (at_supply(1.13), 146)])
    found = ramp_return_trips.figures(data)
    assert found["lowest_release_v"] == pytest.approx(1.13, abs=0.002)


def test_short_false_release_on_the_return_is_the_lowest():
    data = record([(45, 100.3), (at_supply(0.80), at_supply(0.85)), (at_supply(1.13), 146)])
    found = ramp_return_trips.figures(data)
    assert found["lowest_release_v"] == pytest.approx(0.80, abs=0.002)


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_lowest_release_in_either_order(order):
    # The return overshoots to 1.3 V and settles at 1.1 V; por_n is released
    # either low on the way up or low after the overshoot
    times = CORNERS_US[:6] + [136, 146]
    levels = CORNERS_V[:6] + [1.1, 1.1]
    if order == "low_first":
        releases = [(45, 100.3), (at_supply(1.08), 146)]
    else:
        releases = [(45, 100.3), (at_supply(1.25), 146)]
    found = ramp_return_trips.figures(record(releases, times, levels))
    expected = 1.08 if order == "low_first" else 1.1
    assert found["lowest_release_v"] == pytest.approx(expected, abs=0.002)


def test_output_below_a_tenth_of_a_volt_is_not_judged():
    data = record([(45, 100.3)])
    low = data[:, 1] < 0.1
    data[low, 2] = data[low, 1]
    data[data[:, 0] > at_supply(1.13) * 1e-6, 2] = data[data[:, 0] > at_supply(1.13) * 1e-6, 1]
    found = ramp_return_trips.figures(data)
    assert found["lowest_release_v"] >= 1.1


def test_return_that_never_releases_gives_no_figure():
    found = ramp_return_trips.figures(record([(45, 100.3)]))
    assert "lowest_release_v" not in found


def test_record_without_a_drop_fails():
    data = record([(45, 146)], times=[0, 50, 146], levels=[0, 1.3, 1.3])
    with pytest.raises(ramp_return_trips.RecordError, match="never drops"):
        ramp_return_trips.figures(data)


def test_record_that_ends_off_fails():
    data = record([(45, 100.3)], times=[0, 50, 100, 101, 110], levels=[0, 1.3, 1.3, 0, 0])
    with pytest.raises(ramp_return_trips.RecordError, match="does not come back"):
        ramp_return_trips.figures(data)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "ramp_return_wave.txt").write_text("time v(vdd) v(por_n)\n0 0 x\n")
    assert ramp_return_trips.main(["--dir", str(tmp_path)]) == 1


def test_missing_record_fails(tmp_path):
    assert ramp_return_trips.main(["--dir", str(tmp_path)]) == 1


def test_record_prints_the_figure(tmp_path, capsys):
    data = record([(45, 100.3), (at_supply(1.13), 146)])
    lines = ["time v(vdd) v(por_n)"] + [" ".join(f"{value:.6e}" for value in row) for row in data]
    (tmp_path / "ramp_return_wave.txt").write_text("\n".join(lines) + "\n")
    assert ramp_return_trips.main(["--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("lowest_release_v = 1.13")
