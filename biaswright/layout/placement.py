"""Common-centroid and interdigitated placement of unit devices."""

from dataclasses import dataclass

import klayout.db as db

DUMMY = "D"


class PlacementError(ValueError):
    pass


@dataclass
class Placed:
    name: str
    device: object
    trans: db.DTrans

    def box(self) -> db.DBox:
        return db.DBox(0, 0, self.device.width, self.device.height).transformed(self.trans)


def common_centroid(first: str, second: str, units: int) -> list[list[str]]:
    """Two rows, ABBA over BAAB, with a dummy at each row end."""
    if units < 2 or units % 2:
        raise PlacementError(f"a common-centroid pair needs an even number of units per device, not {units}")
    per_row = units // 2
    row = []
    while len(row) < 2 * per_row:
        quad = [first, second, second, first]
        row.extend(quad[: 2 * per_row - len(row)])
    swapped = [second if name == first else first for name in row]
    pattern = [[DUMMY, *row, DUMMY], [DUMMY, *swapped, DUMMY]]
    check_centroid(pattern)
    return pattern


def capacitor_array(first: str, second: str, units: int, columns: int) -> list[list[str]]:
    """Rows of ABBA quads, every other row swapped, with no dummies.

    The array ends in live units to save die area, at some cost in matching
    at the edge. The rows alternate so that each capacitor has as many units
    on the array's edge as the other. A row that is no whole number of quads
    is lopsided on its own, so it needs its swapped twin below it.
    """
    if units < 1:
        raise PlacementError(f"a capacitor array needs at least one unit per capacitor, not {units}")
    if columns < 2 or columns % 2:
        raise PlacementError(f"a capacitor array needs an even number of columns, not {columns}")
    if (2 * units) % columns:
        raise PlacementError(f"{2 * units} units do not fill rows of {columns}")
    pattern = _swapped_rows(first, second, columns, 2 * units // columns)
    check_centroid(pattern, dummy_ends=False)
    return pattern


def array_columns(units: int) -> list[int]:
    """Column counts that give a common-centroid array of two capacitors of this many units."""
    found = []
    for columns in range(2, 2 * units + 1, 2):
        try:
            capacitor_array("A", "B", units, columns)
        except PlacementError:
            continue
        found.append(columns)
    return found


def interleave(first: str, second: str, segments: int) -> list[str]:
    """One row of two resistor strings in ABBA quads, with a dummy at each end."""
    return interleave_rows(first, second, segments, 1)[0]


def interleave_rows(first: str, second: str, segments: int, rows: int) -> list[list[str]]:
    """Two resistor strings in rows of ABBA quads, every other row swapped, with a dummy at each row end."""
    if segments < 2 or segments % 2:
        raise PlacementError(f"interleaved strings need an even number of segments each, not {segments}")
    if rows < 1 or segments % rows:
        raise PlacementError(f"{segments} segments a string do not fill {rows} equal rows")
    pattern = [[DUMMY, *row, DUMMY] for row in _swapped_rows(first, second, 2 * segments // rows, rows)]
    check_centroid(pattern)
    return pattern


def string_rows(segments: int) -> list[int]:
    """Row counts that give interleaved strings of this many segments a common centroid."""
    found = []
    for rows in range(1, segments + 1):
        try:
            interleave_rows("A", "B", segments, rows)
        except PlacementError:
            continue
        found.append(rows)
    return found


def _swapped_rows(first: str, second: str, length: int, count: int) -> list[list[str]]:
    row = ([first, second, second, first] * length)[:length]
    swapped = [second if name == first else first for name in row]
    return [list(row if index % 2 == 0 else swapped) for index in range(count)]


def interdigitate(counts: dict[str, int]) -> list[str]:
    """One row in which each device's units are spread evenly, mirror-symmetric where the counts allow."""
    for name, count in counts.items():
        if count < 1:
            raise PlacementError(f"device {name} needs at least one unit, not {count}")

    # place the even part as a mirrored half row and the odd units in the middle
    half = {name: count // 2 for name, count in counts.items()}
    middle = [name for name, count in counts.items() if count % 2]
    left = _spread(half)
    row = left + middle + left[::-1]
    return [DUMMY, *row, DUMMY]


def fold(names: list[str], per_row: int) -> list[list[str]]:
    """Cut a mirror-symmetric row into rows of at most per_row names that are each mirror-symmetric.

    The middle of the row stays in one piece, and each further row takes the
    next names on both sides of what is already taken, as many on the left
    as on the right. The middle row lies in the middle of the stack.
    """
    count = len(names)
    if per_row < 2:
        raise PlacementError(f"a folded row needs room for two units, not {per_row}")
    if count <= per_row:
        return [list(names)]
    even = per_row - per_row % 2
    rows = -(-count // per_row)
    while True:
        centre = min(per_row, count) if (min(per_row, count) - count) % 2 == 0 else min(per_row, count) - 1
        share = count / rows
        while centre - 2 >= share and centre - 2 >= count % 2:
            centre -= 2
        rest = count - centre
        if rest <= (rows - 1) * even:
            break
        rows += 1
    sizes = []
    for index in range(rows - 1):
        size = min(even, 2 * -(-rest // (2 * (rows - 1 - index))))
        sizes.append(size)
        rest -= size
    start = (count - centre) // 2
    left, middle, right = names[:start], names[start:start + centre], names[start + centre:]
    outer = []
    for size in sizes:
        half = size // 2
        outer.append(left[len(left) - half:] + right[:half])
        left, right = left[:len(left) - half], right[half:]
    below = outer[1::2]
    above = outer[0::2]
    return [*below[::-1], middle, *above]


def _spread(counts: dict[str, int]) -> list[str]:
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    row = []
    for slot in range(total):
        # take the device furthest behind its even share
        name = max(counts, key=lambda n: ((slot + 1) * counts[n] / total - placed[n], counts[n]))
        placed[name] += 1
        row.append(name)
    return row


def centroids(pattern: list[list[str]]) -> dict[str, tuple[float, float]]:
    sums: dict[str, list[float]] = {}
    for y, row in enumerate(pattern):
        for x, name in enumerate(row):
            if name == DUMMY:
                continue
            entry = sums.setdefault(name, [0.0, 0.0, 0])
            entry[0] += x
            entry[1] += y
            entry[2] += 1
    return {name: (sx / n, sy / n) for name, (sx, sy, n) in sums.items()}


def check_centroid(pattern: list[list[str]], tolerance: float = 1e-9, dummy_ends: bool = True) -> None:
    """Fail unless every device shares one centroid and, with dummy_ends, every row ends in dummies."""
    if not pattern or any(not row for row in pattern):
        raise PlacementError("empty pattern")
    widths = {len(row) for row in pattern}
    if len(widths) != 1:
        raise PlacementError(f"rows of unequal length {sorted(widths)}")
    for index, row in enumerate(pattern):
        if dummy_ends and (row[0] != DUMMY or row[-1] != DUMMY):
            raise PlacementError(f"row {index} does not end in dummies: {' '.join(row)}")
    points = centroids(pattern)
    if len(points) < 2:
        raise PlacementError("a common-centroid pattern needs two devices")
    reference_name, reference = next(iter(points.items()))
    for name, point in points.items():
        if abs(point[0] - reference[0]) > tolerance or abs(point[1] - reference[1]) > tolerance:
            raise PlacementError(
                f"centroid of {name} at {point} differs from {reference_name} at {reference}"
            )


def place_row(cell: db.Cell, devices: list[tuple[str, object]], x: float, y: float) -> list[Placed]:
    """Place devices outline to outline from (x, y) rightwards."""
    placed = []
    for name, device in devices:
        trans = db.DTrans(x, y)
        cell.insert(db.DCellInstArray(device.cell.cell_index(), trans))
        placed.append(Placed(name, device, trans))
        x += device.width
    return placed
