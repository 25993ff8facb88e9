"""The model's equations and the model bench's readers: known answers, both orders, bad inputs."""

import math
import pathlib

import numpy as np
import pytest

from model import bench
from model import equations as eq

CASES = pathlib.Path(__file__).parent / "cases" / "model"


# ---- settling ----------------------------------------------------------------------------

def test_single_pole_settles_in_ln2500_time_constants():
    # a fast input edge, no slew limit, the second pole far away: one pole at f_u
    f_u = 1e6
    t, v = eq.follower_step(0.25, 2.75, 1e-12, lambda v: f_u, lambda v: 100e6, lambda v: 1e12, 3e-6, 0.5e-9)
    expected = math.log(2.5 / 1e-3) / (2 * math.pi * f_u)          # 1.245 us
    assert eq.settling_time(t, v, 2.75, 1e-3, 0.0) == pytest.approx(expected, rel=0.01)


def test_falling_edge_settles_as_the_rising_one():
    f_u = 1e6
    t, v = eq.follower_step(2.75, 0.25, 1e-12, lambda v: f_u, lambda v: 100e6, lambda v: 1e12, 3e-6, 0.5e-9)
    assert v[-1] == pytest.approx(0.25, abs=1e-4)
    assert eq.settling_time(t, v, 0.25, 1e-3, 0.0) == pytest.approx(math.log(2500) / (2 * math.pi * f_u), rel=0.01)


def test_slew_then_linear():
    # slew at SR until the error is SR / w_u, then one pole: t = (2.5 - SR/w_u)/SR + ln((SR/w_u)/1 mV)/w_u
    f_u, sr = 1e6, 2e6
    w_u = 2 * math.pi * f_u
    t, v = eq.follower_step(0.25, 2.75, 1e-12, lambda v: f_u, lambda v: 100e6, lambda v: sr, 4e-6, 0.5e-9)
    knee = sr / w_u
    expected = (2.5 - knee) / sr + math.log(knee / 1e-3) / w_u        # 1.11 + 0.94 us
    assert eq.settling_time(t, v, 2.75, 1e-3, 0.0) == pytest.approx(expected, rel=0.01)


def test_a_step_too_long_fails():
    with pytest.raises(eq.ModelError, match="too long"):
        eq.follower_step(0.25, 2.75, 1e-12, lambda v: 1e6, lambda v: 1e12, lambda v: 1e12, 1e-6, 0.5e-9)


def test_kick_starts_the_edge_ahead():
    # a kick of 1 V on a 2.5 V step slewing at 2 V/us saves about 0.5 us
    args = (0.25, 2.75, 1e-12, lambda v: 1e6, lambda v: 100e6, lambda v: 2e6, 4e-6, 0.5e-9)
    plain = eq.settling_time(*eq.follower_step(*args), 2.75, 1e-3, 0.0)
    ahead = eq.settling_time(*eq.follower_step(*args, kick=1.0), 2.75, 1e-3, 0.0)
    assert plain - ahead == pytest.approx(0.5e-6, rel=0.05)
    # the same on a falling edge: the kick goes toward the end level
    down = (2.75, 0.25) + args[2:]
    assert eq.settling_time(*eq.follower_step(*down, kick=1.0), 0.25, 1e-3, 0.0) == pytest.approx(ahead, rel=0.01)
    assert eq.tail_node_kick(0.5e-12, 2.0, 1.0e-12) == pytest.approx(1.0)
    assert eq.tail_node_kick(0.5e-12, -2.0, 1.0e-12) == pytest.approx(1.0)


def test_settling_time_of_a_known_record_and_its_faults():
    t = np.linspace(0, 10e-6, 10001)
    v = 2.75 - 2.5 * np.exp(-t / 1e-6)
    assert eq.settling_time(t, v, 2.75, 1e-3, 0.0) == pytest.approx(1e-6 * math.log(2500), rel=1e-3)
    # timed from a later reference
    assert eq.settling_time(t, v, 2.75, 1e-3, 1e-6) == pytest.approx(1e-6 * (math.log(2500) - 1), rel=1e-3)
    with pytest.raises(eq.ModelError, match="too short"):
        eq.settling_time(t[:3000], v[:3000], 2.75, 1e-3, 0.0)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(eq.ModelError, match="not finite"):
        eq.settling_time(t, bad, 2.75, 1e-3, 0.0)


def test_worse_edge_in_both_orders():
    assert eq.worse_edge(1.4, 1.1) == 1.4
    assert eq.worse_edge(1.1, 1.4) == 1.4
    with pytest.raises(eq.ModelError):
        eq.worse_edge(None, 1.0)


def test_relative_error_both_signs():
    assert eq.relative_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert eq.relative_error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(eq.ModelError):
        eq.relative_error_pct(1.0, 0.0)


# ---- small signal ---------------------------------------------------------------------------

def test_two_pole_loop_known_answer():
    f_u, f_2 = eq.two_pole_loop(1e6, 45.0)
    assert f_2 == pytest.approx(1e6)
    assert f_u == pytest.approx(math.sqrt(2) * 1e6)
    # a larger margin puts the second pole further out
    assert eq.two_pole_loop(1e6, 76.0)[1] > 4e6
    for bad in (0.0, 90.0, 120.0, float("nan")):
        with pytest.raises(eq.ModelError):
            eq.two_pole_loop(1e6, bad)


def test_unity_gain_of_a_two_pole_loop():
    f = np.logspace(0, 8, 401)
    f_u, f_2 = 2e6, 5e6
    loop = (f_u / (1j * f)) / (1 + 1j * f / f_2)
    f_c, pm = eq.unity_gain(f, loop)
    assert pm == pytest.approx(90 - math.degrees(math.atan(f_c / f_2)), abs=0.05)
    assert pm < 90 and pm > 60
    back_u, back_2 = eq.two_pole_loop(f_c, pm)
    assert back_u == pytest.approx(f_u, rel=0.01)
    assert back_2 == pytest.approx(f_2, rel=0.01)
    with pytest.raises(eq.ModelError, match="0 dB"):
        eq.unity_gain(f, loop / 1e9)


def test_gm_from_unity_gain():
    assert eq.gm_from_unity_gain(1e6, 1e-12) == pytest.approx(2 * math.pi * 1e-6)


# ---- slew ---------------------------------------------------------------------------------

def test_slew_rate_and_crossing():
    assert eq.slew_rate(3e-6, 1.5e-12) == pytest.approx(2e6)
    assert eq.slew_rate(3e-6, 1.0e-12, 0.5e-12) == pytest.approx(2e6)
    assert list(eq.slew_rate([3e-6, 1.5e-6], 1.5e-12)) == pytest.approx([2e6, 1e6])
    with pytest.raises(eq.ModelError):
        eq.slew_rate(-1e-6, 1e-12)
    assert eq.node_capacitance(1e-6, 2e6) == pytest.approx(0.5e-12)
    assert eq.node_capacitance(-1e-6, -2e6) == pytest.approx(0.5e-12)
    with pytest.raises(eq.ModelError):
        eq.node_capacitance(1e-6, 0.0)
    levels = np.array([0.25, 1.0, 2.0, 2.75])
    falling = np.array([3e-6, 3e-6, 1e-6, 0.0])      # a tail running out as the level rises
    assert eq.crossing_level(levels, falling, 3e-6) == pytest.approx(1.75)
    rising = falling[::-1]                            # the same, read the other way
    assert eq.crossing_level(levels, rising, 3e-6) == pytest.approx(1.25)
    with pytest.raises(eq.ModelError, match="0 times"):
        eq.crossing_level(levels, np.full(4, 3e-6), 3e-6)
    with pytest.raises(eq.ModelError, match="3 times"):
        eq.crossing_level(levels, np.array([3e-6, 0.0, 3e-6, 0.0]), 3e-6)
    with pytest.raises(eq.ModelError, match="not finite"):
        eq.crossing_level(levels, np.array([3e-6, np.nan, 1e-6, 0.0]), 3e-6)


# ---- supply rejection and noise ---------------------------------------------------------------

def test_supply_rejection_known_answer():
    assert eq.supply_rejection_db(1000, 1) == pytest.approx(20 * math.log10(1001))
    assert eq.supply_rejection_db(1000, 10) < eq.supply_rejection_db(1000, 1)
    with pytest.raises(eq.ModelError):
        eq.supply_rejection_db(1000, 0)


def test_miller_estimate_of_supply_rejection():
    assert eq.supply_rejection_miller_db(2e6, 1e5) == pytest.approx(20 * math.log10(40))
    assert eq.supply_rejection_miller_db(1e6, 1e5) < eq.supply_rejection_miller_db(2e6, 1e5)


def test_value_at_interpolates_in_log_frequency():
    f = np.array([1.0, 100.0])
    assert eq.value_at(f, np.array([0j, 2 + 2j]), 10.0) == pytest.approx(1 + 1j)
    with pytest.raises(eq.ModelError):
        eq.value_at(f, np.array([0j, 1j]), 1e3)


def test_integrated_noise_of_a_flat_density():
    f = np.logspace(0, 7, 71)
    density = np.full(f.shape, 10e-9)
    assert eq.integrated_noise(f, density, 1.0, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 1), rel=1e-6)
    with pytest.raises(eq.ModelError, match="outside"):
        eq.integrated_noise(f, density, 0.1, 1e6)
    with pytest.raises(eq.ModelError, match="negative"):
        eq.integrated_noise(f, -density, 1.0, 1e6)


# ---- offset --------------------------------------------------------------------------------

def test_pelgrom_and_offset_sum():
    assert eq.pelgrom_sigma(8.2e-3, 80, 80) == pytest.approx(8.2e-3 * math.sqrt(2 / 80))
    assert eq.pelgrom_sigma(8.2e-3, 40, 80) > eq.pelgrom_sigma(8.2e-3, 80, 80)
    assert eq.offset_sigma({"a": (2.0, 3e-3), "b": (1.0, 8e-3)}, 2.0) == pytest.approx(5e-3)
    with pytest.raises(eq.ModelError):
        eq.offset_sigma({}, 1.0)
    with pytest.raises(eq.ModelError):
        eq.offset_sigma({"a": (1.0, 1e-3)}, 0.0)


def test_trimmed_offset_across_the_input_range():
    # at the trim level itself nothing is left; where one pair's weight changes, its part is left
    trim = {"n": (10e-6, 1e-3), "p": (10e-6, 1e-3), "mirror": (5e-6, 0.4e-3)}
    assert eq.trimmed_offset_sigma_at(trim, trim, 20e-6) == 0.0
    top = {"n": (10e-6, 1e-3), "p": (0.0, 1e-3), "mirror": (5e-6, 0.4e-3)}   # the P pair off
    assert eq.trimmed_offset_sigma_at(top, trim, 10e-6) == pytest.approx(1e-3)
    # a larger change of weight leaves more, whichever pair it is
    bottom = {"n": (0.0, 1e-3), "p": (12e-6, 1e-3), "mirror": (5e-6, 0.4e-3)}
    assert eq.trimmed_offset_sigma_at(bottom, trim, 12e-6) == pytest.approx(math.hypot(10e-6, 2e-6) * 1e-3 / 12e-6)
    with pytest.raises(eq.ModelError, match="differ"):
        eq.trimmed_offset_sigma_at({"n": (1.0, 1.0)}, trim, 1.0)
    with pytest.raises(eq.ModelError):
        eq.pelgrom_sigma(8.2e-3, 0, 80)


def test_trim_step_and_residual():
    assert eq.trim_step(8e-9, 20e-6) == pytest.approx(0.4e-3)
    assert eq.trimmed_offset_bound(0.4e-3) == pytest.approx(0.2e-3)
    assert eq.trimmed_offset_sigma(0.4e-3) == pytest.approx(0.4e-3 / math.sqrt(12))


# ---- the bench's readers -----------------------------------------------------------------------

def test_drawn_devices_areas_and_capacitors():
    found = bench.devices(bench.subckt_lines((CASES / "core_devices.spice").read_text(), "ed_core"))
    assert bench.gate_area(found, "nfet", "inp", "spr") == pytest.approx(40.0)
    assert bench.gate_area(found, "nfet", "inn", "xin_spl") == pytest.approx(40.0)
    assert bench.resistor_area(found, "xin_sn1", "xin_tn") == pytest.approx(0.5 * (18.5 + 18.5 + 20))
    # the Miller capacitors are the two on OUT; the zero resistors' bypasses are not
    assert bench.mims(found) == [(18.0, 18.0), (17.0, 18.0)]
    with pytest.raises(bench.BenchError, match="on OUT"):
        bench.mims([one for one in found if not (one[0] == "mim" and one[2] == 17.0)])
    with pytest.raises(bench.BenchError, match="no pfet"):
        bench.gate_area(found, "pfet", "inp", "snr")
    with pytest.raises(bench.BenchError, match="can't be followed"):
        bench.resistor_area(found, "xin_sn2", "xin_tn")
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.subckt_lines("* nothing\n", "ed_core")


def test_table_reader_fails_on_bad_files(tmp_path):
    with pytest.raises(bench.BenchError, match="not numbers"):
        bench.table(CASES / "garbled_table.txt", 4)
    with pytest.raises(bench.BenchError, match="columns"):
        bench.table(CASES / "short_row_table.txt", 4)
    with pytest.raises(bench.BenchError, match="not written"):
        bench.table(tmp_path / "missing.txt", 4)


def test_noise_summary():
    parts, total = bench.noise_parts((CASES / "noise_summary.txt").read_text())
    assert total == pytest.approx(4e-4)
    assert set(parts) == {".m.x1.xcore.x8.msky130_fd_pr__nfet_g5v0d10v5", "_r.x1.xcore.x10.rbody",
                          ".m.x1.xtrim.xmin0.msky130_fd_pr__nfet_g5v0d10v5", "_rin"}
    assert math.isnan(parts[".m.x1.xtrim.xmin0.msky130_fd_pr__nfet_g5v0d10v5"])
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.noise_parts((CASES / "noise_garbled.txt").read_text())
    with pytest.raises(bench.BenchError, match="onoise_total"):
        bench.noise_parts("onoise_total_rin = 1e-5\n")


def test_walk_check_finds_the_worst_in_both_orders():
    ops = [{"out": 1.0, "rbs": 1.0}, {"out": 2.0, "rbs": 1.0}]
    walk = [{"out": 1.00002, "rbs": 1.002}, {"out": 2.00005, "rbs": 1.0}]
    bias, out = bench.check_walk(ops, walk, "test")
    assert (bias, out) == (pytest.approx(0.002 / 1.002), pytest.approx(5e-5))
    bias2, out2 = bench.check_walk(ops[::-1], walk[::-1], "test")
    assert (bias2, out2) == (pytest.approx(bias), pytest.approx(out))
    with pytest.raises(bench.BenchError, match="OUT"):
        bench.check_walk(ops, [{"out": 1.0002, "rbs": 1.0}, walk[1]], "test")
    with pytest.raises(bench.BenchError, match="bias"):
        bench.check_walk(ops, [{"out": 1.0, "rbs": 1.02}, walk[1]], "test")


def test_tail_node_capacitance_of_both_nodes():
    t = np.linspace(0, 1e-6, 101)
    rate = 3e6
    rising = {"t": t, "tp": 1 + rate * t, "itp": np.full(t.shape, 3e-6),
              "imp1": np.full(t.shape, 1.0e-6), "imp2": np.full(t.shape, 0.5e-6)}
    assert bench.tail_node_capacitance(rising, "tp", "itp", ("imp1", "imp2"), rate) == pytest.approx(0.5e-12)
    falling = {"t": t, "tn": 2 - rate * t, "itn": np.full(t.shape, 3e-6),
               "imn1": np.full(t.shape, 1.5e-6), "imn2": np.full(t.shape, 0.0)}
    assert bench.tail_node_capacitance(falling, "tn", "itn", ("imn1", "imn2"), rate) == pytest.approx(0.5e-12)
    still = dict(rising, tp=np.full(t.shape, 1.0))
    with pytest.raises(bench.BenchError, match="does not follow"):
        bench.tail_node_capacitance(still, "tp", "itp", ("imp1", "imp2"), rate)


def test_own_noise_at_out_takes_the_source_resistor_out_through_the_gain(tmp_path):
    # the source resistor's own noise at 27 C, 4 k T R: 8.14e-17 V^2/Hz
    source = 4 * bench.BOLTZMANN * 300.15 * 5e3
    own_in = 1e-14  # the IP's own, referred to the input (100 nV/sqrt(Hz))
    rows = []
    for f, gain in ((1.0, 1.0), (1e6, 1.0), (1e8, 0.5)):
        s_in = math.sqrt(own_in + source)
        rows.append(f"{f:g} {s_in:.10g} {f:g} {gain * s_in:.10g}")
    (tmp_path / "noise.txt").write_text("\n".join(rows) + "\n")
    f, own = bench.own_noise(tmp_path, 27.0)
    assert list(f) == [1.0, 1e6, 1e8]
    assert own == pytest.approx([own_in, own_in, 0.25 * own_in], rel=1e-6, abs=0)
    # inoise and onoise swapped: the gain reads 2, and the source's share comes out four times too large
    rows[2] = f"1e8 {0.5 * math.sqrt(own_in + source):.10g} 1e8 {math.sqrt(own_in + source):.10g}"
    (tmp_path / "noise.txt").write_text("\n".join(rows) + "\n")
    assert bench.own_noise(tmp_path, 27.0)[1][2] != pytest.approx(0.25 * own_in, rel=0.5, abs=0)
    # noise at OUT under the source's own share
    (tmp_path / "noise.txt").write_text(f"1 {math.sqrt(source):.10g} 1 {0.5 * math.sqrt(source):.10g}\n"
                                        f"10 {math.sqrt(source):.10g} 10 {0.5 * math.sqrt(source):.10g}\n")
    with pytest.raises(bench.BenchError, match="under the source"):
        bench.own_noise(tmp_path, 27.0)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(bench.BenchError, match="not written"):
        bench.own_noise(tmp_path, 27.0)
