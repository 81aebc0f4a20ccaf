"""Columns of an ngspice wrdata file"""

from pathlib import Path

import numpy as np


def read_columns(path: Path, names: list, least_rows: int, error=RuntimeError) -> np.ndarray:
    """Numeric rows of a file written with wr_singlescale and wr_vecnames, under the header names."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: not written")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise error(f"{path}: empty")
    header = lines[0].split()
    if header != names:
        raise error(f"{path}: expected the columns {' '.join(names)}, found '{' '.join(header)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise error(f"{path}: line {number} holds {len(fields)} columns, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}: line {number} is not numeric: '{line.strip()}'") from None
    if len(rows) < least_rows:
        raise error(f"{path}: {len(rows)} rows, fewer than the {least_rows} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: holds values that are not numbers")
    return data
