"""Metal4 plate for the extraction test."""

from pathlib import Path

import klayout.db as db

WIDTH = 20.0
HEIGHT = 10.0
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)


def main(folder: Path = Path(__file__).parent) -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plate")

    # Draw the plate and label it
    cell.shapes(layout.layer(*METAL4)).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    cell.shapes(layout.layer(*METAL4_TEXT)).insert(db.DText("plate", db.DTrans(WIDTH / 2, HEIGHT / 2)))

    path = Path(folder) / "plate.gds"
    layout.write(str(path))
    print(f"wrote {path}: a {WIDTH} x {HEIGHT} um Metal4 plate")
    return path


if __name__ == "__main__":
    main()
