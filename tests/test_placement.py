"""Common-centroid and interdigitated placement."""

import pytest

from biaswright.layout.placement import (
    DUMMY,
    PlacementError,
    centroids,
    check_centroid,
    common_centroid,
    interdigitate,
)


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_pair_centroids_coincide(units):
    pattern = common_centroid("A", "B", units)
    points = centroids(pattern)
    assert points["A"] == pytest.approx(points["B"])
    assert sum(row.count("A") for row in pattern) == units
    assert sum(row.count("B") for row in pattern) == units


def test_pair_is_abba_over_baab():
    assert common_centroid("A", "B", 4) == [
        [DUMMY, "A", "B", "B", "A", DUMMY],
        [DUMMY, "B", "A", "A", "B", DUMMY],
    ]


def test_dummies_at_both_ends():
    for row in common_centroid("A", "B", 6):
        assert row[0] == DUMMY and row[-1] == DUMMY


def test_pattern_one_unit_off_fails():
    pattern = common_centroid("A", "B", 4)
    shifted = [row[:] for row in pattern]
    shifted[0][1], shifted[0][2] = shifted[0][2], shifted[0][1]
    with pytest.raises(PlacementError, match="centroid"):
        check_centroid(shifted)


def test_missing_dummy_fails():
    pattern = [row[1:] for row in common_centroid("A", "B", 4)]
    with pytest.raises(PlacementError, match="dummies"):
        check_centroid(pattern)


def test_odd_units_fail():
    with pytest.raises(PlacementError, match="even"):
        common_centroid("A", "B", 3)


def test_empty_pattern_fails():
    with pytest.raises(PlacementError):
        check_centroid([])


def test_interdigitated_mirror_keeps_counts():
    counts = {"diode": 1, "bias_n": 1, "tail_i": 8, "tail_f": 2}
    row = interdigitate(counts)
    assert row[0] == DUMMY and row[-1] == DUMMY
    inner = row[1:-1]
    for name, count in counts.items():
        assert inner.count(name) == count
    assert inner == inner[::-1] or sum(c % 2 for c in counts.values()) > 1
    # the tail_f units stand apart, not side by side
    positions = [i for i, name in enumerate(inner) if name == "tail_f"]
    assert positions[1] - positions[0] > 1


def test_interdigitate_refuses_zero_units():
    with pytest.raises(PlacementError):
        interdigitate({"a": 0, "b": 2})
