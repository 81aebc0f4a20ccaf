"""Sizing files with other passive counts for tests/test_guide.py"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
DESIGN = ROOT / "designs" / "integrator.json"

# case: resistor segments and capacitor units on each side
CASES = {
    "eight_segments": (8, 16),
    "two_segments": (2, 2),
}


def main(folder: Path = Path(__file__).parent) -> list[Path]:
    design = json.loads(DESIGN.read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    # Change the counts and keep every other entry of the committed sizing
    for name, (segments, units) in CASES.items():
        case = dict(design, integrator=dict(design["integrator"], r_segments=segments, c_units=units))
        path = folder / f"{name}.json"
        path.write_text(json.dumps(case, indent=1) + "\n")
        print(f"wrote {path}: {segments} segments and {units} units on each side")
        written.append(path)
    return written


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent)
