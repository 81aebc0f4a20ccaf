"""Common-centroid and interdigitated placement."""

import pytest

from biaswright.layout.placement import (
    DUMMY,
    PlacementError,
    array_columns,
    capacitor_array,
    centroids,
    check_centroid,
    common_centroid,
    fold,
    interdigitate,
    interleave,
    interleave_rows,
    string_rows,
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


@pytest.mark.parametrize("units, columns", [(15, 8), (16, 6), (16, 12), (1, 2), (4, 3), (3, 2), (4, 0)])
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


@pytest.mark.parametrize("units, columns, rows", [(4, 2, 4), (4, 4, 2), (4, 8, 1), (6, 4, 3), (6, 6, 2)])
def test_capacitor_array_shapes_share_one_centroid(units, columns, rows):
    pattern = capacitor_array("CP", "CN", units, columns)
    assert len(pattern) == rows and all(len(row) == columns for row in pattern)
    points = centroids(pattern)
    assert points["CP"] == pytest.approx(points["CN"])


def test_array_columns_lists_only_common_centroid_shapes():
    assert array_columns(4) == [2, 4, 8]
    assert array_columns(6) == [2, 4, 6, 12]
    # three units a capacitor only fill lopsided rows without a swapped twin
    assert array_columns(3) == []
    assert array_columns(1) == []


@pytest.mark.parametrize("segments, rows", [(40, 8), (40, 5), (40, 1), (6, 2)])
def test_interleaved_rows_share_one_centroid(segments, rows):
    pattern = interleave_rows("RP", "RN", segments, rows)
    assert len(pattern) == rows
    assert len({len(row) for row in pattern}) == 1
    assert all(row[0] == DUMMY and row[-1] == DUMMY for row in pattern)
    assert sum(row.count("RP") for row in pattern) == segments
    points = centroids(pattern)
    assert points["RP"] == pytest.approx(points["RN"])


def test_string_rows_are_the_divisors():
    # an odd count a row is lopsided, but it always comes with an even number of rows
    assert string_rows(10) == [1, 2, 5, 10]
    assert string_rows(40) == [1, 2, 4, 5, 8, 10, 20, 40]


@pytest.mark.parametrize("segments, rows", [(40, 3), (40, 0), (10, 4), (7, 1)])
def test_interleave_rows_refuses_uneven_rows(segments, rows):
    with pytest.raises(PlacementError):
        interleave_rows("RP", "RN", segments, rows)


def test_single_row_matches_interleave():
    assert interleave_rows("RP", "RN", 8, 1) == [interleave("RP", "RN", 8)]


@pytest.mark.parametrize("counts, per_row", [
    ({"MTI": 16, "MTF": 3, "MB0": 2, "MB1": 2, "MB3": 2}, 10),
    ({"MTI": 16, "MTF": 3, "MB0": 2, "MB1": 2, "MB3": 2}, 24),
    ({"MN1": 6, "MN2": 6, "MB8": 5, "MB2": 1}, 6),
    ({"MP1": 1, "MB7": 4, "MP2": 1}, 3),
])
def test_folded_rows_keep_every_unit_and_stay_mirrored(counts, per_row):
    row = interdigitate(counts)[1:-1]
    rows = fold(row, per_row)
    print(f"folded {len(row)} units into rows of {[len(r) for r in rows]}")
    assert sorted(name for r in rows for name in r) == sorted(row)
    assert all(len(r) <= per_row for r in rows)
    centre = (len(rows) - 1) // 2
    start = (len(row) - len(rows[centre])) // 2
    assert rows[centre] == row[start:start + len(rows[centre])]
    for index, r in enumerate(rows):
        if index != centre:
            # every outer row holds units in mirrored places
            assert r[: len(r) // 2] == r[len(r) // 2:][::-1]


def test_fold_keeps_a_row_that_fits():
    assert fold(["A", "B", "A"], 3) == [["A", "B", "A"]]


def test_fold_just_past_the_width_makes_two_rows():
    rows = fold(["A", "B", "B", "A"], 3)
    assert len(rows) == 2


def test_fold_refuses_rows_of_one():
    with pytest.raises(PlacementError, match="two units"):
        fold(["A", "B"], 1)


def test_odd_tail_count_sits_on_the_axis():
    row = interdigitate({"MTI": 16, "MTF": 3})[1:-1]
    positions = [index for index, name in enumerate(row) if name == "MTF"]
    assert sum(positions) / len(positions) == pytest.approx((len(row) - 1) / 2)
