"""Build outputs and their design records"""

import hashlib
import json
import os
import re
import secrets
from contextlib import contextmanager
from pathlib import Path

from biaswright import ROOT

# Key of the record in a JSON output
KEY = "made_from"

# A binary output keeps its record in a side file, NAME.gds.json
SIDE_SUFFIXES = (".gds",)

# A text output names its design in one of its first lines
LINE = re.compile(r"^(?:\* )?made from (?P<design>.+) sha256 (?P<sha256>[0-9a-f]{64})$")
HEAD_LINES = 20

SHORT = 12


class OutputError(ValueError):
    pass


def design_name(path) -> str:
    """The design file as records name it, relative to the project root when it lies inside.

    Planted faults are rebuilt in a copy of the project, whose records must
    name the same file as the records made here.
    """
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(ROOT).as_posix()
    except ValueError:
        return str(resolved)


def digest(path, kind: str = "design") -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except FileNotFoundError:
        raise OutputError(f"{path}: no such {kind} file") from None
    except OSError as error:
        raise OutputError(f"{path}: cannot read ({error.strerror})") from None


def record(design) -> dict:
    """The record of the design file that an output is made from."""
    return {"design": design_name(design), "sha256": digest(design)}


def record_line(made_from: dict) -> str:
    return f"made from {made_from['design']} sha256 {made_from['sha256']}"


def side_path(path) -> Path:
    path = Path(path)
    return path.with_name(path.name + ".json")


# Writing

@contextmanager
def replacing(path):
    """A temporary file beside path that takes its place once the block ends without an error.

    The temporary name keeps the suffix, because KLayout picks the format by it.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.stem}-{os.getpid()}-{secrets.token_hex(4)}{path.suffix}")
    try:
        yield partial
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


def write_text(path, text: str) -> Path:
    with replacing(path) as partial:
        partial.write_text(text)
    return Path(path)


def write_checked(path, text: str, check) -> Path:
    """Write text under a temporary name, and rename it into place only once check accepts that file."""
    with replacing(path) as partial:
        partial.write_text(text)
        check(partial)
    return Path(path)


def with_record(text: str, made_from: dict | None) -> str:
    """SPICE text with the record line after its leading comment lines, which hold the title."""
    if made_from is None:
        return text
    lines = text.split("\n")
    index = 0
    while index < len(lines) and lines[index].startswith("*"):
        index += 1
    lines.insert(max(index, 1), "* " + record_line(made_from))
    return "\n".join(lines)


def write_spice(path, text: str, made_from: dict | None) -> Path:
    return write_text(path, with_record(text, made_from))


def write_json(path, data: dict, made_from: dict | None) -> Path:
    if made_from is not None:
        data = {**data, KEY: made_from}
    return write_text(path, json.dumps(data, indent=1) + "\n")


def write_side(path, made_from: dict) -> Path:
    """The side file of a binary output, with the output's own hash, so that a file copied over it is seen."""
    path = Path(path)
    data = {"file": path.name, "sha256": digest(path, "output"), KEY: made_from}
    return write_text(side_path(path), json.dumps(data, indent=1) + "\n")


def remove(paths) -> None:
    """Remove outputs with their side files."""
    for path in paths:
        path = Path(path)
        path.unlink(missing_ok=True)
        if path.suffix in SIDE_SUFFIXES:
            side_path(path).unlink(missing_ok=True)


# Reading

def _checked(found, source) -> dict:
    if not isinstance(found, dict) or not isinstance(found.get("design"), str) or \
            not re.fullmatch(r"[0-9a-f]{64}", str(found.get("sha256"))):
        raise OutputError(f"{source}: {KEY} must hold a design and its sha256")
    return {"design": found["design"], "sha256": found["sha256"]}


def _read_json(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise OutputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise OutputError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(data, dict):
        raise OutputError(f"{path}: must hold an object")
    return data


def read_record(path) -> dict:
    """The design record of an output, or OutputError when there is none or it does not fit the file."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no such file")

    # Read a side file and check that it describes this file
    if path.suffix in SIDE_SUFFIXES:
        side = side_path(path)
        if not side.is_file():
            raise OutputError(f"{path}: records no design ({side} is missing); rebuild it")
        data = _read_json(side)
        if KEY not in data:
            raise OutputError(f"{side}: {KEY}: missing")
        actual = digest(path, "output")
        if data.get("sha256") != actual:
            raise OutputError(f"{path}: changed since {side} was written "
                              f"(sha256 {actual[:SHORT]}, recorded {str(data.get('sha256'))[:SHORT]}); rebuild it")
        return _checked(data[KEY], side)

    # Read a JSON field
    if path.suffix == ".json":
        data = _read_json(path)
        if KEY not in data:
            raise OutputError(f"{path}: records no design ({KEY} is missing); rebuild it")
        return _checked(data[KEY], path)

    # Read a line near the top of a text file
    try:
        with path.open() as handle:
            head = [handle.readline().rstrip("\n") for _ in range(HEAD_LINES)]
    except (OSError, UnicodeDecodeError) as error:
        raise OutputError(f"{path}: not readable as text ({error})") from None
    for line in head:
        match = LINE.match(line)
        if match:
            return {"design": match["design"], "sha256": match["sha256"]}
    raise OutputError(f"{path}: records no design (no 'made from' line in its first {HEAD_LINES} lines); rebuild it")


def check(path, design) -> dict:
    """Refuse an output made from another design file or from other bytes of it; return its record."""
    expected = record(design)
    found = read_record(path)
    if found != expected:
        raise OutputError(f"{path}: made from {found['design']} (sha256 {found['sha256'][:SHORT]}), "
                          f"not from {expected['design']} (sha256 {expected['sha256'][:SHORT]}); rebuild it")
    return found
