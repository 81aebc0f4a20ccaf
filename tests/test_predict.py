"""Prediction check tests"""

import csv
import json
import re
import subprocess
import sys

import pytest

from biaswright import ROOT, outputs
from biaswright.predict import main

TYPICAL = "tt temp=27 vdd=1.2 vicm=0.2"
SLOW = "ss_wcs temp=125 vdd=1.067 vicm=0.4"
FAST = "ff_bcs temp=-20 vdd=1.3 vicm=0.2"

FIGURES = {
    "dda_gain": ("dda_ac.gain_db", "dB"),
    "dda_ugf": ("dda_ac.ugf_hz", "Hz"),
    "white_noise": ("integ_noise.white_nv", "nV/rtHz"),
}


def prediction(row, where, value):
    figure, unit = FIGURES[row]
    return {"row": row, "figure": figure, "unit": unit, "where": where, "value": value}


def write_predictions(tmp_path, predictions) -> str:
    path = tmp_path / "integrator.json"
    document = {"generator": "biaswright.sizing", "block": "integrator", "predictions": predictions,
                "made_from": outputs.record(ROOT / "designs" / "integrator.json")}
    path.write_text(json.dumps(document))
    return str(path)


def write_values(tmp_path, lines) -> str:
    path = tmp_path / "values.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value in lines:
            writer.writerow([row, where, value, FIGURES[row][1], "layout"])
    return str(path)


def write_pending(tmp_path, rows) -> str:
    path = tmp_path / "pending"
    path.write_text("# Open items\n" + "".join(f"{key}  {reason}\n" for key, reason in rows))
    return str(path)


def run(capsys, predict, values, *options):
    status = main(["--predict", predict, "--values", values, *options])
    out, err = capsys.readouterr()
    print(out + err)
    return status, out, err


def point_line(out, where) -> str:
    return next(line for line in out.splitlines() if line.strip().startswith(where))


@pytest.mark.parametrize("row, predicted, measured, miss", [
    ("dda_ugf", 1.26e6, 1.0e6, True),
    ("dda_ugf", 1.24e6, 1.0e6, False),
    ("dda_ugf", 0.74e6, 1.0e6, True),
    ("dda_gain", 68.0, 66.0, True),
    ("dda_gain", 67.9, 66.0, False),
    ("dda_gain", 64.1, 66.0, False),
])
def test_miss_threshold(tmp_path, capsys, row, predicted, measured, miss):
    predict = write_predictions(tmp_path, [prediction(row, TYPICAL, predicted)])
    values = write_values(tmp_path, [(row, TYPICAL, measured)])
    status, out, err = run(capsys, predict, values)
    assert status == int(miss)
    assert point_line(out, TYPICAL).endswith("miss") == miss
    assert out.splitlines()[-1] == f"predict: {int(miss)} misses and 0 points not measured over 1 rows"
    if miss:
        assert err == f"predict: 1 misses and 0 points not measured, and {ROOT / 'signoff' / 'pending'} " \
                      f"has no row for bias-wright:engine:predict_integrator\n"


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_point(tmp_path, capsys, order):
    predicted = {SLOW: 1.3e6, FAST: 1.1e6}
    predict = write_predictions(tmp_path, [prediction("dda_ugf", where, predicted[where]) for where in order])
    values = write_values(tmp_path, [("dda_ugf", where, 1.0e6) for where in order])
    status, out, _ = run(capsys, predict, values)
    assert status == 1
    assert f"dda_ugf: 2 points compared, worst error 30.0 % at {SLOW}, 1 misses" in out


def not_measured_files(tmp_path):
    predict = write_predictions(tmp_path, [
        prediction("dda_gain", TYPICAL, 66.1),
        prediction("white_noise", TYPICAL, 41.0),
        prediction("white_noise", SLOW, 55.0),
    ])
    values = write_values(tmp_path, [("dda_gain", TYPICAL, 66.0), ("dda_gain", SLOW, 64.0)])
    return predict, values


def test_not_measured_yet_fails(tmp_path, capsys):
    status, out, err = run(capsys, *not_measured_files(tmp_path))
    assert status == 1
    noise = out[out.index("white_noise"):out.index("\n\n")]
    for where in (TYPICAL, SLOW):
        assert point_line(noise, where).endswith("not measured yet")
    assert "white_noise: not measured yet, 2 points predicted" in out
    assert out.splitlines()[-1] == "predict: 0 misses and 2 points not measured over 2 rows"
    assert len(err.splitlines()) == 1
    assert err.startswith("predict: 0 misses and 2 points not measured, and ")
    assert err.rstrip().endswith("has no row for bias-wright:engine:predict_integrator")


@pytest.mark.parametrize("key", ["bias-wright:engine:predict_integrator", "bias-wright:engine:predict_*",
                                 "bias-wright:engine"])
def test_not_measured_yet_is_printed_as_listed(tmp_path, capsys, key):
    pending = write_pending(tmp_path, [("bias-wright:engine:size_integrator", "another item"),
                                       (key, "the noise bench is not run yet")])
    status, out, err = run(capsys, *not_measured_files(tmp_path), "--pending", pending)
    assert status == 0
    assert err == ""
    assert out.splitlines()[-1] == (f"predict: 0 misses and 2 points not measured, listed in {pending} line 3 "
                                    f"as {key}: the noise bench is not run yet")


def test_a_row_of_another_block_does_not_stand_for_this_one(tmp_path, capsys):
    pending = write_pending(tmp_path, [("bias-wright:engine:predict_brownout", "the monitor's comparator")])
    status, _, err = run(capsys, *not_measured_files(tmp_path), "--pending", pending)
    assert status == 1
    assert err.rstrip().endswith(f"{pending} has no row for bias-wright:engine:predict_integrator")


def test_a_listed_block_whose_figures_land_fails(tmp_path, capsys):
    predict = write_predictions(tmp_path, [prediction("dda_gain", TYPICAL, 66.1)])
    values = write_values(tmp_path, [("dda_gain", TYPICAL, 66.0)])
    pending = write_pending(tmp_path, [("bias-wright:engine:predict_integrator", "the gain misses")])
    status, out, err = run(capsys, predict, values, "--pending", pending)
    assert status == 1
    assert out.splitlines()[-1] == "predict: 0 misses and 0 points not measured over 1 rows"
    assert err == (f"predict: {pending}: line 2: bias-wright:engine:predict_integrator is listed, "
                   "but it is met, so the row must be removed\n")


def test_the_items_of_both_blocks():
    from biaswright.predict import item

    assert item("integrator") == "bias-wright:engine:predict_integrator"
    assert item("brownout") == "bias-wright:engine:predict_brownout"


def test_header_only_values_fail_for_both_blocks(tmp_path):
    # The probe of a values.csv with only its header, through the module as make predict runs it
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\r\n")
    for block, row in (("integrator", "dda_gain"), ("brownout", "cmp_gain")):
        predict = tmp_path / f"{block}.json"
        entry = {"row": row, "figure": "bench.figure", "unit": "dB", "where": "tt", "value": 40.0}
        made_from = outputs.record(ROOT / "designs" / f"{block}.json")
        predict.write_text(json.dumps({"generator": "biaswright.sizing", "block": block, "predictions": [entry],
                                       "made_from": made_from}))
        command = [sys.executable, "-m", "biaswright.predict", "--block", block,
                   "--predict", str(predict), "--values", str(values)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(block, result.returncode, result.stdout + result.stderr)
        assert result.returncode == 1
        assert result.stdout == ""
        assert result.stderr == f"predict: {values}: no measured line under the header\n"


def test_module_runs(tmp_path):
    predict = write_predictions(tmp_path, [prediction("dda_gain", TYPICAL, 66.1)])
    values = write_values(tmp_path, [("dda_gain", TYPICAL, 66.0)])
    command = [sys.executable, "-m", "biaswright.predict", "--predict", predict, "--values", values]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "predict: 0 misses and 0 points not measured over 1 rows"


def good_files(tmp_path):
    predict = write_predictions(tmp_path, [
        prediction("dda_gain", TYPICAL, 66.1),
        prediction("dda_gain", SLOW, 64.0),
    ])
    values = write_values(tmp_path, [("dda_gain", TYPICAL, 66.0), ("dda_gain", SLOW, 64.5)])
    return predict, values


def replace_in(path, old, new):
    with open(path, newline="") as handle:
        text = handle.read()
    assert old in text
    with open(path, "w", newline="") as handle:
        handle.write(text.replace(old, new, 1))


def missing_predictions(predict, values):
    return predict + ".absent", values, "no such prediction file"


def missing_values(predict, values):
    return predict, values + ".absent", "no such values file"


def garbled_json(predict, values):
    with open(predict) as handle:
        text = handle.read()
    with open(predict, "w") as handle:
        handle.write(text[:len(text) // 2])
    return predict, values, "not valid JSON"


def garbled_csv(predict, values):
    replace_in(values, "dda_gain,", 'dda_gain,"')
    return predict, values, "not valid CSV"


def short_csv_line(predict, values):
    replace_in(values, ",dB,layout", "")
    return predict, values, "line 2: 3 fields, but the header has 5"


def missing_column(predict, values):
    replace_in(values, "row,where,value,unit", "row,where,figure,unit")
    return predict, values, "no value column"


def missing_key(predict, values):
    replace_in(predict, '"unit": "dB", ', "")
    return predict, values, r"predictions\[0\].unit: missing"


def text_prediction(predict, values):
    replace_in(predict, "66.1", '"66.1"')
    return predict, values, r"predictions\[0\].value: must be a finite number"


def text_measured(predict, values):
    replace_in(values, "66.0", "n/a")
    return predict, values, "line 2: value 'n/a' is not a finite number"


def nan_measured(predict, values):
    replace_in(values, "66.0", "nan")
    return predict, values, "line 2: value 'nan' is not a finite number"


def unit_mismatch(predict, values):
    replace_in(predict, '"unit": "dB"', '"unit": "V/V"')
    return predict, values, "is predicted in V/V, but .* measures it in dB"


def header_only(predict, values):
    with open(values, "w", newline="") as handle:
        handle.write("row,where,value,unit,netlist\r\n")
    return predict, values, "no measured line under the header"


def other_rows(predict, values):
    replace_in(values, "dda_gain,", "dda_ugf,")
    replace_in(values, "dda_gain,", "dda_ugf,")
    return predict, values, "measures none of the 1 rows in"


def missing_point(predict, values):
    replace_in(values, f"dda_gain,{SLOW},64.5,dB,layout\r\n", "")
    return predict, values, "has no line in .* which measures dda_gain at 1 other points"


@pytest.mark.parametrize("spoil", [
    missing_predictions, missing_values, garbled_json, garbled_csv, short_csv_line, missing_column,
    missing_key, text_prediction, text_measured, nan_measured, unit_mismatch, missing_point, header_only,
    other_rows,
], ids=lambda spoil: spoil.__name__)
def test_input_error(tmp_path, capsys, spoil):
    predict, values, message = spoil(*good_files(tmp_path))
    status, out, err = run(capsys, predict, values)
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith("predict: ")
    assert re.search(message, err)


@pytest.mark.parametrize("text, message", [
    (None, "no such pending file"),
    ("bias-wright:engine:predict_integrator\n", "line 1: bias-wright:engine:predict_integrator has no reason"),
    ("# Open items\npredict_integrator  the gain misses\n", "line 2: key 'predict_integrator' is not NAME:CHECK"),
    (b"bias-wright:engine:predict_integrator  \xff\n", "not UTF-8 text"),
], ids=["missing", "no reason", "one part", "not text"])
def test_a_missing_or_garbled_pending_file_fails(tmp_path, capsys, text, message):
    pending = tmp_path / "pending"
    if isinstance(text, bytes):
        pending.write_bytes(text)
    elif text is not None:
        pending.write_text(text)
    predict, values = good_files(tmp_path)
    status, out, err = run(capsys, predict, values, "--pending", str(pending))
    assert status == 1
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith(f"predict: {pending}: ")
    assert message in err
