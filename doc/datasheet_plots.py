"""ENSIGN-DRIVE datasheet plots"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import equations  # noqa: E402  (the model's loop-gain reading and noise integration)

# Figures, each drawn from its run folder under the folder given with --from
PLOT_BENCHES = ("plot_step", "plot_loop_gain", "plot_psrr", "plot_supply_edge")
OFFSET_RUN = "offset"
CORNER = "tt"
SAMPLES = 30

# The settle bench's step: edges start at 35 and 55 us (20 ns), each hold ends 20 us later
STEP_EDGES = (("rising", 35e-6, 55e-6), ("falling", 55e-6, 75e-6))
EDGE_S = 20e-9
BAND_V = 1e-3
STEP_WINDOW_S = (-0.5e-6, 3e-6)

# The stability bench's levels, as its files and figures name them (INP in centivolts)
LEVELS = (("025", 0.25), ("150", 1.5), ("275", 2.75))

# The psrr bench's rails and its rows' limits (dB at the frequency in Hz)
RAILS = ("vdd", "vss")
PSRR_LIMITS = ((1.0, 60.0), (100e3, 20.0))

# The supply_edge bench: first edge at 30 us, one edge every 5 us, each 20 ns
SUPPLY_EDGES = (("vdd_up", "VDD up"), ("vdd_down", "VDD down"), ("vss_up", "VSS up"), ("vss_down", "VSS down"))
SUPPLY_FIRST_S = 30e-6
SUPPLY_PERIOD_S = 5e-6
SUPPLY_WINDOW_S = (-0.25e-6, 1.5e-6)

# The offset bench's input levels (V) and the figure of each
OFFSET_LEVELS = ((0.25, "vos_cm_0p25v_mv"), (0.75, "vos_cm_0p75v_mv"), (1.5, "vos_cm_1p5v_mv"),
                 (2.25, "vos_cm_2p25v_mv"), (2.75, "vos_cm_2p75v_mv"))
OFFSET_LIMIT_MV = 0.5
OFFSET_TRIM_V = 1.5

# The model's long records (model/records.py), a command bench of doc/datasheet.toml
MODEL_RUN = "model_records"
ERROR_COLUMNS = ("level_v", "trimmed_sigma_mv", "untrimmed_sigma_mv", "gain_error_mv")
NOISE_COLUMNS = ("f_hz", "density_nv")
NOISE_BAND_HZ = (1.0, 100e6)     # the record's band of the integrated noise at OUT
NOISE_MARKS_HZ = ((1e3, "noise_out_1khz_nv"), (100e3, "noise_out_100khz_nv"), (1e6, "noise_out_1mhz_nv"),
                  (5e6, "noise_out_5mhz_nv"))
MODEL_ERROR_ABOUT = ("The model's record: Pelgrom sigma from the drawn core's device areas with the kit's mismatch "
                     "coefficients, each term\nweighted at its level, the trim at 1.5 V cancelling each term there; "
                     "the gain error of the loop's finite DC gain A_0.\n")
NOISE_ABOUT = ("An estimate from a small-signal .noise analysis of the follower at INP 1.5 V (ngspice's devices make "
               "no noise in\ntransient), at OUT with the specification's load, the 5 kohm source resistor's own "
               "4kTR through the follower taken out.\n")

# A figure read off a curve against the deck's own measure of it: interpolation apart, the same
AGREE_SETTLE_US = 0.01
AGREE_FU = 0.01        # relative
AGREE_PM_DEG = 0.5
AGREE_DB = 0.05
AGREE_KICK_MV = 0.01
AGREE_RECOVERY_US = 0.01
AGREE_RECORD = 1e-4    # relative: a record's CSV and its printout each round to 6 significant digits
AGREE_RECORD_V = 1e-3  # the CSV gives a level to 1 mV
RECORD_WORDS = ("the record", "the model")

# 640 x 400 px
SIZE_IN = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    """A run folder, file, column or value that is missing, garbled or not finite."""


# ---- reading -----------------------------------------------------------------------------

def number(text, where):
    """A finite float from text."""
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def data_table(text, scale, columns, where, least_rows=2):
    """{name: array} of a wrdata file (wr_singlescale, wr_vecnames): the scale column, then each
    column named, a complex one as two columns of its name (real, imaginary). The header must
    be exactly that, every row as long, every value finite, the scale strictly increasing."""
    lines = text.rstrip().splitlines()
    if not lines:
        raise PlotError(f"{where}: empty")
    expected = [scale]
    for name, is_complex in columns:
        expected += [name, name] if is_complex else [name]
    header = lines[0].split()
    if header != expected:
        raise PlotError(f"{where}: columns {header}, expected {expected}")
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise PlotError(f"{where}, line {count}: {len(words)} values, expected {len(expected)}")
        rows.append([number(word, f"{where}, line {count}") for word in words])
    if len(rows) < least_rows:
        raise PlotError(f"{where}: {len(rows)} rows, at least {least_rows} expected")
    values = np.array(rows)
    if np.any(np.diff(values[:, 0]) <= 0):
        raise PlotError(f"{where}: the {scale} column does not increase")
    table, index = {scale: values[:, 0]}, 1
    for name, is_complex in columns:
        if is_complex:
            table[name] = values[:, index] + 1j * values[:, index + 1]
            index += 2
        else:
            table[name] = values[:, index]
            index += 1
    return table


def printed(text, names, where):
    """{name: value} of lines 'name = value' in a run's printout, each name exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(matches) != 1:
            raise PlotError(f"{where}: {name} printed {len(matches)} times, expected once")
        found[name] = number(matches[0], f"{where}: {name}")
    return found


def check_extracted(cells_text, where):
    """The run simulated ed_core's extraction, as the sign-off tool says in its cells file."""
    if not re.search(r"(?m)^\* ed_core, extracted\b", cells_text):
        raise PlotError(f"{where}: ed_core is not the extracted core in this run")


def read_text(path):
    """A file's text, or a PlotError naming it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    return path.read_text()


def commit_of(folder):
    """The commit that the runs were made from (the file 'commit' of the run folder)."""
    text = read_text(pathlib.Path(folder) / "commit").strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", text):
        raise PlotError(f"{folder}/commit: {text[:60]!r} is not a commit")
    return text


def command_of(commands_text, out_folder, words, where):
    """The one command line of the record whose --out is out_folder; it must hold every word given."""
    target = pathlib.Path(out_folder).resolve()
    found = []
    for line in commands_text.splitlines():
        parts = line.split()
        outs = [parts[index + 1] for index, part in enumerate(parts[:-1]) if part == "--out"]
        if any(pathlib.Path(out).resolve() == target for out in outs):
            found.append(line.strip())
    if len(found) != 1:
        raise PlotError(f"{where}: {len(found)} commands with --out {out_folder}, expected one")
    if missing := [word for word in words if word not in found[0].split()]:
        raise PlotError(f"{where}: the command {found[0]!r} lacks {missing}")
    return found[0]


def bench_run(folder, bench):
    """The run folder of a plot bench at tt, its printout and its command, ed_core extracted."""
    run = pathlib.Path(folder) / bench / "spec" / bench / CORNER
    if not run.is_dir():
        raise PlotError(f"{run} does not exist: no run of {bench} at {CORNER}")
    deck = read_text(run / "run.sp")
    if not deck.startswith(f"* run at {CORNER},"):
        raise PlotError(f"{run}/run.sp: not a run at {CORNER}")
    check_extracted(read_text(run / "cells.spice"), f"{run}/cells.spice")
    command = command_of(read_text(pathlib.Path(folder) / "commands"), pathlib.Path(folder) / bench,
                         ("signoff", "sim", bench, "--corner", CORNER), f"{folder}/commands")
    return run, read_text(run / "run.log"), command


def offset_samples(folder):
    """{sample: {input level V: trimmed offset mV}} of the offset run: exactly the samples
    1..SAMPLES at tt, each with its five levels, from each sample's printout (command.log)."""
    runs = pathlib.Path(folder) / "spec" / OFFSET_RUN
    if not runs.is_dir():
        raise PlotError(f"{runs} does not exist: no offset run")
    numbers = set()
    for path in runs.iterdir():
        if match := re.fullmatch(rf"{CORNER}_sample_(\d+)", path.name):
            numbers.add(int(match.group(1)))
    if numbers != set(range(1, SAMPLES + 1)):
        raise PlotError(f"{runs}: samples {sorted(numbers)}, expected 1 to {SAMPLES}")
    samples = {}
    for sample in sorted(numbers):
        run = runs / f"{CORNER}_sample_{sample}"
        check_extracted(read_text(run / "cells.spice"), f"{run}/cells.spice")
        values = printed(read_text(run / "command.log"), [name for _, name in OFFSET_LEVELS], f"{run}/command.log")
        samples[sample] = {level: values[name] for level, name in OFFSET_LEVELS}
    return samples


def csv_table(text, columns, where, least_rows=2):
    """{name: array} of a record's CSV file: a header of exactly the columns given, every row as
    long, every value finite, the first column strictly increasing."""
    lines = text.rstrip().splitlines()
    if not lines:
        raise PlotError(f"{where}: empty")
    header = [name.strip() for name in lines[0].split(",")]
    if header != list(columns):
        raise PlotError(f"{where}: columns {header}, expected {list(columns)}")
    rows = []
    for count, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(columns):
            raise PlotError(f"{where}, line {count}: {len(words)} values, expected {len(columns)}")
        rows.append([number(word.strip(), f"{where}, line {count}") for word in words])
    if len(rows) < least_rows:
        raise PlotError(f"{where}: {len(rows)} rows, at least {least_rows} expected")
    values = np.array(rows)
    if np.any(np.diff(values[:, 0]) <= 0):
        raise PlotError(f"{where}: the {columns[0]} column does not increase")
    return {name: values[:, index] for index, name in enumerate(columns)}


def model_run(folder):
    """The model_records run folder at tt, its printout (command.log) and its command; the model
    read the drawn core's extraction."""
    run = pathlib.Path(folder) / MODEL_RUN / "spec" / MODEL_RUN / CORNER
    if not run.is_dir():
        raise PlotError(f"{run} does not exist: no run of {MODEL_RUN} at {CORNER}")
    if read_text(run / "header.spice").splitlines()[:1] != [f"* {CORNER}"]:
        raise PlotError(f"{run}/header.spice: not a run at {CORNER}")
    check_extracted(read_text(run / "cells.spice"), f"{run}/cells.spice")
    command = command_of(read_text(pathlib.Path(folder) / "commands"), pathlib.Path(folder) / MODEL_RUN,
                         ("signoff", "sim", MODEL_RUN, "--corner", CORNER), f"{folder}/commands")
    return run, read_text(run / "command.log"), command


# ---- figures read off the curves --------------------------------------------------------

def value_at(scale, values, at, where):
    """values at one point of the scale, linear between points; the point must lie in the scale."""
    if not scale[0] <= at <= scale[-1]:
        raise PlotError(f"{where}: {at:g} is outside {scale[0]:g} .. {scale[-1]:g}")
    return float(np.interp(at, scale, values))


def value_at_frequency(freq, values, at, where):
    """values at one frequency, linear in log frequency between points."""
    return value_at(np.log10(freq), values, math.log10(at), where)


def settling_time(time, out, final, start, stop, edge_mid, band=BAND_V):
    """Time from edge_mid to the last instant in start..stop that |out - final| crosses band
    (linear between points): t_settle = t_last - t_mid. OUT must leave the band and be back
    inside it at stop."""
    inside = (time >= start) & (time <= stop)
    t, deviation = time[inside], np.abs(out[inside] - final) - band
    if len(t) < 2 or not np.any(deviation > 0):
        raise PlotError(f"OUT never leaves the {band * 1e3:g} mV band between {start:g} and {stop:g} s")
    if deviation[-1] > 0:
        raise PlotError(f"OUT is outside the {band * 1e3:g} mV band at {stop:g} s")
    last = np.nonzero(deviation > 0)[0][-1]
    fraction = deviation[last] / (deviation[last] - deviation[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - edge_mid)


def loop_gain_db_deg(loop):
    """Magnitude (dB) and continuous phase (deg, from the first point's principal value) of T."""
    if np.any(loop == 0):
        raise PlotError("the loop gain is zero at a frequency")
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def unity_gain(freq, loop):
    """(f_u in Hz, phase margin in deg) by the model's own reading of a loop gain (model/equations.py,
    unity_gain: where |T| first falls through 0 dB, linear in log f; PM = 180 + phase of T there);
    its errors as PlotError."""
    try:
        return equations.unity_gain(freq, loop)
    except equations.ModelError as error:
        raise PlotError(f"loop gain: {error}") from None


def rejection_db(transfer):
    """Supply rejection, -20 log10 |V(OUT) / V(supply source)|, in dB."""
    if np.any(transfer == 0):
        raise PlotError("the supply's transfer to OUT is zero at a frequency")
    return -20 * np.log10(np.abs(transfer))


def kick(time, out, start, stop):
    """OUT's largest excursion in start..stop from its value at start, signed (+ is OUT up);
    the larger of the two sides."""
    before = value_at(time, out, start, "kick")
    inside = (time > start) & (time < stop)
    window = np.concatenate(([before], out[inside], [value_at(time, out, stop, "kick")]))
    up, down = window.max() - before, before - window.min()
    return float(up if up >= down else -down)


def worst_3sigma(levels, sigma):
    """(3 sigma, level) at the level of the largest sigma; the first such level on a tie."""
    index = int(np.argmax(sigma))
    return 3 * float(sigma[index]), float(levels[index])


def integrated_noise(freq, density, f_lo, f_hi, where="noise"):
    """RMS of a noise density over f_lo..f_hi, by the model's own integration (model/equations.py,
    integrated_noise: sqrt( integral S(f)^2 df ), trapezoids in f); its errors as PlotError."""
    try:
        return equations.integrated_noise(freq, density, f_lo, f_hi)
    except equations.ModelError as error:
        raise PlotError(f"{where}: {error}") from None


def density_at(freq, density, at, where):
    """A noise density at one frequency: its square linear in log f between points."""
    return math.sqrt(value_at_frequency(freq, density ** 2, at, where))


def agree(name, read, printed_value, tolerance, where, read_off="the curve", printer="the deck"):
    """A figure read off a curve must match the deck's own measure of it."""
    if abs(read - printed_value) > tolerance:
        raise PlotError(f"{where}: {name} read off {read_off} is {read:.6g}, {printer} printed {printed_value:.6g}")


# ---- each figure's data -----------------------------------------------------------------

def step_data(run, log):
    """Time, V(INP), V(OUT) of the step, and per edge (name, start, final value, settling time in s)."""
    table = data_table(read_text(run / "step.dat"), "time", [("v(inp)", False), ("v(out)", False)],
                       f"{run}/step.dat")
    figures = printed(log, ["t_rise_us", "t_fall_us", "t_settle_us"], f"{run}/run.log")
    time, out = table["time"], table["v(out)"]
    edges = []
    for (name, start, stop), figure in zip(STEP_EDGES, ("t_rise_us", "t_fall_us")):
        final = value_at(time, out, stop, f"{run}/step.dat")
        settle = settling_time(time, out, final, start, stop, start + EDGE_S / 2)
        agree(figure, settle * 1e6, figures[figure], AGREE_SETTLE_US, str(run))
        edges.append((name, start, final, settle))
    return table, edges


def loop_gain_data(run, log):
    """Per level: (INP in V, frequency, T, f_u in Hz, phase margin in deg)."""
    names = [f"{kind}_in{level}" for level, _ in LEVELS for kind in ("fu_mhz", "pm_deg")]
    figures = printed(log, names + ["pm_deg"], f"{run}/run.log")
    levels = []
    for level, volts in LEVELS:
        path = run / f"loop_gain_in{level}.dat"
        table = data_table(read_text(path), "frequency", [("t", True)], str(path))
        fu, pm = unity_gain(table["frequency"], table["t"])
        agree(f"fu_mhz_in{level}", fu / 1e6, figures[f"fu_mhz_in{level}"],
              AGREE_FU * figures[f"fu_mhz_in{level}"], str(run))
        agree(f"pm_deg_in{level}", pm, figures[f"pm_deg_in{level}"], AGREE_PM_DEG, str(run))
        levels.append((volts, table["frequency"], table["t"], fu, pm))
    return levels


def psrr_data(run, log):
    """Per rail: (rail, frequency, rejection in dB, at 1 Hz, at 100 kHz)."""
    figures = printed(log, [f"{rail}_{at}_db" for rail in RAILS for at in ("dc", "100k")], f"{run}/run.log")
    rails = []
    for rail in RAILS:
        path = run / f"psrr_{rail}.dat"
        table = data_table(read_text(path), "frequency", [(f"h_{rail}", True)], str(path))
        freq, rejection = table["frequency"], rejection_db(table[f"h_{rail}"])
        at_dc, at_100k = (value_at_frequency(freq, rejection, at, str(path)) for at, _ in PSRR_LIMITS)
        agree(f"{rail}_dc_db", at_dc, figures[f"{rail}_dc_db"], AGREE_DB, str(run))
        agree(f"{rail}_100k_db", at_100k, figures[f"{rail}_100k_db"], AGREE_DB, str(run))
        rails.append((rail, freq, rejection, at_dc, at_100k))
    return rails


def supply_edge_data(run, log):
    """Time and V(OUT), and per edge (name, label, midpoint, value before it, kick in mV, recovery
    in s: from the midpoint until OUT stays within 1 mV of its value at the next edge's start)."""
    path = run / "supply_edge.dat"
    table = data_table(read_text(path), "time", [("v(out)", False)], str(path))
    names = [f"{kind}_{name}_cm150" for name, _ in SUPPLY_EDGES for kind in ("kick_mv", "recovery_us")]
    figures = printed(log, names + ["track_mv_cm150"], f"{run}/run.log")
    time, out = table["time"], table["v(out)"]
    edges = []
    for count, (name, label) in enumerate(SUPPLY_EDGES):
        start = SUPPLY_FIRST_S + count * SUPPLY_PERIOD_S
        before = value_at(time, out, start, str(path))
        stop = start + SUPPLY_PERIOD_S
        kick_mv = 1e3 * kick(time, out, start, stop)
        recovery = settling_time(time, out, value_at(time, out, stop, str(path)), start, stop, start + EDGE_S / 2)
        agree(f"kick_mv_{name}_cm150", kick_mv, figures[f"kick_mv_{name}_cm150"], AGREE_KICK_MV, str(run))
        agree(f"recovery_us_{name}_cm150", recovery * 1e6, figures[f"recovery_us_{name}_cm150"], AGREE_RECOVERY_US,
              str(run))
        edges.append((name, label, start + EDGE_S / 2, before, kick_mv, recovery))
    return table, edges


def model_error_data(run, log):
    """The error record across the input range ({column: array}, mV) and its figures: worst
    trimmed 3 sigma (mV) and its level (V), untrimmed sigma at the trim level (mV), worst |gain
    error| (mV)."""
    path = run / "model_error.csv"
    table = csv_table(read_text(path), ERROR_COLUMNS, str(path))
    for name in ERROR_COLUMNS[1:3]:
        if np.any(table[name] < 0):
            raise PlotError(f"{path}: a negative {name}")
    at_trim = np.nonzero(np.abs(table["level_v"] - OFFSET_TRIM_V) < AGREE_RECORD_V / 2)[0]
    if len(at_trim) != 1:
        raise PlotError(f"{path}: no row at the trim level {OFFSET_TRIM_V:g} V")
    figures = printed(log, ["levels", "trimmed_3sigma_worst_mv", "trimmed_3sigma_worst_at_v",
                            "untrimmed_sigma_at_trim_mv", "gain_error_worst_mv"], f"{run}/command.log")
    worst, worst_at = worst_3sigma(table["level_v"], table["trimmed_sigma_mv"])
    untrimmed = float(table["untrimmed_sigma_mv"][at_trim[0]])
    gain = float(np.max(np.abs(table["gain_error_mv"])))
    agree("levels", len(table["level_v"]), figures["levels"], 0, str(run), *RECORD_WORDS)
    agree("trimmed_3sigma_worst_mv", worst, figures["trimmed_3sigma_worst_mv"],
          AGREE_RECORD * figures["trimmed_3sigma_worst_mv"], str(run), *RECORD_WORDS)
    agree("trimmed_3sigma_worst_at_v", worst_at, figures["trimmed_3sigma_worst_at_v"], AGREE_RECORD_V / 2, str(run),
          *RECORD_WORDS)
    agree("untrimmed_sigma_at_trim_mv", untrimmed, figures["untrimmed_sigma_at_trim_mv"],
          AGREE_RECORD * figures["untrimmed_sigma_at_trim_mv"], str(run), *RECORD_WORDS)
    agree("gain_error_worst_mv", gain, figures["gain_error_worst_mv"], AGREE_RECORD * figures["gain_error_worst_mv"],
          str(run), *RECORD_WORDS)
    return table, {"worst_mv": worst, "worst_at_v": worst_at, "untrimmed_at_trim_mv": untrimmed, "gain_worst_mv": gain}


def noise_data(run, log):
    """The noise record at OUT (f in Hz, density in nV/sqrt(Hz)), its integral over
    NOISE_BAND_HZ in uVrms, and its density at each marked frequency."""
    path = run / "noise.csv"
    table = csv_table(read_text(path), NOISE_COLUMNS, str(path))
    freq, density = table["f_hz"], table["density_nv"]
    if np.any(freq <= 0) or np.any(density <= 0):
        raise PlotError(f"{path}: a frequency or a density that is not positive")
    figures = printed(log, ["noise_out_uvrms"] + [name for _, name in NOISE_MARKS_HZ], f"{run}/command.log")
    total = integrated_noise(freq, density, *NOISE_BAND_HZ, str(path)) * 1e-3
    agree("noise_out_uvrms", total, figures["noise_out_uvrms"], AGREE_RECORD * figures["noise_out_uvrms"], str(run),
          *RECORD_WORDS)
    marks = []
    for at, name in NOISE_MARKS_HZ:
        marks.append((at, density_at(freq, density, at, str(path))))
        agree(name, marks[-1][1], figures[name], AGREE_RECORD * figures[name], str(run), *RECORD_WORDS)
    return table, total, marks


# ---- drawing ------------------------------------------------------------------------------

def pyplot():
    """matplotlib's pyplot on the file backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7.5, "legend.fontsize": 6.5, "lines.linewidth": 1.0})
    return plt


def footnote(commit, command, source="extracted core", about=""):
    """The run that made a figure: commit, command, corner, netlist or model; what the figure is first."""
    return f"{about}Run of commit {commit}, corner {CORNER}, {source}:\n{command}"


def save(plt, figure, note, path, bottom=0.17):
    """Add the footnote and write the PNG at 640 x 400 px."""
    figure.text(0.01, 0.01, note, fontsize=5.5, color="0.3", va="bottom", ha="left", family="monospace")
    figure.subplots_adjust(bottom=bottom)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def draw_step(table, edges, note, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=SIZE_IN, sharex="col", gridspec_kw={"height_ratios": [3, 2]})
    figure.subplots_adjust(left=0.09, right=0.98, top=0.93, hspace=0.12, wspace=0.22)
    time, inp, out = table["time"], table["v(inp)"], table["v(out)"]
    for column, (name, start, final, settle) in enumerate(edges):
        middle = start + EDGE_S / 2
        shown = (time >= middle + STEP_WINDOW_S[0]) & (time <= middle + STEP_WINDOW_S[1])
        t_us = (time[shown] - middle) * 1e6
        top, bottom = axes[0][column], axes[1][column]
        top.plot(t_us, inp[shown], color="0.55", label="INP")
        top.plot(t_us, out[shown], color="C0", label="OUT")
        top.set_title(f"{name.capitalize()} edge, INP {'0.25 to 2.75' if name == 'rising' else '2.75 to 0.25'} V")
        top.set_ylabel("V")
        top.legend(loc="center right")
        top.grid(alpha=0.3)
        bottom.axhspan(-BAND_V * 1e3, BAND_V * 1e3, color="C2", alpha=0.2, label="±1 mV")
        bottom.plot(t_us, (out[shown] - final) * 1e3, color="C0", label="OUT - final value")
        bottom.axvline(settle * 1e6, color="C3", linestyle="--", label=f"settled in {settle * 1e6:.2f} us")
        bottom.set_ylim(-5, 5)
        bottom.set_xlim(STEP_WINDOW_S[0] * 1e6, STEP_WINDOW_S[1] * 1e6)
        bottom.set_xlabel("time from the input edge's midpoint (us)")
        bottom.set_ylabel("mV")
        bottom.legend(loc="upper right")
        bottom.grid(alpha=0.3)
    save(plt, figure, note, path, bottom=0.2)


def draw_loop_gain(levels, note, path):
    plt = pyplot()
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.95, hspace=0.1)
    for count, (volts, freq, loop, fu, pm) in enumerate(levels):
        magnitude, phase = loop_gain_db_deg(loop)
        label = f"INP {volts:g} V: f_u {fu / 1e6:.2f} MHz, PM {pm:.1f} deg"
        magnitude_axes.semilogx(freq, magnitude, color=f"C{count}", label=label)
        phase_axes.semilogx(freq, phase, color=f"C{count}")
        magnitude_axes.plot([fu], [0], "o", color=f"C{count}", markersize=3)
        phase_axes.plot([fu], [pm - 180], "o", color=f"C{count}", markersize=3)
    phase_axes.set_xlim(levels[0][1][0], levels[0][1][-1])
    magnitude_axes.axhline(0, color="0.4", linewidth=0.6)
    phase_axes.axhline(-180, color="0.4", linewidth=0.6)
    magnitude_axes.set_ylabel("loop gain |T| (dB)")
    phase_axes.set_ylabel("phase of T (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    magnitude_axes.legend(loc="lower left")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    save(plt, figure, note, path)


def draw_psrr(rails, note, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.95)
    for count, (rail, freq, rejection, at_dc, at_100k) in enumerate(rails):
        axes.semilogx(freq, rejection, color=f"C{count}",
                      label=f"{rail.upper()}: {at_dc:.1f} dB at 1 Hz, {at_100k:.1f} dB at 100 kHz")
    # mark each limit as a floor from its frequency up a third of a decade
    for count, ((at, limit), name) in enumerate(zip(PSRR_LIMITS, ("1 Hz", "100 kHz"))):
        axes.plot([at, at * 10 ** (1 / 3)], [limit, limit], color="C3", linewidth=2.5,
                  label="limits, at least" if count == 0 else None)
        axes.annotate(f"{limit:g} dB at {name}", (at, limit), textcoords="offset points", xytext=(8, -11), color="C3")
    axes.set_xlim(1, 10e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection, -20 log10 |OUT / supply| (dB)")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3, which="both")
    save(plt, figure, note, path)


def draw_supply_edge(table, edges, note, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.95)
    time, out = table["time"], table["v(out)"]
    for count, (name, label, middle, before, kick_mv, recovery) in enumerate(edges):
        shown = (time >= middle + SUPPLY_WINDOW_S[0]) & (time <= middle + SUPPLY_WINDOW_S[1])
        axes.plot((time[shown] - middle) * 1e6, (out[shown] - before) * 1e3, color=f"C{count}",
                  label=f"{label}: kick {kick_mv:+.1f} mV, within 1 mV after {recovery * 1e6:.2f} us")
    axes.axhspan(-BAND_V * 1e3, BAND_V * 1e3, color="0.5", alpha=0.2, label="±1 mV")
    axes.set_xlim(SUPPLY_WINDOW_S[0] * 1e6, SUPPLY_WINDOW_S[1] * 1e6)
    axes.set_xlabel("time from the supply edge's midpoint (us)")
    axes.set_ylabel("OUT - OUT before the edge (mV)")
    axes.set_title("Supply edges of 100 mV in 20 ns, follower at INP 1.5 V")
    axes.legend(loc="upper right")
    axes.grid(alpha=0.3)
    save(plt, figure, note, path)


def draw_offset(samples, note, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE_IN)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.95)
    levels = [level for level, _ in OFFSET_LEVELS]
    for count, sample in enumerate(sorted(samples)):
        axes.plot(levels, [samples[sample][level] for level in levels], "-o", color="C0", alpha=0.45,
                  linewidth=0.7, markersize=2, label=f"{len(samples)} mismatch samples" if count == 0 else None)
    axes.errorbar([OFFSET_TRIM_V], [0], yerr=[OFFSET_LIMIT_MV], color="C3", capsize=5, linewidth=2,
                  label=f"limit ±{OFFSET_LIMIT_MV:g} mV at {OFFSET_TRIM_V:g} V (trim point, 27 C)")
    axes.axhline(0, color="0.4", linewidth=0.6)
    axes.set_xticks(levels)
    axes.set_xlabel("input level INP (V)")
    axes.set_ylabel("trimmed offset, OUT - INP (mV)")
    axes.set_title("Offset after the trim at 1.5 V and 27 C, against input level")
    axes.legend(loc="upper center")
    axes.grid(alpha=0.3)
    save(plt, figure, note, path)


def draw_model_error(table, figures, note, path):
    plt = pyplot()
    figure, (offset_axes, gain_axes) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True,
                                                    gridspec_kw={"height_ratios": [3, 2]})
    figure.subplots_adjust(left=0.1, right=0.98, top=0.94, hspace=0.1)
    level = table["level_v"]
    trimmed, untrimmed = 3 * table["trimmed_sigma_mv"], 3 * table["untrimmed_sigma_mv"]

    # the offset, before and after the trim
    offset_axes.fill_between(level, -trimmed, trimmed, color="C0", alpha=0.35, linewidth=0,
                             label=f"after the trim, ±3 sigma: worst {figures['worst_mv']:.3g} mV "
                                   f"at {figures['worst_at_v']:g} V")
    offset_axes.plot(level, untrimmed, "--", color="C1",
                     label=f"before the trim, ±3 sigma (sigma {figures['untrimmed_at_trim_mv']:.3g} mV "
                           f"at {OFFSET_TRIM_V:g} V)")
    offset_axes.plot(level, -untrimmed, "--", color="C1")
    offset_axes.set_ylim(-1.7 * untrimmed.max(), 1.7 * untrimmed.max())    # room for the legend
    offset_axes.set_ylabel("offset, OUT - INP (mV)")
    offset_axes.set_title("Output error across the input range (model)")

    # the loop's gain error on its own scale
    gain_axes.plot(level, table["gain_error_mv"], color="C3",
                   label=f"gain error V_in / (1 + A_0): worst {figures['gain_worst_mv']:.3g} mV")
    gain_axes.set_ylim(bottom=min(0.0, 1.1 * float(table["gain_error_mv"].min())))
    gain_axes.set_ylabel("gain error (mV)")
    gain_axes.set_xlabel("input level INP (V)")

    for axes in (offset_axes, gain_axes):
        axes.axvline(OFFSET_TRIM_V, color="0.3", linestyle=":", label=f"trim point {OFFSET_TRIM_V:g} V")
        axes.axhline(0, color="0.4", linewidth=0.6)
        axes.set_xlim(level[0], level[-1])
        axes.legend(loc="upper center")
        axes.grid(alpha=0.3)
    save(plt, figure, note, path, bottom=0.22)


def hertz(at):
    """A marked frequency in kHz or MHz: '100 kHz', '5 MHz'."""
    return f"{at / 1e6:g} MHz" if at >= 1e6 else f"{at / 1e3:g} kHz"


def draw_noise(table, total, marks, note, path):
    plt = pyplot()
    from matplotlib import ticker
    figure, axes = plt.subplots(figsize=SIZE_IN)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.94)
    freq, density = table["f_hz"], table["density_nv"]
    axes.loglog(freq, density, color="C0",
                label=f"density at OUT; {total:.3g} uVrms over 1 Hz to 100 MHz")
    for count, (at, value) in enumerate(marks, start=1):
        axes.plot([at], [value], "o", color=f"C{count}", markersize=3.5,
                  label=f"{value:.3g} nV/sqrt(Hz) at {hertz(at)}")
    axes.set_xlim(freq[0], freq[-1])
    # label 1, 2 and 5 of each decade: the density spans little more than one
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density at OUT (nV/sqrt(Hz))")
    axes.set_title("Noise at OUT, follower at INP 1.5 V (estimate from .noise)")
    axes.legend(loc="lower left")
    axes.grid(alpha=0.3, which="both")
    save(plt, figure, note, path, bottom=0.22)


# ---- the run ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots (doc/fig_*.png) from the runs of "
                                     "`make datasheet`, without simulating.")
    parser.add_argument("--from", dest="folder", required=True, help="the runs' folder (make datasheet: build/datasheet)")
    parser.add_argument("--out", default="doc", help="the folder of the PNG files (default doc)")
    parser.add_argument("--figures", choices=("all", "model"), default="all",
                        help="all (default), or only the model's two (fig_model_error, fig_noise) from its run alone")
    arguments = parser.parse_args(argv)
    folder, out = pathlib.Path(arguments.folder), pathlib.Path(arguments.out)
    drawings = []
    try:
        # read every run first, so a bad one leaves no figure half-made
        if not folder.is_dir():
            raise PlotError(f"{folder} does not exist")
        commit = commit_of(folder)
        commands = read_text(folder / "commands")
        if arguments.figures == "all":
            drawings += simulated_figures(folder, commit, commands)
        drawings += model_figures(folder, commit)

        # draw
        out.mkdir(parents=True, exist_ok=True)
        for draw, data, name in drawings:
            draw(*data, out / name)
    except (PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


def simulated_figures(folder, commit, commands):
    """The plot benches' and the offset samples' figures: [(draw, its data and footnote, file name)]."""
    runs = {bench: bench_run(folder, bench) for bench in PLOT_BENCHES}
    step = step_data(*runs["plot_step"][:2])
    levels = loop_gain_data(*runs["plot_loop_gain"][:2])
    rails = psrr_data(*runs["plot_psrr"][:2])
    supply = supply_edge_data(*runs["plot_supply_edge"][:2])
    samples = offset_samples(folder / OFFSET_RUN)
    offset_command = command_of(commands, folder / OFFSET_RUN,
                                ("signoff", "sim", OFFSET_RUN, "--corner", CORNER, "--samples", str(SAMPLES)),
                                f"{folder}/commands")

    # report the figures drawn
    for name, _, _, settle in step[1]:
        print(f"datasheet_plots: step, {name} edge: settled in {settle * 1e6:.4g} us")
    for volts, _, _, fu, pm in levels:
        print(f"datasheet_plots: loop gain at INP {volts:g} V: f_u {fu / 1e6:.4g} MHz, phase margin {pm:.4g} deg")
    for rail, _, _, at_dc, at_100k in rails:
        print(f"datasheet_plots: PSRR {rail.upper()}: {at_dc:.4g} dB at 1 Hz, {at_100k:.4g} dB at 100 kHz")
    for _, label, _, _, kick_mv, recovery in supply[1]:
        print(f"datasheet_plots: supply edge {label}: kick {kick_mv:+.4g} mV, recovery {recovery * 1e6:.4g} us")
    for level, _ in OFFSET_LEVELS:
        values = [samples[sample][level] for sample in samples]
        print(f"datasheet_plots: trimmed offset at INP {level:g} V: {min(values):+.4g} to {max(values):+.4g} mV "
              f"over {len(values)} samples")

    return [(draw_step, (*step, footnote(commit, runs["plot_step"][2])), "fig_step.png"),
            (draw_loop_gain, (levels, footnote(commit, runs["plot_loop_gain"][2])), "fig_loop_gain.png"),
            (draw_psrr, (rails, footnote(commit, runs["plot_psrr"][2])), "fig_psrr.png"),
            (draw_supply_edge, (*supply, footnote(commit, runs["plot_supply_edge"][2])), "fig_supply_edge.png"),
            (draw_offset, (samples, footnote(commit, offset_command)), "fig_offset_cm.png")]


def model_figures(folder, commit):
    """The model's records: [(draw, its data and footnote, file name)]."""
    run, log, command = model_run(folder)
    error = model_error_data(run, log)
    noise = noise_data(run, log)

    # report the figures drawn
    figures = error[1]
    print(f"datasheet_plots: model, trimmed offset: worst 3 sigma {figures['worst_mv']:.4g} mV at "
          f"{figures['worst_at_v']:g} V; untrimmed sigma {figures['untrimmed_at_trim_mv']:.4g} mV at "
          f"{OFFSET_TRIM_V:g} V; worst gain error {figures['gain_worst_mv']:.4g} mV")
    print(f"datasheet_plots: model, noise at OUT: {noise[1]:.4g} uVrms over 1 Hz to 100 MHz; "
          + ", ".join(f"{value:.4g} nV/sqrt(Hz) at {hertz(at)}" for at, value in noise[2]))

    return [(draw_model_error, (*error, footnote(commit, command, "model", MODEL_ERROR_ABOUT)), "fig_model_error.png"),
            (draw_noise, (*noise, footnote(commit, command, "model", NOISE_ABOUT)), "fig_noise.png")]


if __name__ == "__main__":
    sys.exit(main())
