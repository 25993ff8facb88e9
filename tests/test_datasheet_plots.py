"""The datasheet's plots (doc/datasheet_plots.py): its readers and the figures it reads off the curves."""

import importlib.util
import math
import pathlib
import shutil

import numpy as np
import pytest

HERE = pathlib.Path(__file__).parent
CASES = HERE / "cases"
spec = importlib.util.spec_from_file_location("datasheet_plots", HERE.parent / "doc" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

# matplotlib 3.10.0's parsers call names that newer pyparsing releases deprecate
pytestmark = pytest.mark.filterwarnings("ignore:.*deprecated:DeprecationWarning")

# Known answers of the case files
# plots_loop_gain.dat: T = A0 / ((1 + jf/10 Hz)(1 + jf/2 MHz)), 10 Hz to 1 GHz at 40 points a decade,
# A0 = 111803.4 so that |T| = 1 at 1 MHz; PM = 180 - atan(1e5) - atan(0.5) = 63.4355 deg
LOOP_FU_HZ, LOOP_PM_DEG = 1e6, 63.4355
# plots_psrr_RAIL.dat: V(OUT)/V(supply) = k (1 + jf/1 kHz), k = 1e-3 (vdd) and 1e-4 (vss), 1 Hz to 10 MHz
PSRR_DB = {"vdd": (60.0, 19.9996), "vss": (80.0, 39.9996)}
# plots_step.dat: OUT = 2.75 - 2.5 exp(-t/0.2 us) after 35.01 us and 0.25 + 2.5 exp(-t/0.1 us) after
# 55.01 us: into 1 mV after tau ln 2500
STEP_SETTLE_US = (0.2 * math.log(2500), 0.1 * math.log(2500))
# plots_supply_edge.dat: OUT = 1.5 V + A s exp(1 - s), s = (t - midpoint) / 50 ns, A = +40, -30, +20, -50 mV
# at the midpoints of the edges at 30, 35, 40 and 45 us; back within 1 mV after these times (us)
SUPPLY_KICKS_MV = (40.0, -30.0, 20.0, -50.0)
SUPPLY_RECOVERY_US = (0.328582, 0.311534, 0.287193, 0.341696)
# plots_model_error.csv: trimmed sigma 0.08, 0.05, 0, 0.03, 0.11 mV at 0.25, 0.75, 1.5, 2.25, 2.75 V; untrimmed
# 1 mV at 1.5 V; gain error largest in size at 2.25 V, -0.2 mV
MODEL_WORST_MV, MODEL_WORST_AT_V, MODEL_UNTRIMMED_MV, MODEL_GAIN_MV = 0.33, 2.75, 1.0, 0.2
# plots_model_noise.csv: S^2 = 25 + 1e-4 f (nV^2/Hz) at OUT, 1 Hz to 100 MHz at 10 points a decade; trapezoids in
# f are exact for it: sqrt(25 (1e8 - 1) + 0.5e-4 (1e16 - 1)) nV over 1 Hz to 100 MHz, and sqrt(25 (1e6 - 1) +
# 0.5e-4 (1e12 - 1)) over 1 Hz to 1 MHz; sqrt(25.1), sqrt(35), sqrt(125) and sqrt(525) nV/sqrt(Hz) at 1 kHz,
# 100 kHz, 1 MHz and 5 MHz (5 MHz lies between two points: interpolated in log f, 0.01% over)
NOISE_UVRMS = math.sqrt(25 * (1e8 - 1) + 0.5e-4 * (1e16 - 1)) * 1e-3
NOISE_1MHZ_UVRMS = math.sqrt(25 * (1e6 - 1) + 0.5e-4 * (1e12 - 1)) * 1e-3
NOISE_MARKS_NV = (math.sqrt(25.1), math.sqrt(35), math.sqrt(125), math.sqrt(525))


def loop_table():
    return plots.data_table((CASES / "plots_loop_gain.dat").read_text(), "frequency", [("t", True)], "loop gain")


def step_table():
    return plots.data_table((CASES / "plots_step.dat").read_text(), "time", [("v(inp)", False), ("v(out)", False)],
                            "step")


# ---- wrdata tables

def test_table_joins_a_complex_columns_two_parts():
    table = loop_table()
    assert len(table["frequency"]) == 321
    assert table["frequency"][0] == pytest.approx(10) and table["frequency"][-1] == pytest.approx(1e9)
    assert table["t"].dtype.kind == "c"
    assert abs(table["t"][0]) == pytest.approx(111803.4 / math.sqrt(2), rel=1e-4)
    assert math.degrees(np.angle(table["t"][0])) == pytest.approx(-45, abs=0.01)


def test_table_keeps_real_columns_in_their_order():
    table = step_table()
    at_45us = np.searchsorted(table["time"], 45e-6)
    assert table["v(inp)"][at_45us] == pytest.approx(2.75) and table["v(out)"][at_45us] == pytest.approx(2.75)
    assert table["v(out)"][0] == pytest.approx(0.25)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("v(inp)", "v(in)", 1),                      # a column renamed
    lambda text: text.replace("v(inp)            ", "", 1),               # a column missing from the header
    lambda text: text.replace("2.5000000000e-01  \n", "\n", 1),           # a value missing from a row
    lambda text: text.replace("2.5000000000e-01", "2.5000.000e-01", 1),   # a garbled value
    lambda text: text.replace("2.5000000000e-01", "nan", 1),              # not finite
    lambda text: text.replace("2.5000000000e-01", "inf", 1),
    lambda text: text.splitlines()[0],                                    # no rows
    lambda text: "",                                                      # empty
    lambda text: "\n".join(text.splitlines()[:3] + [text.splitlines()[2]]),  # time repeated
])
def test_missing_or_garbled_table_fails(edit):
    text = edit((CASES / "plots_step.dat").read_text())
    with pytest.raises(plots.PlotError):
        plots.data_table(text, "time", [("v(inp)", False), ("v(out)", False)], "step")


def test_complex_column_with_one_part_fails():
    text = (CASES / "plots_loop_gain.dat").read_text().replace(" t                 t", " t", 1)
    with pytest.raises(plots.PlotError):
        plots.data_table(text, "frequency", [("t", True)], "loop gain")


# ---- printed figures

def test_printed_figures_read_each_name_once():
    text = "pm = 75.1\npm_deg_in025 = 75.137\nfu_mhz_in025 = 0.998883\npm_deg = 75.137\n"
    assert plots.printed(text, ["pm_deg_in025", "fu_mhz_in025", "pm_deg"], "log") == {
        "pm_deg_in025": 75.137, "fu_mhz_in025": 0.998883, "pm_deg": 75.137}


@pytest.mark.parametrize("text", ["other = 1\n", "pm_deg = 1\npm_deg = 2\n", "pm_deg = 7.5.1\n", "pm_deg = nan\n",
                                  "pm_deg = \n"])
def test_printed_figure_missing_twice_garbled_or_not_finite_fails(text):
    with pytest.raises(plots.PlotError):
        plots.printed(text, ["pm_deg"], "log")


# ---- figures read off the curves

def test_unity_gain_frequency_and_phase_margin_known_answer():
    table = loop_table()
    fu, pm = plots.unity_gain(table["frequency"], table["t"])
    assert fu == pytest.approx(LOOP_FU_HZ, rel=0.005)
    assert pm == pytest.approx(LOOP_PM_DEG, abs=0.2)


def test_loop_gain_of_the_wrong_sign_gives_another_margin():
    table = loop_table()
    _, pm = plots.unity_gain(table["frequency"], -table["t"])
    assert abs(pm - LOOP_PM_DEG) > 90


def test_loop_gain_that_never_reaches_0_db_fails():
    table = loop_table()
    with pytest.raises(plots.PlotError):
        plots.unity_gain(table["frequency"], table["t"] * 1e-6)


def test_settling_time_of_each_edge_known_answer():
    table = step_table()
    time, out = table["time"], table["v(out)"]
    for (_, start, stop), expected in zip(plots.STEP_EDGES, STEP_SETTLE_US):
        final = plots.value_at(time, out, stop, "step")
        settle = plots.settling_time(time, out, final, start, stop, start + plots.EDGE_S / 2)
        assert settle * 1e6 == pytest.approx(expected, abs=0.002)


def test_output_that_never_settles_or_never_moves_fails():
    table = step_table()
    time, out = table["time"], table["v(out)"]
    with pytest.raises(plots.PlotError):
        plots.settling_time(time, out, 2.75, 35e-6, 36e-6, 35.01e-6)    # still 2.5 exp(-5) off at 36 us
    with pytest.raises(plots.PlotError):
        plots.settling_time(time, out, 0.25, 10e-6, 30e-6, 20e-6)      # no step there


def test_rejection_known_answer_and_sign():
    assert plots.rejection_db(np.array([1e-3, 10.0])) == pytest.approx([60.0, -20.0])
    with pytest.raises(plots.PlotError):
        plots.rejection_db(np.array([1e-3, 0.0]))


def test_rejection_at_1_hz_and_100_khz_known_answer():
    for rail, (at_dc, at_100k) in PSRR_DB.items():
        table = plots.data_table((CASES / f"plots_psrr_{rail}.dat").read_text(), "frequency", [(f"h_{rail}", True)],
                                 rail)
        rejection = plots.rejection_db(table[f"h_{rail}"])
        assert plots.value_at_frequency(table["frequency"], rejection, 1, rail) == pytest.approx(at_dc, abs=0.01)
        assert plots.value_at_frequency(table["frequency"], rejection, 1e5, rail) == pytest.approx(at_100k, abs=0.01)


def test_value_at_frequency_is_linear_in_log_frequency_and_inside_the_scale():
    freq, values = np.array([10.0, 1000.0]), np.array([0.0, 2.0])
    assert plots.value_at_frequency(freq, values, 100, "x") == pytest.approx(1.0)
    with pytest.raises(plots.PlotError):
        plots.value_at_frequency(freq, values, 2000, "x")


def test_kick_picks_the_larger_side_in_both_orders():
    time = np.arange(0, 10.0)
    up_first = np.array([0, 0, 5, 0, -3, 0, 0, 0, 0, 0], dtype=float)
    assert plots.kick(time, up_first, 1, 9) == pytest.approx(5)
    assert plots.kick(time, -up_first, 1, 9) == pytest.approx(-5)
    down_first = np.array([0, 0, -3, 0, 5, 0, 0, 0, 0, 0], dtype=float)
    assert plots.kick(time, down_first, 1, 9) == pytest.approx(5)
    assert plots.kick(time, -down_first, 1, 9) == pytest.approx(-5)


def test_kick_is_taken_from_the_value_at_the_edge():
    time = np.arange(0, 6.0)
    assert plots.kick(time, np.array([1, 1, 1, 4, 1, 1], dtype=float), 1, 5) == pytest.approx(3)


def test_supply_kicks_and_recoveries_known_answer():
    table = plots.data_table((CASES / "plots_supply_edge.dat").read_text(), "time", [("v(out)", False)], "edge")
    time, out = table["time"], table["v(out)"]
    for count, (kick_mv, recovery_us) in enumerate(zip(SUPPLY_KICKS_MV, SUPPLY_RECOVERY_US)):
        start = plots.SUPPLY_FIRST_S + count * plots.SUPPLY_PERIOD_S
        stop = start + plots.SUPPLY_PERIOD_S
        assert plots.kick(time, out, start, stop) * 1e3 == pytest.approx(kick_mv, abs=0.01)
        final = plots.value_at(time, out, stop, "edge")
        recovery = plots.settling_time(time, out, final, start, stop, start + plots.EDGE_S / 2)
        assert recovery * 1e6 == pytest.approx(recovery_us, abs=0.002)


# ---- the model's records

def error_table(text=None):
    text = (CASES / "plots_model_error.csv").read_text() if text is None else text
    return plots.csv_table(text, plots.ERROR_COLUMNS, "model_error.csv")


def test_csv_table_reads_each_column_by_name():
    table = error_table()
    assert table["level_v"] == pytest.approx([0.25, 0.75, 1.5, 2.25, 2.75])
    assert table["trimmed_sigma_mv"] == pytest.approx([0.08, 0.05, 0, 0.03, 0.11])
    assert table["gain_error_mv"][3] == pytest.approx(-0.2)
    noise = plots.csv_table((CASES / "plots_model_noise.csv").read_text(), plots.NOISE_COLUMNS, "noise.csv")
    assert len(noise["f_hz"]) == 81 and noise["f_hz"][-1] == pytest.approx(1e8)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("gain_error_mv", "gain_mv", 1),               # a column renamed
    lambda text: text.replace(",gain_error_mv", "", 1),                     # a column missing from the header
    lambda text: text.replace("trimmed_sigma_mv,untrimmed_sigma_mv", "untrimmed_sigma_mv,trimmed_sigma_mv", 1),
    lambda text: text.replace("0.750,0.05,1.1,0.0375", "0.750,0.05,1.1", 1),  # a value missing from a row
    lambda text: text.replace("0.750,0.05,1.1,0.0375", "0.750,0.05,1.1,0.0375,0", 1),  # one too many
    lambda text: text.replace("1.15", "1.1.5", 1),                          # a garbled value
    lambda text: text.replace("1.15", "", 1),                               # an empty value
    lambda text: text.replace("1.15", "nan", 1),                            # not finite
    lambda text: text.replace("1.15", "inf", 1),
    lambda text: text.replace(",", ";"),                                    # another separator
    lambda text: text.replace("2.250,", "0.750,", 1),                       # levels out of order
    lambda text: text.splitlines()[0],                                      # no rows
    lambda text: "",                                                        # empty
])
def test_missing_or_garbled_csv_fails(edit):
    text = (CASES / "plots_model_error.csv").read_text()
    assert edit(text) != text
    with pytest.raises(plots.PlotError):
        error_table(edit(text))


def test_worst_3sigma_known_answer_in_both_orders():
    table = error_table()
    assert plots.worst_3sigma(table["level_v"], table["trimmed_sigma_mv"]) == pytest.approx((0.33, 2.75))
    assert plots.worst_3sigma(table["level_v"], table["trimmed_sigma_mv"][::-1]) == pytest.approx((0.33, 0.25))
    assert plots.worst_3sigma(np.array([1.0, 2.0]), np.array([0.2, 0.1])) == pytest.approx((0.6, 1.0))
    assert plots.worst_3sigma(np.array([1.0, 2.0]), np.array([0.1, 0.2])) == pytest.approx((0.6, 2.0))


def test_integrated_noise_of_a_flat_density_known_answer():
    freq = 10 ** (np.arange(71) / 10)
    flat = np.full(71, 10.0)
    assert plots.integrated_noise(freq, flat, 1, 1e6) == pytest.approx(10 * math.sqrt(1e6 - 1), rel=1e-9)
    assert plots.integrated_noise(freq, flat, 1e3, 1e4) == pytest.approx(10 * math.sqrt(9e3), rel=1e-9)


def test_integrated_noise_known_answer_and_band():
    table = plots.csv_table((CASES / "plots_model_noise.csv").read_text(), plots.NOISE_COLUMNS, "noise.csv")
    freq, density = table["f_hz"], table["density_nv"]
    assert plots.integrated_noise(freq, density, 1, 1e8) * 1e-3 == pytest.approx(NOISE_UVRMS, rel=1e-5)
    assert plots.integrated_noise(freq, density, 1, 1e6) * 1e-3 == pytest.approx(NOISE_1MHZ_UVRMS, rel=1e-5)
    with pytest.raises(plots.PlotError):
        plots.integrated_noise(freq, density, 0.1, 1e6)
    with pytest.raises(plots.PlotError):
        plots.integrated_noise(freq, density, 1, 1e9)


def test_density_at_interpolates_the_power_in_log_frequency():
    freq, density = np.array([100.0, 1e4]), np.array([3.0, 4.0])
    assert plots.density_at(freq, density, 1e3, "noise") == pytest.approx(math.sqrt(12.5))
    assert plots.density_at(freq, density, 100, "noise") == pytest.approx(3.0)
    with pytest.raises(plots.PlotError):
        plots.density_at(freq, density, 1e5, "noise")


def record_run(folder, error="plots_model_error.csv", noise="plots_model_noise.csv", log="plots_model_command.log"):
    """A model_records run folder at tt of the case files."""
    run = folder / "model_records" / "spec" / "model_records" / "tt"
    run.mkdir(parents=True)
    shutil.copy(CASES / error, run / "model_error.csv")
    shutil.copy(CASES / noise, run / "noise.csv")
    shutil.copy(CASES / log, run / "command.log")
    (run / "header.spice").write_text("* tt\n.param MC_MM_SWITCH=0\n")
    (run / "cells.spice").write_text(EXTRACTED.format(bench="model_records"))
    return run


def test_model_error_figures_known_answer(tmp_path):
    run = record_run(tmp_path)
    table, figures = plots.model_error_data(run, (run / "command.log").read_text())
    assert len(table["level_v"]) == 5
    assert figures == pytest.approx({"worst_mv": MODEL_WORST_MV, "worst_at_v": MODEL_WORST_AT_V,
                                     "untrimmed_at_trim_mv": MODEL_UNTRIMMED_MV, "gain_worst_mv": MODEL_GAIN_MV})


def test_noise_figures_known_answer(tmp_path):
    run = record_run(tmp_path)
    table, total, marks = plots.noise_data(run, (run / "command.log").read_text())
    assert total == pytest.approx(NOISE_UVRMS, rel=1e-5)
    assert [at for at, _ in marks] == [1e3, 100e3, 1e6, 5e6]
    assert [value for _, value in marks] == pytest.approx(NOISE_MARKS_NV, rel=2e-4)


@pytest.mark.parametrize("damage", [
    ("worst doubled", "command.log", "trimmed_3sigma_worst_mv = 0.33", "trimmed_3sigma_worst_mv = 0.66"),
    ("worst elsewhere", "command.log", "trimmed_3sigma_worst_at_v = 2.75", "trimmed_3sigma_worst_at_v = 0.25"),
    ("worst off by 0.1%", "command.log", "trimmed_3sigma_worst_mv = 0.33", "trimmed_3sigma_worst_mv = 0.33033"),
    ("untrimmed", "command.log", "untrimmed_sigma_at_trim_mv = 1", "untrimmed_sigma_at_trim_mv = 1.1"),
    ("gain sign", "command.log", "gain_error_worst_mv = 0.2", "gain_error_worst_mv = 0.1375"),
    ("levels", "command.log", "levels = 5", "levels = 21"),
    ("level missing", "command.log", "levels = 5\n", ""),
    ("level twice", "command.log", "levels = 5\n", "levels = 5\nlevels = 5\n"),
    ("negative sigma", "model_error.csv", "2.250,0.03,", "2.250,-0.03,"),
    ("no trim level", "model_error.csv", "1.500,", "1.600,"),
    ("worst moved", "model_error.csv", "0.250,0.08,", "0.250,0.12,"),
])
def test_model_error_that_disagrees_or_is_garbled_fails(tmp_path, damage):
    _, name, old, new = damage
    run = record_run(tmp_path)
    text = (run / name).read_text()
    assert old in text
    (run / name).write_text(text.replace(old, new, 1))
    with pytest.raises(plots.PlotError):
        plots.model_error_data(run, (run / "command.log").read_text())


@pytest.mark.parametrize("damage", [
    ("total doubled", "command.log", "noise_out_uvrms = 708.872", "noise_out_uvrms = 1417.74"),
    ("total off by 0.1%", "command.log", "noise_out_uvrms = 708.872", "noise_out_uvrms = 709.581"),
    ("total over 1 MHz", "command.log", "noise_out_uvrms = 708.872", "noise_out_uvrms = 8.66025"),
    ("1 kHz", "command.log", "noise_out_1khz_nv = 5.00999", "noise_out_1khz_nv = 5.91608"),
    ("1 MHz and 5 MHz swapped", "command.log", "noise_out_1mhz_nv = 11.1803\nnoise_out_5mhz_nv = 22.9156",
     "noise_out_1mhz_nv = 22.9156\nnoise_out_5mhz_nv = 11.1803"),
    ("100 kHz missing", "command.log", "noise_out_100khz_nv = 5.91608\n", ""),
    ("total garbled", "command.log", "noise_out_uvrms = 708.872", "noise_out_uvrms = 708.8.72"),
    ("zero density", "noise.csv", "\n1,5.00001\n", "\n1,0\n"),
    ("negative frequency", "noise.csv", "\n1,5.00001\n", "\n-1,5.00001\n"),
    ("band cut", "noise.csv", "\n1,5.00001\n", "\n"),
])
def test_noise_that_disagrees_or_is_garbled_fails(tmp_path, damage):
    _, name, old, new = damage
    run = record_run(tmp_path)
    text = (run / name).read_text()
    assert old in text
    (run / name).write_text(text.replace(old, new, 1))
    with pytest.raises(plots.PlotError):
        plots.noise_data(run, (run / "command.log").read_text())


# ---- run folders

EXTRACTED = "* The cells of bench {bench}\n* ed_core, extracted by Magic\n"
LEVELS_MV = ("vos_cm_0p25v_mv", "vos_cm_0p75v_mv", "vos_cm_1p5v_mv", "vos_cm_2p25v_mv", "vos_cm_2p75v_mv")


def offset_run(folder, samples=30):
    """An offset run folder: each sample's printout that of the case file, its levels set to sample/10 * (1..5) mV."""
    printout = (CASES / "plots_offset_command.log").read_text()
    for sample in range(1, samples + 1):
        run = folder / "spec" / "offset" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        text = printout
        for count, name in enumerate(LEVELS_MV, start=1):
            text = "\n".join(f"{name} = {sample / 10 * count:.6g}" if line.startswith(name + " ") else line
                             for line in text.splitlines()) + "\n"
        (run / "command.log").write_text(text)
        (run / "cells.spice").write_text(EXTRACTED.format(bench="offset"))
    (folder / "spec" / "offset" / "tt").mkdir()
    return folder


def test_offset_samples_read_every_level_of_every_sample(tmp_path):
    samples = plots.offset_samples(offset_run(tmp_path))
    assert sorted(samples) == list(range(1, 31))
    assert samples[3] == pytest.approx({0.25: 0.3, 0.75: 0.6, 1.5: 0.9, 2.25: 1.2, 2.75: 1.5})
    assert samples[30][2.75] == pytest.approx(15.0)


def test_offset_case_file_is_a_samples_printout():
    values = plots.printed((CASES / "plots_offset_command.log").read_text(), list(LEVELS_MV), "case")
    assert values["vos_cm_1p5v_mv"] == pytest.approx(-0.159297)
    assert values["vos_cm_2p75v_mv"] == pytest.approx(2.96899)


@pytest.mark.parametrize("damage", ["missing sample", "extra sample", "garbled", "not finite", "missing level",
                                    "twice", "schematic core", "no printout"])
def test_offset_run_with_a_bad_sample_fails(tmp_path, damage):
    folder = offset_run(tmp_path)
    run = folder / "spec" / "offset" / "tt_sample_7"
    log = run / "command.log"
    if damage == "missing sample":
        shutil.rmtree(run)
    elif damage == "extra sample":
        shutil.copytree(run, folder / "spec" / "offset" / "tt_sample_31")
    elif damage == "garbled":
        log.write_text(log.read_text().replace("vos_cm_0p75v_mv = 1.4", "vos_cm_0p75v_mv = 1.4.1"))
    elif damage == "not finite":
        log.write_text(log.read_text().replace("vos_cm_0p75v_mv = 1.4", "vos_cm_0p75v_mv = nan"))
    elif damage == "missing level":
        log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("vos_cm_2p25v")))
    elif damage == "twice":
        log.write_text(log.read_text() + "vos_cm_1p5v_mv = 0.1\n")
    elif damage == "schematic core":
        (run / "cells.spice").write_text("* The cells of bench offset\n* ed_core, from its schematic\n")
    elif damage == "no printout":
        log.unlink()
    with pytest.raises(plots.PlotError):
        plots.offset_samples(folder)


def test_command_is_the_one_with_that_out_folder(tmp_path):
    commands = ("signoff sim doc/datasheet.toml plot_psrr --corner tt --out build/d/plot_psrr -j 1\n"
                "signoff sim doc/datasheet.toml plot_step --corner tt --out build/d/plot_step -j 1\n")
    assert plots.command_of(commands, "build/d/plot_step", ("plot_step", "tt"), "commands").split()[3] == "plot_step"
    with pytest.raises(plots.PlotError):
        plots.command_of(commands, "build/d/plot_loop_gain", ("plot_loop_gain",), "commands")
    with pytest.raises(plots.PlotError):
        plots.command_of(commands + commands, "build/d/plot_step", ("plot_step",), "commands")
    with pytest.raises(plots.PlotError):
        plots.command_of(commands, "build/d/plot_step", ("plot_step", "ss_cold"), "commands")


def test_commit_must_be_a_commit(tmp_path):
    (tmp_path / "commit").write_text("3803a8b\n")
    assert plots.commit_of(tmp_path) == "3803a8b"
    (tmp_path / "commit").write_text("fatal: not a git repository\n")
    with pytest.raises(plots.PlotError):
        plots.commit_of(tmp_path)


# ---- the whole drawing, from a run folder of the case files

FIGURES = {
    "plot_step": ({"step.dat": "plots_step.dat"},
                  f"t_rise_us = {STEP_SETTLE_US[0]:.6g}\nt_fall_us = {STEP_SETTLE_US[1]:.6g}\n"
                  f"t_settle_us = {STEP_SETTLE_US[0]:.6g}\n"),
    "plot_loop_gain": ({f"loop_gain_in{level}.dat": "plots_loop_gain.dat" for level in ("025", "150", "275")},
                       "".join(f"pm_deg_in{level} = {LOOP_PM_DEG}\nfu_mhz_in{level} = 1\n"
                               for level in ("025", "150", "275")) + f"pm_deg = {LOOP_PM_DEG}\n"),
    "plot_psrr": ({"psrr_vdd.dat": "plots_psrr_vdd.dat", "psrr_vss.dat": "plots_psrr_vss.dat"},
                  "".join(f"{rail}_dc_db = {dc}\n{rail}_100k_db = {at_100k}\n" for rail, (dc, at_100k) in PSRR_DB.items())),
    "plot_supply_edge": ({"supply_edge.dat": "plots_supply_edge.dat"},
                         "track_mv_cm150 = 0.19\n" + "".join(
                             f"kick_mv_{name}_cm150 = {kick_mv}\nrecovery_us_{name}_cm150 = {recovery_us}\n"
                             for (name, _), kick_mv, recovery_us
                             in zip(plots.SUPPLY_EDGES, SUPPLY_KICKS_MV, SUPPLY_RECOVERY_US))),
}


def whole_run(folder):
    """A run folder as `make datasheet` leaves it, of the case files and their known figures."""
    commands = []
    for bench, (files, log) in FIGURES.items():
        run = folder / bench / "spec" / bench / "tt"
        run.mkdir(parents=True)
        for name, case in files.items():
            shutil.copy(CASES / case, run / name)
        (run / "run.log").write_text("Note: Simulation executed from .control section\n" + log)
        (run / "run.sp").write_text("* run at tt, 3.3 V, 27 C\n")
        (run / "cells.spice").write_text(EXTRACTED.format(bench=bench))
        commands.append(f"signoff sim doc/datasheet.toml {bench} --corner tt --out {folder / bench} -j 1")
    record_run(folder)
    commands.append(f"signoff sim doc/datasheet.toml model_records --corner tt --out {folder / 'model_records'} -j 1")
    offset_run(folder / "offset")
    commands.append(f"signoff sim signoff/ensign_drive.toml offset --corner tt --samples 30 --out {folder / 'offset'} -j 2")
    (folder / "commands").write_text("\n".join(commands) + "\n")
    (folder / "commit").write_text("3803a8b\n")
    return folder


def test_whole_run_draws_seven_figures_of_640_by_400(tmp_path, capsys):
    folder = whole_run(tmp_path / "run")
    assert plots.main(["--from", str(folder), "--out", str(tmp_path / "doc")]) == 0
    import matplotlib.image
    names = ("fig_step", "fig_loop_gain", "fig_psrr", "fig_supply_edge", "fig_offset_cm", "fig_model_error",
             "fig_noise")
    for name in names:
        assert matplotlib.image.imread(tmp_path / "doc" / f"{name}.png").shape[:2] == (400, 640)
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == sorted(f"{name}.png" for name in names)
    printout = capsys.readouterr().out
    assert "f_u 1 MHz, phase margin 63.4" in printout
    assert "trimmed offset at INP 2.75 V: +0.5 to +15 mV over 30 samples" in printout
    assert "worst 3 sigma 0.33 mV at 2.75 V; untrimmed sigma 1 mV at 1.5 V; worst gain error 0.2 mV" in printout
    assert ("708.9 uVrms over 1 Hz to 100 MHz; 5.01 nV/sqrt(Hz) at 1 kHz, 5.916 nV/sqrt(Hz) at 100 kHz, "
            "11.18 nV/sqrt(Hz) at 1 MHz, 22.92 nV/sqrt(Hz) at 5 MHz") in printout


def test_model_figures_alone_from_a_folder_of_their_run(tmp_path, capsys):
    folder = tmp_path / "run"
    record_run(folder)
    (folder / "commit").write_text("55b4ae6\n")
    (folder / "commands").write_text(f"signoff sim doc/datasheet.toml model_records --corner tt --out "
                                     f"{folder / 'model_records'} -j 1\n")
    assert plots.main(["--from", str(folder), "--out", str(tmp_path / "doc"), "--figures", "model"]) == 0
    import matplotlib.image
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["fig_model_error.png", "fig_noise.png"]
    for name in ("fig_model_error", "fig_noise"):
        assert matplotlib.image.imread(tmp_path / "doc" / f"{name}.png").shape[:2] == (400, 640)
    assert "worst 3 sigma 0.33 mV at 2.75 V" in capsys.readouterr().out
    # every figure needs the plot benches' runs as well
    assert plots.main(["--from", str(folder), "--out", str(tmp_path / "all")]) == 1
    assert not (tmp_path / "all").exists()


def test_footnote_names_the_source_after_what_the_figure_is():
    note = plots.footnote("55b4ae6", "signoff sim doc/datasheet.toml model_records --corner tt", "model", "About.\n")
    assert note == ("About.\nRun of commit 55b4ae6, corner tt, model:\n"
                    "signoff sim doc/datasheet.toml model_records --corner tt")
    assert plots.footnote("55b4ae6", "x").startswith("Run of commit 55b4ae6, corner tt, extracted core:")


@pytest.mark.parametrize("damage", ["no model run", "no model_error.csv", "no noise.csv", "no command.log",
                                    "noise disagrees", "no model command", "model on the schematic core",
                                    "model at another corner", "no header"])
@pytest.mark.parametrize("figures", ["all", "model"])
def test_whole_run_with_a_bad_model_run_fails(tmp_path, capsys, damage, figures):
    folder = whole_run(tmp_path / "run")
    run = folder / "model_records" / "spec" / "model_records" / "tt"
    if damage == "no model run":
        shutil.rmtree(folder / "model_records")
    elif damage in ("no model_error.csv", "no noise.csv", "no command.log"):
        (run / damage.split()[1]).unlink()
    elif damage == "no header":
        (run / "header.spice").unlink()
    elif damage == "noise disagrees":
        (run / "command.log").write_text((run / "command.log").read_text().replace("noise_out_uvrms = 708.872",
                                                                                   "noise_out_uvrms = 750"))
    elif damage == "no model command":
        commands = (folder / "commands").read_text().splitlines()
        (folder / "commands").write_text("\n".join(line for line in commands if "model_records" not in line))
    elif damage == "model on the schematic core":
        (run / "cells.spice").write_text("* The cells of bench model_records\n* ed_core, from its schematic\n")
    elif damage == "model at another corner":
        (run / "header.spice").write_text("* ss_cold\n.param MC_MM_SWITCH=0\n")
    assert plots.main(["--from", str(folder), "--out", str(tmp_path / "doc"), "--figures", figures]) == 1
    assert "datasheet_plots:" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("damage", ["no data file", "no run.log", "figure disagrees", "no commit", "no command",
                                    "schematic core", "other corner"])
def test_whole_run_with_a_bad_part_fails(tmp_path, capsys, damage):
    folder = whole_run(tmp_path / "run")
    run = folder / "plot_loop_gain" / "spec" / "plot_loop_gain" / "tt"
    if damage == "no data file":
        (run / "loop_gain_in150.dat").unlink()
    elif damage == "no run.log":
        (run / "run.log").unlink()
    elif damage == "figure disagrees":
        (run / "run.log").write_text((run / "run.log").read_text().replace("fu_mhz_in150 = 1", "fu_mhz_in150 = 2"))
    elif damage == "no commit":
        (folder / "commit").unlink()
    elif damage == "no command":
        commands = (folder / "commands").read_text().splitlines()
        (folder / "commands").write_text("\n".join(line for line in commands if "plot_loop_gain" not in line))
    elif damage == "schematic core":
        (run / "cells.spice").write_text("* The cells of bench plot_loop_gain\n* ed_core, from its schematic\n")
    elif damage == "other corner":
        (run / "run.sp").write_text("* run at ss_cold, 3.0 V, -40 C\n")
    assert plots.main(["--from", str(folder), "--out", str(tmp_path / "doc")]) == 1
    assert "datasheet_plots:" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
