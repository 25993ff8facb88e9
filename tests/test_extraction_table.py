"""The design notes' table of schematic against extracted core (doc/extraction_table.py)."""

import importlib.util
import pathlib
import sys

import pytest

HERE = pathlib.Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "doc"))
spec = importlib.util.spec_from_file_location("extraction_table", HERE.parent / "doc" / "extraction_table.py")
extraction_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extraction_table)
TableError = extraction_table.TableError

ROWS = [("settling", "step and back, |OUT| to 1 mV"), ("offset_trimmed", "trimmed offset"),
        ("offset_untrimmed_sigma", "offset_untrimmed_sigma")]


def run(folder):
    folder = HERE / "cases" / folder
    return (extraction_table.values((folder / "values.csv").read_text()),
            extraction_table.worst((folder / "table.md").read_text()))


def test_tt_and_worst_of_each_run_and_the_change_marked_past_10_pct():
    lines = extraction_table.table(ROWS, [run("results"), run("extraction")]).splitlines()
    assert lines[2] == "| settling | us | 1.9 | 2.5 | 3 (ss_cold) | 3.3 (ss_cold) | +10.0% |"
    assert lines[3].endswith("| -0.3 (tt sample 2) | -0.2 (tt sample 2) | +33.3% ** |")
    assert lines[4].endswith("| 3.1 (tt, sigma of 30 samples) | 2 (tt, sigma of 30 samples) | -35.5% ** |")


def test_change_in_both_orders_and_from_zero():
    assert extraction_table.change_pct(2.0, 2.5) == pytest.approx(25.0)
    assert extraction_table.change_pct(2.5, 2.0) == pytest.approx(-20.0)
    assert extraction_table.change_pct(-0.3, -0.2) == pytest.approx(33.333, rel=1e-4)
    assert extraction_table.change_pct(0.0, 1.0) is None


def test_missing_row_or_garbled_worst_fails():
    figures, judged = run("extraction")
    del figures["settling"]
    with pytest.raises(TableError, match="row settling is missing"):
        extraction_table.table(ROWS, [run("results"), (figures, judged)])
    with pytest.raises(TableError, match="is not a number"):
        extraction_table.worst("| a | at most 1 | lots | us | tt | 1 | 2 | met |\n")
    assert extraction_table.worst("| a | at most 1 |  | us |  |  |  | not measured |\n") == {"a": (None, "not measured")}
    with pytest.raises(TableError, match="no rows"):
        extraction_table.worst("nothing\n")
    assert extraction_table.main(str(HERE / "no_such_folder"), str(HERE), "a", "b") == 1
