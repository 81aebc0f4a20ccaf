"""Sizing and layout of the 1.2 V sensor front end on IHP SG13G2."""

import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def read_json(path: Path, error: type, kind: str) -> dict:
    """A JSON object from a file, or error with the file and the fault named."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such {kind} file") from None
    except OSError as fault:
        raise error(f"{path}: cannot read ({fault.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as fault:
        raise error(f"{path}: not valid JSON (line {fault.lineno}, column {fault.colno}: {fault.msg})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: must hold an object")
    return data
