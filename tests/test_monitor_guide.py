"""Brown-out monitor tables: sizes and the figures of a sign-off run"""

from pathlib import Path

import pytest

from biaswright import ROOT, monitor_guide

DESIGN = ROOT / "designs" / "brownout.json"
COMMITTED = ROOT / "doc" / "brownout_sizes.md"
CASES = Path(__file__).parent / "cases" / "monitor"


def row(name, value, where="tt temp=27 trise=0.002"):
    return {"row": name, "value": value, "unit": "V", "where": where}


def test_the_committed_sizes_follow_the_committed_sizing():
    assert COMMITTED.read_text() == monitor_guide.sizes(DESIGN), \
        "doc/brownout_sizes.md is stale: run python -m biaswright.monitor_guide"
    print(f"{COMMITTED.name} matches {DESIGN.name}")


def test_every_instance_of_the_cell_is_listed_once():
    text = monitor_guide.sizes(DESIGN)
    for key in ("core_ratio", "mirror_a", "lockout", "decision_sense"):
        assert f"| `{key}` |" in text
    assert "| Q2 | `pg`, `vb1`, `e2` | 64 npn13G2 units" in text


def test_worst_picks_the_least_in_either_order():
    low, high = row("asserted_below", 1.07), row("asserted_below", 1.09)
    assert monitor_guide.worst([low, high], "asserted_below", "min") is low
    assert monitor_guide.worst([high, low], "asserted_below", "min") is low


def test_worst_picks_the_greatest_in_either_order():
    low, high = row("released_above", 1.15), row("released_above", 1.19)
    assert monitor_guide.worst([low, high], "released_above", "max") is high
    assert monitor_guide.worst([high, low], "released_above", "max") is high


def test_margin_just_inside_and_just_past_each_limit():
    assert monitor_guide.margin(1.0671, "min", 1.067) > 0
    assert monitor_guide.margin(1.0669, "min", 1.067) < 0
    assert monitor_guide.margin(1.1999, "max", 1.2) > 0
    assert monitor_guide.margin(1.2001, "max", 1.2) < 0


def test_figures_name_the_worst_point_and_a_miss():
    text = monitor_guide.figures(CASES / "values.csv", "the case run", monitor_guide.window_limits())
    assert "| `asserted_below` | at least 1.067 V | 1.0669 V | ff_wcs temp=125 trise=5e-05 | -0.1 mV |" in text
    assert "| `released_above` | at most 1.2 V | 1.2001 V | ff_wcs temp=125 trise=5e-05 | -0.1 mV |" in text
    assert "| `released_above_mc` | at most 1.2 V | 1.1700 V | tt temp=125 trise=5e-05 sample 2 | +30.0 mV |" in text
    assert "3.10 uA (ss_wcs temp=-20 vdd=1.2) to 5.20 uA (ff_bcs temp=125 vdd=1.2)" in text
    assert "the case run" in text.splitlines()[0]


def test_a_row_without_a_value_fails():
    with pytest.raises(monitor_guide.FiguresError, match="row asserted_below has no value"):
        monitor_guide.worst([row("released_above", 1.1)], "asserted_below", "min")


def test_garbled_value_fails_with_its_line():
    with pytest.raises(monitor_guide.FiguresError, match="garbled.csv:2"):
        monitor_guide.read_values(CASES / "garbled.csv")


def test_unreadable_point_fails():
    with pytest.raises(monitor_guide.FiguresError, match="cannot be read"):
        monitor_guide.read_values(CASES / "unreadable_point.csv")


def test_missing_values_file_fails(tmp_path):
    assert monitor_guide.main(["--out", str(tmp_path / "sizes.md"), "--values", str(tmp_path / "none.csv"),
                               "--figures", str(tmp_path / "figures.md")]) == 1
    assert not (tmp_path / "figures.md").exists()


def test_figures_give_the_return_row_with_its_off_time():
    limits = monitor_guide.window_limits() | monitor_guide.window_limits(monitor_guide.CONFIG, monitor_guide.RETURN_ROWS)
    text = monitor_guide.figures(CASES / "values.csv", "the case run", limits)
    assert "| `asserted_below_return` | at least 1.067 V | 1.1141 V | fs_bcs temp=27 toff=1e-05 | +47.1 mV |" in text


def test_off_time_is_read_as_the_point():
    rows = monitor_guide.read_values(CASES / "values.csv")
    back = [row for row in rows if row["row"] == "asserted_below_return"]
    assert [row["point"] for row in back] == [5e-06, 1e-05]
    assert [row["temp"] for row in back] == [27, 27]


def test_point_with_only_a_corner_reads():
    rows = monitor_guide.read_values(CASES / "values.csv")
    gain = [row for row in rows if row["row"] == "cmp_gain"]
    assert gain and gain[0]["corner"] == "tt" and gain[0]["temp"] is None and gain[0]["point"] is None


def test_margins_print_each_row(capsys):
    assert monitor_guide.main(["--values", str(CASES / "values.csv"), "--margins"]) == 0
    printed = capsys.readouterr().out
    assert all(f"`{name}`" in printed for name in monitor_guide.WINDOW_ROWS + monitor_guide.RETURN_ROWS)


def test_margins_without_values_fail(capsys):
    assert monitor_guide.main(["--margins"]) == 1
    assert "--values" in capsys.readouterr().err


def test_margins_of_a_garbled_file_fail(capsys):
    assert monitor_guide.main(["--values", str(CASES / "garbled.csv"), "--margins"]) == 1
    assert "garbled.csv:2" in capsys.readouterr().err


def test_window_limits_come_from_the_locked_table():
    assert monitor_guide.window_limits() == {"asserted_below": ("min", 1.067), "released_above": ("max", 1.2),
                                             "asserted_below_mc": ("min", 1.067), "released_above_mc": ("max", 1.2)}


def test_return_limit_comes_from_the_configuration():
    assert monitor_guide.window_limits(monitor_guide.CONFIG, monitor_guide.RETURN_ROWS) == \
        {"asserted_below_return": ("min", 1.067)}


def test_a_configuration_without_the_return_row_fails(capsys):
    assert monitor_guide.main(["--values", str(CASES / "values.csv"), "--margins", "--config",
                               str(monitor_guide.LIMITS)]) == 1
    assert "row asserted_below_return must have one limit" in capsys.readouterr().err


def test_a_limits_file_without_a_window_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "asserted_below"\nmin = 1.067\n')
    with pytest.raises(monitor_guide.FiguresError, match="row released_above must have one limit"):
        monitor_guide.window_limits(limits)


def test_a_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname =")
    with pytest.raises(monitor_guide.FiguresError, match="not a limits file"):
        monitor_guide.window_limits(limits)
    assert monitor_guide.main(["--values", str(CASES / "values.csv"), "--margins", "--limits", str(limits)]) == 1
