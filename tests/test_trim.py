"""Known-answer tests of the trim procedure (trim.procedure), the reading of ngspice's
output (trim.spice) and the offset bench's own pieces (trim.offset_bench).

Everything runs without ngspice except the tests marked ngspice, which start it on the
small decks in tests/cases/ (no PDK). ngspice's output snippets are files in tests/cases/.
"""

import math
import pathlib

import pytest

from trim import offset_bench, procedure, spice
from trim.offset_bench import BenchError, OffsetBench, Point
from trim.procedure import TrimError
from trim.spice import SpiceError

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def line(step_mv, zero_code):
    """The offset of an ideal DAC: vos(c) = step (c - zero_code) in mV."""
    return lambda code: step_mv * (code - zero_code)


# ---- the two-code trim -------------------------------------------------------------------

def test_line_gives_its_zero_code():
    found = procedure.trim(line(0.33, 40.3))
    assert found.code == 40
    assert abs(found.ideal_code - 40.3) < 1e-9
    assert abs(found.slope_mv - 0.33) < 1e-12
    assert abs(found.offset_mv - 0.33 * (40 - 40.3)) < 1e-12
    assert abs(found.residual_mv - 0.33 * (40 - 40.3)) < 1e-12
    assert not found.clamped
    assert set(found.offsets) == {16, 47, 39, 40, 41}


def test_line_below_the_balanced_point_rounds_up():
    found = procedure.trim(line(0.43, 25.7))
    assert found.code == 26
    assert abs(found.ideal_code - 25.7) < 1e-9
    assert abs(found.residual_mv - 0.43 * 0.3) < 1e-12


def test_verified_neighbour_beats_the_rounded_code():
    # the line says 40.45 -> 40, but code 40 sits 0.1 mV low (a DNL step): 41 is better
    def measure(code):
        return 0.33 * (code - 40.45) - (0.1 if code == 40 else 0.0)

    found = procedure.trim(measure)
    assert found.code == 41
    assert abs(found.offset_mv - 0.33 * 0.55) < 1e-12


def test_nearest_code_rounds_half_up_and_clamps():
    assert [procedure.nearest_code(x) for x in (25.7, 40.3, 40.5, 39.5, -5.6, 70.2)] == [26, 40, 41, 40, 0, 63]


def test_best_code_both_orders():
    assert procedure.best_code({39: 0.2, 40: -0.1, 41: 0.05}, 40.0) == 41
    assert procedure.best_code({39: 0.2, 40: 0.05, 41: -0.1}, 40.0) == 40
    assert procedure.best_code({39: -0.05, 40: 0.1, 41: 0.2}, 40.0) == 39


def test_best_code_tie_goes_to_the_code_nearer_the_ideal():
    assert procedure.best_code({40: 0.1, 41: -0.1}, 40.6) == 41
    assert procedure.best_code({40: -0.1, 41: 0.1}, 40.4) == 40


def test_worst_signed_both_orders_keeps_the_sign():
    assert procedure.worst_signed({0.25: 0.3, 2.75: -0.5}) == -0.5
    assert procedure.worst_signed({0.25: -0.5, 2.75: 0.3}) == -0.5
    assert procedure.worst_signed({-40: 0.5, 85: -0.3}) == 0.5
    assert procedure.worst_signed({-40: -0.3, 85: 0.5}) == 0.5


def test_sample_above_the_range_is_clamped_and_reported():
    found = procedure.trim(line(0.33, 70.2))
    assert found.code == 63
    assert found.clamped
    assert abs(found.ideal_code - 70.2) < 1e-9
    assert abs(found.residual_mv - 0.33 * (63 - 70.2)) < 1e-9
    assert abs(found.offset_mv - 0.33 * (63 - 70.2)) < 1e-9


def test_sample_below_the_range_is_clamped_and_reported():
    found = procedure.trim(line(0.33, -5.6))
    assert found.code == 0
    assert found.clamped
    assert abs(found.ideal_code + 5.6) < 1e-9
    assert abs(found.residual_mv - 0.33 * 5.6) < 1e-9


def test_slope_of_the_wrong_sign_fails():
    with pytest.raises(TrimError, match=r"slope is -0\.33 mV/code.*makes it rise with the code"):
        procedure.trim(line(-0.33, 40.3))


def test_slope_too_small_fails():
    with pytest.raises(TrimError, match=r"under 0\.1045 \(a quarter of the measured step 0\.418 mV\)"):
        procedure.trim(line(0.05, 40.3))


def test_missing_measurement_fails():
    with pytest.raises(TrimError, match="no offset was measured at code 47"):
        procedure.trim(lambda code: None if code == 47 else 0.33 * (code - 40))


def test_non_number_and_non_finite_measurements_fail():
    with pytest.raises(TrimError, match="not a number"):
        procedure.trim(lambda code: "0.1")
    with pytest.raises(TrimError, match="not finite"):
        procedure.trim(lambda code: math.nan)
    with pytest.raises(TrimError, match="not finite"):
        procedure.Measurements(line(0.33, 40), known={32: math.inf})


def test_code_outside_the_dac_fails():
    for code in (-1, 64, 1.5, True):
        with pytest.raises(TrimError, match="not an integer in 0..63"):
            procedure.check_code(code)


def test_known_measurement_is_not_measured_again():
    asked = []

    def measure(code):
        asked.append(code)
        return 0.33 * (code - 40.3)

    meter = procedure.Measurements(measure, known={32: -2.5})
    assert meter(32) == -2.5
    assert meter(16) == meter(16)
    assert asked == [16]


# ---- the trim figures --------------------------------------------------------------------

def test_figures_known_answers_low_end_nearer():
    out = procedure.figures({0: -13.0, 31: -0.5, 32: 0.1, 63: 14.0, 40: 2.0})
    assert abs(out["vos_untrim_mv"] - (-0.2)) < 1e-12
    assert abs(out["trim_range_mv"] - 12.8) < 1e-12
    assert abs(out["trim_step_mv"] - 27.0 / 63) < 1e-12


def test_figures_known_answers_high_end_nearer():
    out = procedure.figures({0: -15.0, 31: -0.5, 32: 0.1, 63: 12.0})
    assert abs(out["vos_untrim_mv"] - (-0.2)) < 1e-12
    assert abs(out["trim_range_mv"] - 12.2) < 1e-12
    assert abs(out["trim_step_mv"] - 27.0 / 63) < 1e-12


def test_figures_missing_code_fails():
    with pytest.raises(TrimError, match=r"missing: \[63\]"):
        procedure.figures({0: -13.0, 31: -0.5, 32: 0.1})
    with pytest.raises(TrimError, match="no offset was measured at code 31"):
        procedure.figures({0: -13.0, 31: None, 32: 0.1, 63: 14.0})


# ---- reading ngspice's output ------------------------------------------------------------

def test_parse_value_of_print_and_meas_lines():
    assert spice.parse_value(case("op_hot.txt"), "vos_r1") == -3.051189062e-04
    assert spice.parse_value(case("op_hot.txt"), "bias_r1") == 2.7391886109e-05
    assert spice.parse_value(case("tran_meas.txt"), "vos_r1") == -1.008104e-03


@pytest.mark.parametrize("name, says", [("garbled_value.txt", "garbled"), ("nan_value.txt", "garbled"),
                                        ("unit_glued.txt", "garbled"), ("value_twice.txt", "2 times")])
def test_parse_value_garbled_fails(name, says):
    with pytest.raises(SpiceError, match=says):
        spice.parse_value(case(name), "vos_r1")


def test_parse_value_missing_fails():
    with pytest.raises(SpiceError, match="no line 'vos_r2 = number'"):
        spice.parse_value(case("op_hot.txt"), "vos_r2")
    with pytest.raises(SpiceError, match="no line"):
        spice.parse_value("", "vos_r1")


def test_parse_temperature():
    assert spice.parse_temperature(case("op_hot.txt")) == 85.0
    assert spice.parse_temperature(case("tran_meas.txt")) == 27.0
    with pytest.raises(SpiceError, match="found 2"):
        spice.parse_temperature(case("two_analyses.txt"))
    with pytest.raises(SpiceError, match="found 0"):
        spice.parse_temperature(case("garbled_value.txt"))


def test_problems_finds_a_failed_analysis():
    found = spice.problems(case("failed_op.txt"))
    assert found[0] == "Error: Iteration limit reached"
    assert "op simulation(s) aborted" in found
    assert spice.problems(case("op_hot.txt")) == []


# ---- the bench's pieces ------------------------------------------------------------------

def test_bit_levels():
    high = {name for name, volts in offset_bench.bit_levels(32, 3.3).items() if volts == 3.3}
    assert high == {"vt5"}
    levels = offset_bench.bit_levels(1, 3.0)
    assert levels == {"vt5": 0, "vt4": 0, "vt3": 0, "vt2": 0, "vt1": 0, "vt0": 3.0}
    assert offset_bench.bit_levels(40, 3.6) == {"vt5": 3.6, "vt4": 0, "vt3": 3.6, "vt2": 0, "vt1": 0, "vt0": 0}
    with pytest.raises(TrimError):
        offset_bench.bit_levels(64, 3.3)


def test_deck_text():
    text = offset_bench.deck(pathlib.Path("/h.spice"), pathlib.Path("/n.spice"), pathlib.Path("/u.spice"), 3.3)
    lines = text.splitlines()
    assert "Xdut VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive" in lines
    for part in ("Rser OUT nload 300", "Cload nload 0 50p", "Rload OUT 0 10000", "Rin vin INP 5k",
                 "Rsup vsup VDD 1", "Rgnd vgnd VSS 1", "Ren VDD EN 1k", "Rt5 t5s T5 1k"):
        assert part in lines
    # dc values at the power-up conditions (code 32, INP 1.5 V), transients from 0 V
    assert "Vsup vsup 0 DC 3.3 PWL(0 0 1e-05 3.3)" in lines
    assert "Vin vin 0 DC 1.5 PWL(0 0 2e-08 1.5)" in lines
    assert "Vt5 t5s 0 DC 3.3 PWL(0 0 1e-05 3.3)" in lines
    assert "Vt0 t0s 0 DC 0 PWL(0 0 1e-05 0)" in lines
    for path in ("/h.spice", "/n.spice", "/u.spice"):
        assert f'.include "{path}"' in lines
    assert lines[-1] == ".end"


SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def set_environment(monkeypatch, tmp_path, vdd="3.3"):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)


def test_environment_complete(monkeypatch, tmp_path):
    set_environment(monkeypatch, tmp_path)
    header, netlist, folder, vdd = offset_bench.environment()
    assert (header.name, netlist.name, folder, vdd) == ("header.spice", "cells.spice", tmp_path.resolve(), 3.3)


def test_environment_missing_fails(monkeypatch, tmp_path):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD not set"):
        offset_bench.environment()
    set_environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(BenchError, match="^SIGNOFF_DIR not set"):
        offset_bench.environment()


def test_environment_garbled_fails(monkeypatch, tmp_path):
    set_environment(monkeypatch, tmp_path, vdd="3.3V")
    with pytest.raises(BenchError, match="is not a number"):
        offset_bench.environment()
    set_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_such_cells.spice"))
    with pytest.raises(BenchError, match="no_such_cells.spice does not exist"):
        offset_bench.environment()


def test_upper_levels_drop_the_cells_given(tmp_path):
    (tmp_path / "circuits").mkdir()
    top = tmp_path / "circuits" / "ensign_drive.spice"
    top.write_text(".subckt ed_core a\nR1 a 0 1\n.ends ed_core\n.subckt ensign_drive a\nxc a ed_core\n.ends\n")
    text = offset_bench.upper_levels(tmp_path, {"ed_core"})
    assert text == ".subckt ensign_drive a\nxc a ed_core\n.ends\n"
    assert offset_bench.upper_levels(tmp_path, set()).startswith(".subckt ed_core a\nR1 a 0 1\n.ends ed_core\n")
    assert offset_bench.subcircuits(".SUBCKT Ed_Bias a b\n.ends\n .subckt ed_trim c\n") == {"ed_bias", "ed_trim"}
    top.unlink()
    with pytest.raises(BenchError, match="ensign_drive.spice does not exist"):
        offset_bench.upper_levels(tmp_path, set())


def test_operating_point_agrees_with_power_up():
    tran = Point(vos_mv=0.0, vout_v=1.5, bias_a=26e-6)
    offset_bench.check_agreement(tran, Point(0.0, 1.5 + 0.05e-3, 26e-6 * 1.009))
    offset_bench.check_agreement(tran, Point(0.0, 1.5 - 0.05e-3, 26e-6 * 0.991))
    for op in (Point(0.0, 1.5, 26e-6 * 1.012), Point(0.0, 1.5, 26e-6 * 0.988)):
        with pytest.raises(BenchError, match="more than 1% apart"):
            offset_bench.check_agreement(tran, op)
    for op in (Point(0.0, 1.5 + 0.15e-3, 26e-6), Point(0.0, 1.5 - 0.15e-3, 26e-6)):
        with pytest.raises(BenchError, match="more than 0.1 mV apart"):
            offset_bench.check_agreement(tran, op)
    with pytest.raises(BenchError, match="power-up transient ends"):
        offset_bench.check_agreement(Point(0.0, 1.5, 0.0), Point(0.0, 1.5, 0.0))


class Recorder:
    """A stand-in session: keeps the commands and answers with a stored ngspice answer."""

    def __init__(self, answer):
        self.answer, self.commands = answer, []

    def run(self, *commands):
        self.commands += commands
        return self.answer


def test_bench_point_reads_one_answer():
    session = Recorder(case("op_hot.txt"))
    bench = OffsetBench(session, 3.3)
    found = bench.point(40, 2.25, 85)
    assert abs(found.vos_mv - (-0.3051189062)) < 1e-12
    assert found.vout_v == 1.4996948811
    assert found.bias_a == 2.7391886109e-05
    assert session.commands[:8] == ["alter vt5 dc = 3.3", "alter vt4 dc = 0", "alter vt3 dc = 3.3", "alter vt2 dc = 0",
                                    "alter vt1 dc = 0", "alter vt0 dc = 0", "alter vin dc = 2.25", "option temp=85"]
    assert "op" in session.commands
    assert abs(bench.least_bias_a - 2.7391886109e-05) < 1e-18


def test_bench_point_other_temperature_fails():
    with pytest.raises(BenchError, match="asked for 27 C, ngspice simulated at 85 C"):
        OffsetBench(Recorder(case("op_hot.txt")), 3.3).point(40, 1.5, 27)


def test_bench_point_dead_bias_fails():
    with pytest.raises(BenchError, match="0.312 uA, under 5 uA: the bias is off"):
        OffsetBench(Recorder(case("op_dead_bias.txt")), 3.3).point(40, 1.5, 27)


def test_bench_point_garbled_answer_fails():
    with pytest.raises(BenchError, match="code 40, INP 1.5 V, 27 C: .*no line 'vos_r1"):
        OffsetBench(Recorder(case("op_unprinted.txt")), 3.3).point(40, 1.5, 27)


def test_bench_power_up_reads_the_transient():
    session = Recorder(case("trim_power_up.txt"))
    found = OffsetBench(session, 3.3).power_up()
    assert len(found) == 1
    assert abs(found[0].vos_mv - 0.1901892) < 1e-12
    assert (found[0].vout_v, found[0].bias_a) == (1.500190, 2.661202e-05)
    assert session.commands[:7] == ["alter @vt5[pwl] = [ 0 0 1e-05 3.3 ]", "alter @vt4[pwl] = [ 0 0 1e-05 0 ]",
                                    "alter @vt3[pwl] = [ 0 0 1e-05 0 ]", "alter @vt2[pwl] = [ 0 0 1e-05 0 ]",
                                    "alter @vt1[pwl] = [ 0 0 1e-05 0 ]", "alter @vt0[pwl] = [ 0 0 1e-05 0 ]",
                                    "alter @vin[pwl] = [ 0 0 2e-08 1.5 ]"]
    assert "tran 1e-07 2e-05 0 uic" in session.commands
    assert "option temp=27" in session.commands
    assert "meas tran bias_r1l1 avg ibias from=1.8e-05 to=2e-05" in session.commands


# ---- the input walk and the transients that hold the operating points ----------------------

def test_walk_of_one_level_is_the_power_up():
    points, windows, stop = offset_bench.walk([1.5])
    assert points == [(0.0, 0.0), (20e-9, 1.5)]
    assert windows == [(pytest.approx(18e-6, abs=1e-15), 20e-6)]
    assert stop == 20e-6


def test_walk_of_four_levels():
    points, windows, stop = offset_bench.walk([0.25, 0.75, 2.25, 2.75])
    expected = [(0, 0), (0.02, 0.25), (20.1, 0.25), (20.12, 0.75), (28.2, 0.75), (28.22, 2.25),
                (36.3, 2.25), (36.32, 2.75)]
    assert [(round(time * 1e6, 6), volts) for time, volts in points] == expected
    # each window: the level's last 2 us, ending one print step before the next edge
    assert [(round(begin * 1e6, 6), round(end * 1e6, 6)) for begin, end in windows] == [
        (18, 20), (26.1, 28.1), (34.2, 36.2), (42.3, 44.3)]
    assert round(stop * 1e6, 6) == 44.3
    assert offset_bench.text_of(points[:3]) == "0 0 2e-08 0.25 2.01e-05 0.25"


def test_walk_without_levels_or_with_a_garbled_level_fails():
    with pytest.raises(BenchError, match="at least one level"):
        offset_bench.walk([])
    for level in ("0.25", None, math.nan, math.inf, True):
        with pytest.raises(BenchError, match="is not a voltage"):
            offset_bench.walk([0.25, level])


def test_bench_power_up_walks_the_input():
    session = Recorder(case("trim_walk.txt"))
    found = OffsetBench(session, 3.3).power_up(40, (0.25, 0.75, 2.25, 2.75))
    assert [point.vout_v for point in found] == [0.2504007, 0.7502580, 2.250203, 2.750334]
    assert [point.bias_a for point in found] == [2.381202e-05, 2.460228e-05, 2.565640e-05, 2.449770e-05]
    assert abs(found[3].vos_mv - 0.3341170) < 1e-12
    assert session.commands[:7] == ["alter @vt5[pwl] = [ 0 0 1e-05 3.3 ]", "alter @vt4[pwl] = [ 0 0 1e-05 0 ]",
                                    "alter @vt3[pwl] = [ 0 0 1e-05 3.3 ]", "alter @vt2[pwl] = [ 0 0 1e-05 0 ]",
                                    "alter @vt1[pwl] = [ 0 0 1e-05 0 ]", "alter @vt0[pwl] = [ 0 0 1e-05 0 ]",
                                    "alter @vin[pwl] = [ 0 0 2e-08 0.25 2.01e-05 0.25 2.012e-05 0.75 "
                                    "2.82e-05 0.75 2.822e-05 2.25 3.63e-05 2.25 3.632e-05 2.75 ]"]
    assert "tran 1e-07 4.43e-05 0 uic" in session.commands
    assert "meas tran vout_r1l2 avg v(out) from=2.61e-05 to=2.81e-05" in session.commands
    assert "meas tran bias_r1l4 avg ibias from=4.23e-05 to=4.43e-05" in session.commands


def test_bench_power_up_missing_or_garbled_level_fails():
    levels = (0.25, 0.75, 2.25, 2.75)
    with pytest.raises(BenchError, match=r"code 40, INP 0.25, 0.75, 2.25, 2.75 V, 27 C: .*no line 'vout_r1l3"):
        OffsetBench(Recorder(case("trim_walk_missing.txt")), 3.3).power_up(40, levels)
    with pytest.raises(BenchError, match="garbled ngspice line for bias_r1l2"):
        OffsetBench(Recorder(case("trim_walk_garbled.txt")), 3.3).power_up(40, levels)
    # one level more than the answer holds
    with pytest.raises(BenchError, match="no line 'vos_r1l5"):
        OffsetBench(Recorder(case("trim_walk.txt")), 3.3).power_up(40, levels + (1.5,))


def test_bench_power_up_other_temperature_fails():
    with pytest.raises(BenchError, match="asked for -40 C, ngspice simulated at 27 C"):
        OffsetBench(Recorder(case("trim_power_up.txt")), 3.3).power_up(32, (1.5,), -40)


def held(bias_pct=0.0, out_mv=0.0):
    """A (transient, operating point) pair whose operating point is off by bias_pct and out_mv."""
    return Point(0.0, 1.5, 26e-6), Point(0.0, 1.5 + out_mv / 1e3, 26e-6 * (1 + bias_pct / 100))


def test_agreement_worst_of_both_orders_keeps_the_sign():
    pairs = {"a": held(0.4, 0.05), "b": held(-0.6, -0.03), "c": held(0.1, 0.0)}
    for order in (pairs, dict(reversed(pairs.items()))):
        bias_pct, out_mv = offset_bench.agreement(order)
        assert abs(bias_pct - (-0.6)) < 1e-9
        assert abs(out_mv - 0.05) < 1e-9
    bias_pct, out_mv = offset_bench.agreement({"a": held(-0.2, -0.08), "b": held(0.3, 0.02)})
    assert abs(bias_pct - 0.3) < 1e-9 and abs(out_mv - (-0.08)) < 1e-9
    bias_pct, out_mv = offset_bench.agreement({"b": held(0.3, 0.02), "a": held(-0.2, -0.08)})
    assert abs(bias_pct - 0.3) < 1e-9 and abs(out_mv - (-0.08)) < 1e-9


def test_agreement_fails_on_any_pair_and_names_it():
    for bad in (held(1.2, 0.0), held(-1.2, 0.0)):
        with pytest.raises(BenchError, match="^code 40, INP 2.75 V, 27 C: bias current: .*more than 1% apart"):
            offset_bench.agreement({"code 40, INP 0.25 V, 27 C": held(0.5, 0.05), "code 40, INP 2.75 V, 27 C": bad})
    for bad in (held(0.0, 0.15), held(0.0, -0.15)):
        with pytest.raises(BenchError, match="^code 40, INP 1.5 V, -40 C: OUT: .*more than 0.1 mV apart"):
            offset_bench.agreement({"code 40, INP 1.5 V, -40 C": bad, "code 40, INP 1.5 V, 85 C": held()})
    with pytest.raises(BenchError, match="no operating point was held against a transient"):
        offset_bench.agreement({})


class LineBench:
    """A bench stand-in: vos = 0.43 (c - 33.2) + 0.2 (INP - 1.5 V) + 0.001 (T - 27 C) mV, a live 26 uA bias;
    drift_mv is added to every operating point after the first (a mismatch draw that does not hold);
    held = {(INP, T): (bias %, OUT mV)} by which a transient falls short of its operating point."""

    def __init__(self, drift_mv=0.0, held=None):
        self.runs, self.least_bias_a, self.drift_mv = 0, 26e-6, drift_mv
        self.held, self.transients = held or {}, []

    @staticmethod
    def vos(code, vinp, temp):
        return 0.43 * (code - 33.2) + 0.2 * (vinp - 1.5) + 0.001 * (temp - 27)

    def power_up(self, code=32, levels=(1.5,), temp=27):
        self.runs += 1
        self.transients.append((code, tuple(levels), temp))
        found = []
        for vinp in levels:
            bias_pct, out_mv = self.held.get((vinp, temp), (0.0, 0.0))
            vos = self.vos(code, vinp, temp) - out_mv
            found.append(Point(vos, vinp + vos / 1e3, 26e-6 * (1 - bias_pct / 100)))
        return found

    def point(self, code, vinp=1.5, temp=27):
        self.runs += 1
        vos = self.vos(code, vinp, temp) + (self.drift_mv if self.runs > 2 else 0.0)
        return Point(vos, vinp + vos / 1e3, 26e-6)

    def measure(self, code, vinp=1.5, temp=27):
        return self.point(code, vinp, temp).vos_mv


def test_bench_figures_known_answers():
    bench = LineBench()
    out = offset_bench.figures(bench)
    expected = {"code": 33, "vos_trim_mv": -0.086, "vos_untrim_mv": 0.43 * (31.5 - 33.2),
                "trim_step_mv": 0.43, "trim_range_mv": 0.43 * 31.5, "ideal_code": 33.2,
                "vos_trim_cm_mv": -0.086 - 0.25, "vos_trim_temp_mv": -0.086 - 0.067,
                "vos_cm_2p75v_mv": -0.086 + 0.25, "vos_temp_85c_mv": -0.086 + 0.058,
                "vos_code32_again_mv": 0.43 * (32 - 33.2), "residual_mv": -0.086, "clamped": 0,
                "ibias_tran_ua": 26.0, "ibias_op_ua": 26.0, "vout_op_tran_mv": 0.0,
                "op_tran_points": 7, "ibias_op_tran_worst_pct": 0.0, "vout_op_tran_worst_mv": 0.0}
    for name, value in expected.items():
        assert abs(out[name] - value) < 1e-9, name
    assert not [name for name in out if "." in name]
    # the walk and the two temperatures at the chosen code, after the power-up at code 32
    assert bench.transients == [(32, (1.5,), 27), (33, (0.25, 0.75, 2.25, 2.75), 27), (33, (1.5,), -40),
                                (33, (1.5,), 85)]


def test_bench_figures_print_the_worst_transient_difference():
    held = {(0.25, 27): (0.3, 0.02), (2.75, 27): (-0.5, -0.01), (1.5, -40): (0.2, -0.07), (1.5, 85): (0.1, 0.04)}
    out = offset_bench.figures(LineBench(held=held))
    # worst operating point against its transient: 1 / 1.005 - 1 = -0.4975% (2.75 V), -0.07 mV (-40 C)
    assert abs(out["ibias_op_tran_worst_pct"] - 100 * (1 / (1 + 0.005) - 1)) < 1e-9
    assert abs(out["vout_op_tran_worst_mv"] - (-0.07)) < 1e-9
    assert out["op_tran_points"] == 7


def test_bench_figures_fail_when_a_transient_disagrees():
    with pytest.raises(BenchError, match=r"^code 33, INP 0.75 V, 27 C: OUT: .*more than 0.1 mV apart"):
        offset_bench.figures(LineBench(held={(0.75, 27): (0.0, 0.12)}))
    with pytest.raises(BenchError, match=r"^code 33, INP 1.5 V, 85 C: bias current: .*more than 1% apart"):
        offset_bench.figures(LineBench(held={(1.5, 85): (1.5, 0.0)}))


def test_bench_figures_fail_when_the_draw_does_not_hold():
    with pytest.raises(BenchError, match="the mismatch draw or the temperature did not hold"):
        offset_bench.figures(LineBench(drift_mv=0.01))


# ---- the pipe-mode session on a real ngspice (no PDK) ------------------------------------

@pytest.mark.ngspice
def test_session_known_divider(tmp_path):
    with spice.Session(CASES / "divider.sp", tmp_path / "divider.log") as session:
        answers = []
        for command in ("alter v1 dc = 2", "option temp=127", "alter v1 dc = 3\noption temp=27"):
            text = session.run(*command.split("\n"), "op", "let vmid = v(mid)", "print vmid", "destroy all")
            answers.append((spice.parse_temperature(text), spice.parse_value(text, "vmid")))
    assert answers[0][0] == 27.0 and abs(answers[0][1] - 1.0) < 1e-9
    assert answers[1][0] == 127.0 and abs(answers[1][1] - 2.0 / 3.0) < 1e-9
    assert answers[2][0] == 27.0 and abs(answers[2][1] - 1.5) < 1e-9


@pytest.mark.ngspice
def test_session_broken_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="unknown subckt: x1 in 0 nokit_missing_cell"):
        with spice.Session(CASES / "broken.sp", tmp_path / "broken.log"):
            pass
