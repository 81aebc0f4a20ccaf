"""Common-centroid and interdigitated placement."""

import pytest

from biaswright.layout.placement import (
    DUMMY,
    PlacementError,
    capacitor_array,
    centroids,
    check_centroid,
    common_centroid,
    interdigitate,
    interleave,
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


def test_capacitor_array_shares_one_centroid():
    pattern = capacitor_array("CP", "CN", 16, 8)
    assert len(pattern) == 4 and all(len(row) == 8 for row in pattern)
    points = centroids(pattern)
    assert points["CP"] == pytest.approx(points["CN"])
    assert sum(row.count("CP") for row in pattern) == 16
    assert DUMMY not in {name for row in pattern for name in row}


def test_capacitor_array_edges_are_shared_evenly():
    pattern = capacitor_array("CP", "CN", 16, 8)
    edge = [name for index, row in enumerate(pattern) for position, name in enumerate(row)
            if index in (0, len(pattern) - 1) or position in (0, len(row) - 1)]
    assert edge.count("CP") == edge.count("CN")


@pytest.mark.parametrize("units, columns", [(15, 8), (16, 6), (16, 12), (2, 2)])
def test_capacitor_array_refuses_uneven_shapes(units, columns):
    with pytest.raises(PlacementError):
        capacitor_array("CP", "CN", units, columns)


def test_array_pattern_off_by_one_swap_fails():
    pattern = capacitor_array("CP", "CN", 8, 4)
    pattern[0][0], pattern[0][1] = pattern[0][1], pattern[0][0]
    with pytest.raises(PlacementError, match="centroid"):
        check_centroid(pattern, dummy_ends=False)


def test_interleaved_strings_alternate_abba():
    row = interleave("RP", "RN", 4)
    assert row == [DUMMY, "RP", "RN", "RN", "RP", "RP", "RN", "RN", "RP", DUMMY]
    points = centroids([row])
    assert points["RP"] == pytest.approx(points["RN"])


@pytest.mark.parametrize("segments", [0, 1, 3])
def test_interleave_refuses_odd_segments(segments):
    with pytest.raises(PlacementError, match="even"):
        interleave("RP", "RN", segments)


def test_interleave_order_of_names_does_not_matter():
    first = interleave("RP", "RN", 8)
    second = interleave("RN", "RP", 8)
    assert first[1:-1] == [("RN" if name == "RP" else "RP") for name in second[1:-1]]
