"""Open items of signoff/pending"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from biaswright import ROOT

DEFAULT = ROOT / "signoff" / "pending"
PART = re.compile(r"[A-Za-z0-9_.*/+=-]+")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    def covers(self, item: str) -> bool:
        """Whether this row stands for an item NAME:CHECK:ITEM, with * in any part."""
        parts, wanted = self.key.split(":"), item.split(":")
        if len(parts) == 2:
            wanted = wanted[:2]
        if len(parts) != len(wanted):
            return False
        return all(_pattern(part).fullmatch(name) for part, name in zip(parts, wanted))


def _pattern(part: str) -> re.Pattern:
    return re.compile(".*".join(re.escape(piece) for piece in part.split("*")))


def read(path: Path = DEFAULT) -> list[Row]:
    """Every row of a pending file, or PendingError naming the file and line."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path}: no such pending file") from None
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: not UTF-8 text ({error.reason})") from None
    except OSError as error:
        raise PendingError(f"{path}: cannot read ({error.strerror})") from None

    # Check each row
    rows, seen = [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, *rest = line.split(None, 1)
        reason = rest[0].strip() if rest else ""
        parts = key.split(":")
        if len(parts) not in (2, 3) or not all(PART.fullmatch(part) for part in parts):
            raise PendingError(f"{path}: line {number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        if not reason:
            raise PendingError(f"{path}: line {number}: {key} has no reason")
        if key in seen:
            raise PendingError(f"{path}: line {number}: {key} is listed again (first on line {seen[key]})")
        seen[key] = number
        rows.append(Row(key, reason, number))
    return rows


def find(rows: list[Row], item: str) -> Row | None:
    """The first row that stands for an item."""
    return next((row for row in rows if row.covers(item)), None)


def verdict(program: str, failure: str | None, key: str, rows: list[Row], path: Path) -> int:
    """Exit status of a check: a failure fails unless its item is pending, and a pending item that is met fails."""
    row = find(rows, key)
    if failure is None:
        if row is not None and row.key == key:
            print(f"{program}: {path}: line {row.line}: {key} is listed, but it is met, so the row must be removed",
                  file=sys.stderr)
            return 1
        return 0
    if row is None:
        print(f"{program}: {failure}, and {path} has no row for {key}", file=sys.stderr)
        return 1
    print(f"{program}: {failure}, listed in {path} line {row.line} as {row.key}: {row.reason}")
    return 0
