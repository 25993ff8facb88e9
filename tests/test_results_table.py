"""The README's results table (docs/results_table.py): layout only, every verdict copied."""

import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).parent
spec = importlib.util.spec_from_file_location("results_table", HERE.parent / "docs" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

CASES = HERE / "cases" / "results"
ROWS = [("settling", "step and back, |OUT| to 1 mV"), ("offset_trimmed", "trimmed offset"),
        ("offset_untrimmed_sigma", "offset_untrimmed_sigma")]


def built():
    figures = results_table.values((CASES / "values.csv").read_text())
    judged = results_table.verdicts((CASES / "table.md").read_text())
    return results_table.table(ROWS, figures, judged).splitlines()


def test_each_corner_in_its_column_and_the_tools_verdict_copied():
    lines = built()
    assert lines[2] == "| settling | at most 5 | us | 1.9 | 3 | - | - | - | met on the schematic |"


def test_samples_give_their_span_in_both_orders():
    assert "| -0.3 .. 0.2 (2 samples) |" in built()[3]
    text = (CASES / "values.csv").read_text().replace("tt sample 1,0.2", "tt sample 1,-0.3X")
    text = text.replace("tt sample 2,-0.3", "tt sample 2,0.2").replace("-0.3X", "-0.3")
    figures = results_table.values(text)
    judged = results_table.verdicts((CASES / "table.md").read_text())
    assert "| -0.3 .. 0.2 (2 samples) |" in results_table.table(ROWS, figures, judged).splitlines()[3]


def test_a_statistic_keeps_its_label():
    assert "| 3.1 (sigma of 30 samples) |" in built()[4]


def test_escaped_bar_in_a_row_name_is_read():
    assert "step and back, |OUT| to 1 mV" in results_table.verdicts((CASES / "table.md").read_text())


def test_row_missing_from_the_tools_table_fails():
    figures = results_table.values((CASES / "values.csv").read_text())
    with pytest.raises(results_table.TableError):
        results_table.table(ROWS + [("startup", "start-up")], figures, {})


def test_garbled_or_missing_value_fails():
    with pytest.raises(results_table.TableError):
        results_table.values("row,where,value,unit\nsettling,tt,1.9.2,us\n")
    with pytest.raises(results_table.TableError):
        results_table.values("row,where,value,unit\nsettling,tt,nan,us\n")
    with pytest.raises(results_table.TableError):
        results_table.values("")


def test_value_of_a_row_the_configuration_lacks_fails():
    figures = results_table.values((CASES / "values.csv").read_text())
    judged = results_table.verdicts((CASES / "table.md").read_text())
    with pytest.raises(results_table.TableError):
        results_table.table(ROWS[:2], figures, judged)


def test_table_of_the_wrong_shape_fails():
    with pytest.raises(results_table.TableError):
        results_table.verdicts("| a | b |\n")
