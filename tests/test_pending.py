"""Pending list tests"""

import pytest

from biaswright import pending

PREDICT = "bias-wright:engine:predict_brownout"


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_the_project_list_reads():
    rows = pending.read()
    print(f"{len(rows)} rows")
    assert rows and all(row.reason for row in rows)
    assert pending.find(rows, PREDICT).key == PREDICT
    assert pending.find(rows, "bias-wright:engine:predict_integrator") is None
    assert pending.find(rows, "bias-wright:engine:area_integrator") is None


def test_comments_blank_lines_and_tabs(tmp_path):
    rows = pending.read(write(tmp_path, "# Open items\n\n   \nbrownout:spec:gain\tthe bench\tis open\n"))
    assert [(row.key, row.reason, row.line) for row in rows] == [("brownout:spec:gain", "the bench\tis open", 4)]


@pytest.mark.parametrize("key, covered", [
    (PREDICT, True),
    ("bias-wright:engine:predict_*", True),
    ("bias-wright:engine:*", True),
    ("bias-*:engine:predict_brownout", True),
    ("bias-wright:engine", True),
    ("bias-wright:engine:predict_brownou", False),
    ("bias-wright:engine:predict_brownout_x", False),
    ("bias-wright:engine:predict_integrator", False),
    ("bias-wright:layout:predict_brownout", False),
    ("bias-wright:layout", False),
    ("brownout:engine:predict_brownout", False),
    ("bias-wright:engine:predict.brownout", False),
])
def test_a_row_covers_its_items_only(key, covered):
    assert pending.Row(key, "reason", 1).covers(PREDICT) is covered


@pytest.mark.parametrize("order", [1, -1])
def test_the_first_covering_row_is_found_in_either_order(tmp_path, order):
    lines = ["bias-wright:engine:predict_*  every prediction", f"{PREDICT}  the comparator"][::order]
    rows = pending.read(write(tmp_path, "\n".join(lines) + "\n"))
    assert pending.find(rows, PREDICT).reason == ("every prediction" if order == 1 else "the comparator")


@pytest.mark.parametrize("text, message", [
    ("bias-wright:engine:predict_brownout\n", "line 1: bias-wright:engine:predict_brownout has no reason"),
    ("bias-wright  the engine\n", "line 1: key 'bias-wright' is not NAME:CHECK or NAME:CHECK:ITEM"),
    ("a:b:c:d  four parts\n", "line 1: key 'a:b:c:d' is not"),
    ("bias-wright::predict  empty part\n", "line 1: key 'bias-wright::predict' is not"),
    ("bias-wright:engine:predict,x  comma\n", "line 1: key 'bias-wright:engine:predict,x' is not"),
    (f"# Open items\n{PREDICT}  one\n{PREDICT}  two\n", f"line 3: {PREDICT} is listed again (first on line 2)"),
], ids=["no reason", "one part", "four parts", "empty part", "comma", "twice"])
def test_a_garbled_list_is_refused(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(pending.PendingError) as error:
        pending.read(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}: {message}")


def test_a_missing_or_binary_list_is_refused(tmp_path):
    with pytest.raises(pending.PendingError, match="no such pending file"):
        pending.read(tmp_path / "none")
    binary = tmp_path / "binary"
    binary.write_bytes(b"\x00\xff\xfe")
    with pytest.raises(pending.PendingError, match="not UTF-8 text"):
        pending.read(binary)
    with pytest.raises(pending.PendingError, match="cannot read"):
        pending.read(tmp_path)


def rows_of(tmp_path, text):
    path = write(tmp_path, text)
    return pending.read(path), path


def test_a_failure_without_a_row_fails(tmp_path, capsys):
    rows, path = rows_of(tmp_path, "bias-wright:engine:predict_integrator  another item\n")
    assert pending.verdict("predict", "2 misses", PREDICT, rows, path) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == f"predict: 2 misses, and {path} has no row for {PREDICT}\n"


def test_a_listed_failure_is_printed_with_its_reason(tmp_path, capsys):
    rows, path = rows_of(tmp_path, f"# Open items\n{PREDICT}  the clamp on y is not modelled\n")
    assert pending.verdict("predict", "2 misses", PREDICT, rows, path) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert out == f"predict: 2 misses, listed in {path} line 2 as {PREDICT}: the clamp on y is not modelled\n"


def test_a_listed_item_that_is_met_fails(tmp_path, capsys):
    rows, path = rows_of(tmp_path, f"{PREDICT}  the clamp on y is not modelled\n")
    assert pending.verdict("predict", None, PREDICT, rows, path) == 1
    assert "is listed, but it is met, so the row must be removed" in capsys.readouterr().err


def test_a_met_item_under_a_wildcard_row_passes(tmp_path, capsys):
    # A wildcard row stands for other items too, so a met item does not make it stale
    rows, path = rows_of(tmp_path, "bias-wright:engine:*  several items\n")
    assert pending.verdict("predict", None, PREDICT, rows, path) == 0
    assert pending.verdict("predict", None, PREDICT, [], path) == 0
    assert capsys.readouterr() == ("", "")
