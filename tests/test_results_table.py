"""The README's results table (doc/results_table.py): layout only, every verdict copied."""

import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).parent
spec = importlib.util.spec_from_file_location("results_table", HERE.parent / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

CASES = HERE / "cases" / "results"
ROWS = [("settling", "step and back, |OUT| to 1 mV"), ("offset_trimmed", "trimmed offset"),
        ("offset_untrimmed_sigma", "offset_untrimmed_sigma")]


def inputs(values_text=None):
    """(figures, verdicts) of the case files, or of values_text in place of values.csv."""
    figures = results_table.values(values_text or (CASES / "values.csv").read_text())
    return figures, results_table.verdicts((CASES / "table.md").read_text())


def built():
    return results_table.table(ROWS, *inputs()).splitlines()


def test_each_corner_in_its_column_and_the_tools_verdict_copied():
    lines = built()
    assert lines[2] == "| settling | at most 5 | us | 1.9 | 3 | - | - | - | met on the schematic |"


def test_samples_give_their_span_in_both_orders():
    assert "| -0.3 .. 0.2 (2 samples) |" in built()[3]
    swapped = (CASES / "values.csv").read_text().replace("tt sample 1,0.2", "tt sample 1,-0.3", 1)
    swapped = swapped.replace("tt sample 2,-0.3", "tt sample 2,0.2", 1)
    assert "tt sample 1,-0.3" in swapped and "tt sample 2,0.2" in swapped
    assert "| -0.3 .. 0.2 (2 samples) |" in results_table.table(ROWS, *inputs(swapped)).splitlines()[3]


def test_a_statistic_keeps_its_label():
    assert "| 3.1 (sigma of 30 samples) |" in built()[4]


def test_escaped_bar_in_a_row_name_is_read():
    assert "step and back, |OUT| to 1 mV" in results_table.verdicts((CASES / "table.md").read_text())


def test_row_missing_from_the_tools_table_fails():
    figures, _ = inputs()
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
    with pytest.raises(results_table.TableError):
        results_table.table(ROWS[:2], *inputs())


def test_table_of_the_wrong_shape_fails():
    with pytest.raises(results_table.TableError):
        results_table.verdicts("| a | b |\n")


def test_each_rows_core_netlist_read_from_its_bench(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "signoff" / "ensign_drive.limits.toml").write_text(
        '[[spec]]\nname = "settling"\nfigure = "settle.t_us"\n[[spec]]\nname = "model_settling"\nfigure = "model.err"\n')
    (tmp_path / "signoff" / "ensign_drive.toml").write_text(
        '[[cell]]\nname = "ed_core"\nlayout = "build/layout/ed_core.gds"\n'
        '[[bench]]\nname = "settle"\ndeck = "benches/settle.sp"\n'
        '[[bench]]\nname = "blk_input"\ndeck = "benches/blk_input.sp"\n'
        '[[bench]]\nname = "blk_trim"\ndeck = "benches/blk_trim.sp"\n'
        '[[bench]]\nname = "offset"\ncommand = "python3 -m trim.offset_bench"\ncell = ["ed_bias", "ed_core"]\n'
        '[[spec]]\nname = "gm"\nfigure = "blk_input.gm"\n[[spec]]\nname = "dac"\nfigure = "blk_trim.i"\n'
        '[[spec]]\nname = "offset_trimmed"\nfigure = "offset.vos"\n')
    (tmp_path / "benches" / "settle.sp").write_text("* settle\nX1 VDD VSS EN INP OUT ensign_drive\n")
    (tmp_path / "benches" / "blk_input.sp").write_text("* blk\nxbias a b ed_bias\nxin a b c ed_input\n")
    (tmp_path / "benches" / "blk_trim.sp").write_text("* trim\nxtrim a b ed_trim\n")
    found = results_table.netlists_of_rows(tmp_path)
    assert found == {"settling": "extracted core", "model_settling": "no bench", "gm": "schematic parts",
                     "dac": "no core", "offset_trimmed": "extracted core"}
    # without the layout key the core is the schematic's
    top = tmp_path / "signoff" / "ensign_drive.toml"
    top.write_text(top.read_text().replace('layout = "build/layout/ed_core.gds"\n', ""))
    assert results_table.netlists_of_rows(tmp_path)["settling"] == "schematic"
    (tmp_path / "benches" / "settle.sp").unlink()
    with pytest.raises(results_table.TableError, match="settle.sp does not exist"):
        results_table.netlists_of_rows(tmp_path)


def test_a_caveat_follows_the_tools_status_and_only_its_row():
    figures = {"enable_overshoot": {"tt": (1.7, "mV")}, "startup": {"tt": (2.6, "us")}}
    judged = {"enable_overshoot": ("at most 10", "met on the schematic"), "startup": ("at most 10", "met on the schematic")}
    lines = results_table.table([("startup", "startup"), ("enable_overshoot", "enable_overshoot")], figures, judged).splitlines()
    assert lines[2].endswith("| met on the schematic |")
    assert lines[3].endswith("| met on the schematic, " + results_table.CAVEATS["enable_overshoot"] + " |")


def test_a_caveat_on_a_row_the_configuration_lacks_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(HERE.parent)
    monkeypatch.setitem(results_table.CAVEATS, "no_such_row", "in no case")
    assert results_table.main(tmp_path, "0000000", "2026-12-26") == 1
    assert "names rows the configuration does not: ['no_such_row']" in capsys.readouterr().err
