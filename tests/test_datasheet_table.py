"""The datasheet's characteristics table: spans over corners and samples, the model's printout."""

import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("datasheet_table", HERE.parent / "doc" / "datasheet_table.py")
sheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sheet)


def test_span_over_corners_in_both_orders():
    a = {"tt": (1.4, "us"), "ss_cold": (2.2, "us"), "ss_hot": (2.0, "us"), "ff_cold": (1.0, "us"), "ff_hot": (0.9, "us")}
    assert sheet.span(a) == (0.9, 1.4, 2.2, "")
    b = {"tt": (1.4, "us"), "ss_cold": (0.9, "us"), "ss_hot": (2.0, "us"), "ff_cold": (1.0, "us"), "ff_hot": (2.2, "us")}
    assert sheet.span(b) == (0.9, 1.4, 2.2, "")


def test_span_of_samples_and_of_one_corner():
    samples = {f"tt sample {k}": (float(v), "mV") for k, v in enumerate([-0.2, 0.1, 0.05])}
    assert sheet.span(samples) == (-0.2, 0.05, 0.1, "3 samples at tt, typ the median")
    assert sheet.span({"tt": (29.8, "uA")}) == (None, 29.8, None, "tt only")
    assert sheet.span({"tt, sigma of 30 samples": (3.17, "mV")}) == (None, 3.17, None, "tt sigma of 30 samples")
    with pytest.raises(sheet.SheetError):
        sheet.span({})
    with pytest.raises(sheet.SheetError, match="beside single figures"):
        sheet.span({"tt sample 1": (1.0, "V"), "tt sample 2": (2.0, "V"), "ss_cold": (3.0, "V")})


def test_span_of_samples_at_two_corners_in_both_orders():
    a = {"tt sample 1": (9.0, "uA"), "tt sample 2": (11.0, "uA"), "tt sample 3": (10.0, "uA"),
         "ss_cold sample 1": (6.0, "uA"), "ss_cold sample 2": (7.5, "uA")}
    assert sheet.span(a) == (6.0, 10.0, 11.0, "3 samples at tt and 2 samples at ss_cold, typ the median at tt")
    b = {"tt sample 1": (6.0, "uA"), "tt sample 2": (7.5, "uA"),
         "ss_cold sample 1": (9.0, "uA"), "ss_cold sample 2": (11.0, "uA"), "ss_cold sample 3": (10.0, "uA")}
    low, typ, high, _ = sheet.span(b)
    assert (low, typ, high) == (6.0, 7.5, 11.0)


def test_printout_reader():
    assert sheet.printout("a = 1.5\nb = -2e-3\nnot a figure\n", "x") == {"a": 1.5, "b": -2e-3}
    with pytest.raises(sheet.SheetError, match="garbled"):
        sheet.printout("a = 1.5x\n", "x")
    with pytest.raises(sheet.SheetError, match="not finite"):
        sheet.printout("a = nan\n", "x")


def test_model_table_needs_every_corner(tmp_path):
    with pytest.raises(sheet.SheetError, match="does not exist"):
        sheet.model_table(tmp_path)
    lines = "\n".join(f"{name} = 1.0" for _, m, t, _ in sheet.MODEL_FIGURES for name in (m, t) if name)
    for corner in sheet.rt.CORNERS:
        (tmp_path / "model" / corner).mkdir(parents=True)
        (tmp_path / "model" / corner / "command.log").write_text(lines)
    table = sheet.model_table(tmp_path)
    assert len(table) == 2 + len(sheet.MODEL_FIGURES)
    (tmp_path / "model" / "ff_hot" / "command.log").write_text("model_t_settle_us = 1.0\n")
    with pytest.raises(sheet.SheetError, match="printed no"):
        sheet.model_table(tmp_path)


def test_characteristics_rows_limits_and_repeats():
    rows = [("settling", "settling about"), ("quiescent_stretch", "q stretch")]
    figures = {"settling": {c: (v, "us") for c, v in zip(sheet.rt.CORNERS, (1.4, 2.2, 2.0, 1.0, 0.9))},
               "quiescent_stretch": {"tt": (29.8, "uA")}}
    judged = {"settling about": ("at most 5", "met"), "q stretch": ("at most 30", "met")}
    lines = sheet.characteristics(rows, figures, {"settling": "extracted core", "quiescent_stretch": "extracted core"},
                                  {"quiescent_stretch"}, judged)
    assert lines[2] == "| Settling time, 2.5 V step to 1 mV | settling | at most 5 | 0.9 | 1.4 | 2.2 | us | extracted core |  |"
    assert len(lines) == 3
    with pytest.raises(sheet.SheetError, match="no parameter name"):
        sheet.characteristics([("new_row", "new about")], {"new_row": {"tt": (1.0, "V")}}, {"new_row": "extracted core"},
                              set(), {"new about": ("at most 2", "met")})
    with pytest.raises(sheet.SheetError, match="table.md"):
        sheet.characteristics(rows, figures, {}, {"quiescent_stretch"}, {})
    with pytest.raises(sheet.SheetError, match="no figure"):
        sheet.characteristics(rows, {}, {}, {"quiescent_stretch"}, judged)


def test_a_rows_conditions_follow_its_samples_note():
    figures = {"psrr_vss_dc_mismatch": {f"ss_cold sample {k}": (v, "dB") for k, v in enumerate([78.4, 123.2, 92.8])},
               "psrr_vss_dc": {c: (v, "dB") for c, v in zip(sheet.rt.CORNERS, (120.6, 106.3, 92.9, 106.1, 116.0))},
               "swing_low": {c: (v, "mV") for c, v in zip(sheet.rt.CORNERS, (35.3, 26.5, 46.6, 25.4, 43.7))}}
    rows = [(name, name) for name in figures]
    judged = {name: ("at least 60", "met") for name in figures}
    lines = sheet.characteristics(rows, figures, {name: "extracted core" for name in figures}, set(), judged)
    assert lines[2].endswith("| 3 samples at ss_cold, typ the median, INP 1.5 V |")
    assert lines[3].endswith("| extracted core | INP 1.5 V |")
    assert lines[4] == "| Output swing, rise from VSS, 10 kohm to VDD | swing_low | at least 60 | 25.4 | 35.3 | 46.6 | mV | extracted core |  |"


def test_conditions_of_a_row_the_configuration_lacks_fail(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(HERE.parent)
    monkeypatch.setitem(sheet.CONDITIONS, "no_such_row", "INP 1.5 V")
    assert sheet.main(tmp_path, "0000000", "2026-12-26") == 1
    assert "names rows the configuration does not: ['no_such_row']" in capsys.readouterr().err
