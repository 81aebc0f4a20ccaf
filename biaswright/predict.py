"""Predictions against sign-off"""

import argparse
import csv
import math
import sys
from pathlib import Path

from biaswright import ROOT, outputs, pending, read_json

MISS = 0.25
TEXT_KEYS = ("row", "figure", "unit", "where")
COLUMNS = ("row", "where", "value", "unit")


class PredictError(ValueError):
    pass


def read_predictions(path: Path, block: str) -> list:
    data = read_json(path, PredictError, "prediction")

    # Check the top level
    for key in ("generator", "block", "predictions"):
        if key not in data:
            raise PredictError(f"{path}: {key}: missing")
    if data["block"] != block:
        raise PredictError(f"{path}: block: is {data['block']!r}, not {block!r}")
    if not isinstance(data["predictions"], list) or not data["predictions"]:
        raise PredictError(f"{path}: predictions: must be a non-empty list")

    # Check every prediction
    predictions = []
    seen = set()
    for index, entry in enumerate(data["predictions"]):
        name = f"predictions[{index}]"
        if not isinstance(entry, dict):
            raise PredictError(f"{path}: {name}: must be an object")
        for key in TEXT_KEYS + ("value",):
            if key not in entry:
                raise PredictError(f"{path}: {name}.{key}: missing")
        for key in TEXT_KEYS:
            if not isinstance(entry[key], str) or not entry[key]:
                raise PredictError(f"{path}: {name}.{key}: must be a non-empty string")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictError(f"{path}: {name}.value: must be a finite number, not {value!r}")
        point = (entry["row"], entry["where"])
        if point in seen:
            raise PredictError(f"{path}: {name}: second prediction of {entry['row']} at {entry['where']!r}")
        seen.add(point)
        predictions.append({key: entry[key] for key in TEXT_KEYS} | {"value": float(value), "name": name})
    return predictions


def read_values(path: Path) -> dict:
    # Read and parse the file
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle, strict=True)
            records = [(fields, reader.line_num) for fields in reader]
    except FileNotFoundError:
        raise PredictError(f"{path}: no such values file") from None
    except csv.Error as error:
        raise PredictError(f"{path}: not valid CSV (line {reader.line_num}: {error})") from None
    except UnicodeDecodeError as error:
        raise PredictError(f"{path}: not valid CSV ({error.reason})") from None
    except OSError as error:
        raise PredictError(f"{path}: cannot read ({error.strerror})") from None
    records = [(fields, line) for fields, line in records if fields]
    if not records:
        raise PredictError(f"{path}: empty, no header line")
    if len(records) == 1:
        raise PredictError(f"{path}: no measured line under the header")

    # Find the columns
    header, _ = records[0]
    for column in COLUMNS:
        if column not in header:
            raise PredictError(f"{path}: no {column} column in the header line")
    position = {column: header.index(column) for column in COLUMNS}

    # Check every measured line
    measured = {}
    for fields, line in records[1:]:
        if len(fields) != len(header):
            raise PredictError(f"{path}: line {line}: {len(fields)} fields, but the header has {len(header)}")
        row, where, unit = (fields[position[column]] for column in ("row", "where", "unit"))
        text = fields[position["value"]]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PredictError(f"{path}: line {line}: value {text!r} is not a finite number")
        if (row, where) in measured:
            raise PredictError(f"{path}: line {line}: second line for {row} at {where!r}")
        netlist = fields[header.index("netlist")] if "netlist" in header else None
        measured[(row, where)] = {"value": value, "unit": unit, "line": line, "netlist": netlist}
    return measured


def relative_error(predicted: float, measured: float, unit: str) -> float:
    # Compare gains as V/V ratios
    if unit == "dB":
        return abs(10 ** ((predicted - measured) / 20) - 1)
    if measured == 0:
        return 0.0 if predicted == 0 else math.inf
    return abs(predicted / measured - 1)


def compare(predictions: list, measured: dict, predict_path: Path, values_path: Path) -> dict:
    # Count the measured points of each row
    measured_rows = {}
    for row, _ in measured:
        measured_rows[row] = measured_rows.get(row, 0) + 1

    rows = {}
    for entry in predictions:
        row, where, unit = entry["row"], entry["where"], entry["unit"]
        line = measured.get((row, where))
        point = {"where": where, "predicted": entry["value"], "measured": None, "error": None}

        # Refuse files that do not belong together
        if line is None and row in measured_rows:
            raise PredictError(
                f"{predict_path}: {entry['name']}: {row} at {where!r} has no line in {values_path}, "
                f"which measures {row} at {measured_rows[row]} other points"
            )
        if line is not None and line["unit"] != unit:
            raise PredictError(
                f"{predict_path}: {entry['name']}: {row} at {where!r} is predicted in {unit}, "
                f"but {values_path} line {line['line']} measures it in {line['unit']}"
            )

        # Record the point under its row
        if line is not None:
            point["measured"] = line["value"]
            point["error"] = relative_error(entry["value"], line["value"], unit)
        group = rows.setdefault(row, {"figure": entry["figure"], "unit": unit, "points": []})
        group["points"].append(point)
    if not any(row in measured_rows for row in rows):
        raise PredictError(f"{values_path}: measures none of the {len(rows)} rows in {predict_path}")
    return rows


def report(rows: dict) -> tuple[int, int]:
    """Print every point and row, and return the misses and the points not measured."""
    # Print every point
    for row, group in rows.items():
        print(f"{row} ({group['figure']}, {group['unit']})")
        width = max(len(point["where"]) for point in group["points"])
        for point in group["points"]:
            start = f"  {point['where']:<{width}}  predicted {point['predicted']:<12.6g}"
            if point["error"] is None:
                print(f"{start}  not measured yet")
                continue
            flag = "  miss" if point["error"] > MISS else ""
            print(f"{start}  measured {point['measured']:<12.6g}  error {100 * point['error']:6.1f} %{flag}")

    # Summarize each row
    print()
    total, unmeasured = 0, 0
    for row, group in rows.items():
        compared = [point for point in group["points"] if point["error"] is not None]
        unmeasured += len(group["points"]) - len(compared)
        if not compared:
            print(f"{row}: not measured yet, {len(group['points'])} points predicted")
            continue
        worst = max(compared, key=lambda point: point["error"])
        misses = sum(point["error"] > MISS for point in compared)
        total += misses
        print(
            f"{row}: {len(compared)} points compared, worst error {100 * worst['error']:.1f} % "
            f"at {worst['where']}, {misses} misses"
        )
    print(f"predict: {total} misses and {unmeasured} points not measured over {len(rows)} rows")
    return total, unmeasured


def item(block: str) -> str:
    """The key that stands for a block's predictions in signoff/pending."""
    return f"bias-wright:engine:predict_{block}"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m biaswright.predict",
        description="Compare the sizing predictions with the figures of the last sign-off.",
    )
    parser.add_argument("--block", default="integrator")
    parser.add_argument("--predict", help="default build/predict/BLOCK.json")
    parser.add_argument("--values", help="default build/signoff/BLOCK/spec/values.csv")
    parser.add_argument("--pending", default=str(pending.DEFAULT))
    parser.add_argument("--design", help="sizing file that the predictions must be made from, default designs/BLOCK.json")
    args = parser.parse_args(argv)
    predict_path = Path(args.predict or ROOT / "build" / "predict" / f"{args.block}.json")
    values_path = Path(args.values or ROOT / "build" / "signoff" / args.block / "spec" / "values.csv")
    design_path = Path(args.design or ROOT / "designs" / f"{args.block}.json")

    try:
        predictions = read_predictions(predict_path, args.block)
        # Refuse predictions made from another design
        try:
            outputs.check(predict_path, design_path)
        except outputs.OutputError as error:
            raise PredictError(str(error)) from None
        measured = read_values(values_path)
        rows = compare(predictions, measured, predict_path, values_path)
        open_rows = pending.read(Path(args.pending))
    except (PredictError, pending.PendingError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1

    print(f"predict: {predict_path} against {values_path}")
    misses, unmeasured = report(rows)
    failure = f"{misses} misses and {unmeasured} points not measured" if misses or unmeasured else None
    return pending.verdict("predict", failure, item(args.block), open_rows, Path(args.pending))


if __name__ == "__main__":
    sys.exit(main())
