"""Model bench of ENSIGN-DRIVE: the model's parameters from block runs, its predictions, the transistors' own.

Run by the sign-off tool from the project's root, once a corner:

    build/venv/bin/python -m model.bench

with SIGNOFF_HEADER, SIGNOFF_NETLIST (ed_bias and ed_trim as schematics, ed_core extracted
from its layout), SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP set, and PDK_ROOT (the kit's
mismatch coefficients). Every run is made here, at this corner, in SIGNOFF_DIR; nothing is
read from another bench or an earlier run.

Steps:
1. block runs (model/decks.py), each one ngspice batch run:
   capacitors  the two Miller capacitors of the drawn core alone, by their drawn sizes
   pairs       the input stage on its schematic parts, by device name: each pair's tail
               current, gm and degeneration at five input levels, the mirrors' gm, the DAC's
               bit currents
   steering_*  the same parts fully steered as in each edge of the step, INN ramped slowly
               and at 3 V/us: the tails, the pairs' output currents, the tail nodes
   open_loop   the whole IP, loop broken at INN: gain from INP, VDD and VSS at five levels
   follower    the whole IP: power-up walk through the levels and codes, supply rejection at
               1.5 V, .noise
   step        the settling row's step on transistors
2. the model (model/equations.py): settling of both edges (slew with the tail nodes' share
   and their kick at the edge, then the two-pole loop), supply rejection, offset (Pelgrom from
   the drawn core's device areas, then the trim's quantisation), noise.
3. checks: every operating point agrees with its power-up walk (bias within 1%, OUT within
   0.1 mV); the poly resistors make noise in .noise.
4. prints 'name = value': model_* (the model), tr_* (the transistors), and settle_err_pct,
   the row model_settling's figure: 100 |model - transistors| / transistors of the settling
   time (the worse edge of each).

Exits non-zero, with the reason on stderr, when a run fails, a value is missing or garbled, or
a check fails.
"""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from model import decks
from model import equations as eq
from trim.offset_bench import BenchError as OffsetBenchError
from trim.offset_bench import environment as offset_environment
from trim.offset_bench import subcircuits, upper_levels
from trim.spice import SpiceError, parse_value, problems

ROOT = pathlib.Path.cwd()
INPUT_STAGE = "circuits/ed_input.spice"     # schematic parts, read by device name (DC = drawn core's)
OUTPUT_STAGE = "circuits/ed_output.spice"
MIRROR_FINGERS = 12             # each side of each summing mirror (ed_input), one finger's gm read
BAND_MV = 1.0                  # settling band
# Hz: the noise at OUT is integrated over the follower's whole band; the summing nodes' noise
# reaches OUT through the Miller capacitors up to the non-dominant poles, so it is flat to a few MHz
NOISE_BAND = (1.0, 100e6)
SWEEP_BAND = (1.0, 100e6)      # Hz: the .noise analysis's span
NOISE_MARKS = ((1e3, "1khz"), (100e3, "100khz"), (1e6, "1mhz"), (5e6, "5mhz"))  # densities printed
AGREE_BIAS = 0.01              # operating point against the power-up walk: bias within 1%
AGREE_OUT_V = 0.1e-3           # ... and OUT within 0.1 mV
ODE_STEP = 1e-9                # the model's time step
ODE_SPAN = 10e-6               # the model's record of each edge
# the kit's mismatch coefficients (models_global.spice: sw_mm_vth0_..._g5v0d10v5 in V um per
# device, sw_mm_sky130_fd_pr__res_high_po per device relative, in um), read at run time
KIT_GLOBAL = "sky130A/libs.tech/combined/continuous/models_global.spice"
BOLTZMANN = 1.380649e-23       # J/K
CHARGE = 1.602176634e-19       # C
COEFFICIENTS = {"nfet": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
                "res": "sw_mm_sky130_fd_pr__res_high_po"}


class BenchError(Exception):
    """A run failed, a value is missing or garbled, or a check failed."""


# ---- environment and runs -------------------------------------------------------------

def environment():
    """The offset bench's checked environment (header, netlist, folder, vdd), and SIGNOFF_TEMP."""
    try:
        header, netlist, folder, vdd = offset_environment("model")
    except OffsetBenchError as error:
        raise BenchError(str(error)) from None
    if not os.environ.get("SIGNOFF_TEMP"):
        raise BenchError("SIGNOFF_TEMP not set: this bench is run by the sign-off tool "
                         "(signoff sim signoff/ensign_drive.toml model)")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP = {os.environ['SIGNOFF_TEMP']!r} is not a number") from None
    return header, netlist, folder, vdd, temp_c


def run(folder, name, text):
    """Write name.sp, run ngspice -b on it in folder; return what it printed (also in name.log)."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    printed = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(printed)
    if done.returncode != 0:
        raise BenchError(f"ngspice ended with exit code {done.returncode} on {name}.sp; see {name}.log")
    if found := problems(printed):
        raise BenchError(f"{name}.sp: ngspice: {found[0]}; see {name}.log")
    return printed


def value(text, name, deck):
    try:
        return parse_value(text, name)
    except SpiceError as error:
        raise BenchError(f"{deck}: {error}") from None


def table(path, columns):
    """The numbers of a wrdata file as an array of shape (rows, columns); all finite, else an error."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not numbers: {line.strip()!r}") from None
        if len(row) != columns:
            raise BenchError(f"{path.name} line {number}: {len(row)} columns, not {columns}")
        rows.append(row)
    data = np.array(rows)
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds {len(rows)} rows")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return data


# ---- the drawn core's devices, for the offset ----------------------------------------------

def subckt_lines(text, name):
    """The device lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif inside and not raw.startswith("*"):
            lines.append(raw)
    if not lines:
        raise BenchError(f"the netlist defines no subcircuit {name} with devices")
    return lines


def devices(lines):
    """[(kind, terminals, w, l)] of the g5v0d10v5 transistors, high-po resistors and MIMs of a subcircuit."""
    found = []
    for line in lines:
        words = line.split()
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        kind = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
                "sky130_fd_pr__res_high_po": "res", "sky130_fd_pr__cap_mim_m3_1": "mim"}.get(model)
        if kind is None:
            continue
        terminals = [word.lower() for word in words[1:words.index(model)]]
        try:
            w, l = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise BenchError(f"device line without a readable w and l: {line.strip()!r}") from None
        found.append((kind, terminals, w, l))
    return found


def gate_area(found, kind, gate, touches):
    """Sum of w*l of the transistors of a kind with that gate and a source or drain on the net touches."""
    area = sum(w * l for k, nets, w, l in found
               if k == kind and nets[1] == gate and touches in (nets[0], nets[2]))
    if area <= 0:
        raise BenchError(f"no {kind} with gate {gate} on {touches} in the drawn core")
    return area


def resistor_area(found, start, end):
    """Sum of w*l of the high-po segments of the chain from net start to net end (through net_* nets)."""
    segments = [(nets[0], nets[1], w * l) for k, nets, w, l in found if k == "res"]
    area, here, used = 0.0, start, set()
    while here != end:
        step = [(k, seg) for k, seg in enumerate(segments) if k not in used and here in seg[:2]
                and (here == start or here.startswith("net_"))]
        if len(step) != 1:
            raise BenchError(f"the resistor chain from {start} to {end} can't be followed at {here}")
        k, (a, b, piece) = step[0]
        used.add(k)
        area += piece
        here = b if a == here else a
        if not here.startswith("net_") and here != end:
            raise BenchError(f"the resistor chain from {start} ends at {here}, not {end}")
    return area


def mims(found):
    """(w, l) of the two Miller capacitors: the MIMs with a plate on OUT (the zero resistors'
    bypasses, between the summing nodes and the zero nodes, carry no slew current)."""
    sizes = [(w, l) for k, nets, w, l in found if k == "mim" and "out" in nets]
    if len(sizes) != 2:
        raise BenchError(f"the drawn core has {len(sizes)} MIM capacitors on OUT, not the two Miller capacitors")
    return sizes


def kit_coefficients():
    """The kit's mismatch coefficients {nfet, pfet, res}, read from the kit under PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set: the kit's mismatch coefficients are read from it")
    path = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_GLOBAL
    if not path.is_file():
        raise BenchError(f"{path} does not exist (the kit's mismatch coefficients)")
    text = path.read_text()
    found = {}
    for kind, name in COEFFICIENTS.items():
        match = re.search(rf"{name}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"{path.name} gives no {name}")
        found[kind] = float(match[1])
    return found


# ---- block results ------------------------------------------------------------------------

def read_pairs(text, levels_in=decks.LEVELS):
    """Per level: tails, each pair's Gm (degenerated), mirrors' gm, degeneration voltages; the DAC; the walk."""
    levels = []
    for k, level in enumerate(levels_in):
        get = {name: value(text, f"{name}{k}", "pairs") for name in
               ("tn", "tp", "mn1gm", "mn1gmb", "mn1id", "mp1gm", "mp1gmb", "mp1id", "rn", "rp",
                "mtlgm", "mblgm", "out", "rbs")}
        # a degenerated device: Gm = gm / (1 + (gm + gmbs) R), R = V_R / I_d
        gm_n = get["mn1gm"] / (1 + (get["mn1gm"] + get["mn1gmb"]) * get["rn"] / get["mn1id"]) if get["mn1id"] > 1e-12 else 0.0
        gm_p = get["mp1gm"] / (1 + (get["mp1gm"] + get["mp1gmb"]) * get["rp"] / get["mp1id"]) if get["mp1id"] > 1e-12 else 0.0
        levels.append({"level": level, "gm_n": gm_n, "gm_p": gm_p, **get})
    dac = [(value(text, f"dacl{b}", "pairs"), value(text, f"dacr{b}", "pairs")) for b in range(6)]
    walk = [{"out": value(text, f"wout{k}", "pairs"), "rbs": value(text, f"wrbs{k}", "pairs")}
            for k in range(len(levels_in))]
    return levels, dac, walk


def read_loop(text, folder):
    ops, loops = [], []
    for k in range(len(decks.LEVELS)):
        ops.append({"out": value(text, f"out{k}", "open_loop"), "rbs": value(text, f"rbs{k}", "open_loop")})
        data = table(folder / f"loop_{k}.txt", 12)
        loops.append({"f": data[:, 0], "a": data[:, 1] + 1j * data[:, 3],
                      "vdd": data[:, 5] + 1j * data[:, 7], "vss": data[:, 9] + 1j * data[:, 11]})
    return ops, loops


def check_walk(ops, walk, where, levels=decks.LEVELS):
    """Each operating point against the power-up walk at its level: bias within 1%, OUT within 0.1 mV."""
    worst_bias = worst_out = 0.0
    if len(ops) != len(walk):
        raise BenchError(f"{where}: {len(ops)} operating points against {len(walk)} points of the walk")
    for level, op, tran in zip(levels, ops, walk):
        bias = abs(op["rbs"] - tran["rbs"]) / tran["rbs"]
        out = abs(op["out"] - tran["out"])
        if bias > AGREE_BIAS or out > AGREE_OUT_V:
            raise BenchError(f"{where} at INP {level:g} V: operating point against the power-up walk: bias "
                             f"{100 * bias:.3g}% apart (at most {100 * AGREE_BIAS:g}), OUT {1e3 * out:.3g} mV apart "
                             f"(at most {1e3 * AGREE_OUT_V:g})")
        worst_bias, worst_out = max(worst_bias, bias), max(worst_out, out)
    return worst_bias, worst_out


# ---- the model's predictions ----------------------------------------------------------------

STEER_GRID = np.linspace(0.3, 2.7, 49)   # OUT levels at which the slew is tabled
STEERED = 0.4                            # V from the edge's end level: the pairs fully steered beyond


def read_steering(folder, edge):
    """The steering run of one edge: its slow and fast ramps as arrays against INN, and its DC ends."""
    data = table(folder / f"steer_{edge}.txt", 18)
    t = data[:, 0]
    cols = dict(zip(("inn", "tp", "tn", "itn", "itp", "imn1", "imn2", "imp1", "imp2"), data[:, 1::2].T))
    fast_end = decks.STEER_FAST_AT + 2.5 / decks.STEER_FAST_RATE
    windows = {"slow": (t >= decks.STEER_SLOW[0] + 1e-6) & (t <= decks.STEER_SLOW[1]),
               "fast": (t >= decks.STEER_FAST_AT) & (t <= fast_end)}
    out = {}
    for speed, keep in windows.items():
        if keep.sum() < 20:
            raise BenchError(f"steer_{edge}.txt: {keep.sum()} samples in the {speed} ramp")
        one = {name: values[keep] for name, values in cols.items()}
        one["t"] = t[keep]
        one["i_slew"] = np.abs(one["imn1"] - one["imn2"]) + np.abs(one["imp1"] - one["imp2"])
        out[speed] = one
    # DC ends: before the slow ramp (INN at its start) and at its end (INN at its end)
    before = (t > decks.STEER_SLOW[0] - 1e-6) & (t < decks.STEER_SLOW[0])
    after = (t > decks.STEER_SLOW[1] - 0.5e-6) & (t <= decks.STEER_SLOW[1])
    out["start"] = {name: float(np.mean(values[before])) for name, values in cols.items()}
    out["end"] = {name: float(np.mean(values[after])) for name, values in cols.items()}
    return out


def on_grid(inn, values):
    """values against INN, interpolated at STEER_GRID (INN may run either way)."""
    order = np.argsort(inn)
    return np.interp(STEER_GRID, inn[order], values[order])


def tail_node_capacitance(ramp, node, tail, drains, rate):
    """A tail node's capacitance from the fast ramp, where the node follows INN: the net current
    into it is I_tail - sum I_drain (tp, fed by the P tail) or sum I_drain - I_tail (tn, drained
    by the N tail). The median over the samples where the node moves at half the ramp's rate or
    faster."""
    slope = np.gradient(ramp[node], ramp["t"])
    moving = np.nonzero(np.abs(slope) > 0.5 * rate)[0]
    if moving.size < 5:
        raise BenchError(f"the tail node {node} does not follow the fast ramp")
    net = ramp[tail] - sum(ramp[name] for name in drains)
    if node == "tn":
        net = -net
    return float(np.median([eq.node_capacitance(net[k], slope[k]) for k in moving]))


def slew_model(steer, c_miller, c_par):
    """The slew of each edge: its rate against OUT, its two segments, and the tail-node kick.

    SR(v) = (I_tn(v) + I_tp(v)) / (C_c + C_x(v) + C_par,node * I_tail(v) / I_tail,full)

    I_tn + I_tp: the tails of the pairs, fully steered, on the slow ramp (as at DC): both at the
    edge's start, one at its end; C_x: what the fast ramp at rate R loses of the pairs' output
    currents |I_d1 - I_d2|, (I_out,slow - I_out,fast) / R, the schematic devices' capacitances on
    the nodes that follow OUT, taken where the pairs are fully steered (held over the last 0.4 V
    of the edge); C_par,node: the drawn wiring's capacitance on the tail node that follows OUT (tp
    on the rising edge, tn on the falling one) while that pair conducts. Kick: at each edge the
    tail node of the pair that turns on jumps, and its charge C_node * dV_node reaches the Miller
    capacitors: the integrator starts C_node dV / C_c ahead.
    """
    rate = decks.STEER_FAST_RATE
    out = {}
    c_tp = tail_node_capacitance(steer["rise"]["fast"], "tp", "itp", ("imp1", "imp2"), rate) + c_par["tp"]
    c_tn = tail_node_capacitance(steer["fall"]["fast"], "tn", "itn", ("imn1", "imn2"), rate) + c_par["tn"]
    out["c_tp"], out["c_tn"] = c_tp, c_tn
    for edge, node_tail, par in (("rise", "itp", c_par["tp"]), ("fall", "itn", c_par["tn"])):
        slow, fast = steer[edge]["slow"], steer[edge]["fast"]
        i_0 = on_grid(slow["inn"], slow["i_slew"])
        i_r = on_grid(fast["inn"], fast["i_slew"])
        c_x = np.maximum(0.0, (i_0 - i_r) / rate)
        # fully steered: more than STEERED from the edge's end level
        end = STEER_GRID[-1] if edge == "rise" else STEER_GRID[0]
        held = np.abs(STEER_GRID - end) < STEERED
        c_x[held] = c_x[~held][-1] if edge == "rise" else c_x[~held][0]
        tails = on_grid(slow["inn"], slow["itn"] + slow["itp"])
        share = on_grid(slow["inn"], slow[node_tail]) / np.max(slow[node_tail])
        out[f"{edge}_sr"] = eq.slew_rate(tails, c_miller, c_x + par * share)
        # the two segments: both pairs at the edge's start, one at its end; the crossing where the
        # pair that runs out (P rising, N falling) is at half its tail
        ends = (0, -1) if edge == "rise" else (-1, 0)
        out[f"{edge}_both"], out[f"{edge}_one"] = out[f"{edge}_sr"][ends[0]], out[f"{edge}_sr"][ends[1]]
        tail = on_grid(slow["inn"], slow[node_tail])
        out[f"{edge}_cross"] = eq.crossing_level(STEER_GRID, tail, np.max(tail))
        out[f"{edge}_cx_pf"] = float(np.max(c_x)) * 1e12
    # kicks: the falling edge turns the P pair on (tp from its level at 2.75 V, balanced, to its level
    # with INP at 0.25 V); the rising edge turns the N pair on (tn from its level at 0.25 V to INP's 2.75 V)
    d_tp = steer["rise"]["end"]["tp"] - steer["fall"]["start"]["tp"]
    d_tn = steer["rise"]["start"]["tn"] - steer["fall"]["end"]["tn"]
    if d_tp <= 0 or d_tn <= 0:
        raise BenchError(f"the tail nodes do not jump as the pairs turn on (tp {d_tp:.3g} V, tn {d_tn:.3g} V)")
    out["fall_kick"] = eq.tail_node_kick(c_tp, d_tp, c_miller)
    out["rise_kick"] = eq.tail_node_kick(c_tn, d_tn, c_miller)
    return out


def tail_node_wiring(found_caps):
    """The drawn wiring's capacitance on tp and tn (the extracted netlist's capacitors), less the part to INN and INP."""
    out = {}
    for node, net in (("tp", "xin_tp"), ("tn", "xin_tn")):
        out[node] = sum(c for a, b, c in found_caps if net in (a, b) and not {a, b} & {"inn", "inp"})
    return out


def capacitors_of(lines):
    """[(net, net, farads)] of the C lines of a subcircuit."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][:1].lower() == "c" and len(words) >= 4:
            try:
                found.append((words[1].lower(), words[2].lower(), float(words[3])))
            except ValueError:
                raise BenchError(f"capacitor line with no value: {line.strip()!r}") from None
    return found


def loop_figures(loops):
    """Per level: crossover, phase margin, and the two-pole loop's f_u and f_2."""
    figures = []
    for level, loop in zip(decks.LEVELS, loops):
        try:
            f_c, pm = eq.unity_gain(loop["f"], loop["a"])
            f_u, f_2 = eq.two_pole_loop(f_c, pm)
        except eq.ModelError as error:
            raise BenchError(f"open loop at INP {level:g} V: {error}") from None
        figures.append({"f_c": f_c, "pm": pm, "f_u": f_u, "f_2": f_2, "a0_db": 20 * math.log10(abs(loop["a"][0]))})
    return figures


def predict_settling(slew, loop):
    """(t_rise, t_fall) of the model: the follower_step of each edge, timed from the input edge's midpoint."""
    levels = np.array(decks.LEVELS)
    f_u = np.array([one["f_u"] for one in loop])
    f_2 = np.array([one["f_2"] for one in loop])

    def at(grid, values):
        return lambda v: float(np.interp(v, grid, values))

    times = {}
    for edge, (start, end) in (("rise", (0.25, 2.75)), ("fall", (2.75, 0.25))):
        t, v = eq.follower_step(start, end, decks.EDGE, at(levels, f_u), at(levels, f_2),
                                at(STEER_GRID, slew[f"{edge}_sr"]), ODE_SPAN, ODE_STEP, kick=slew[f"{edge}_kick"])
        times[edge] = eq.settling_time(t, v, end, BAND_MV * 1e-3, decks.EDGE / 2)
    return times["rise"], times["fall"]


def transistor_step(folder):
    """{rise, fall: settling times; rise_both, rise_one, fall_both, fall_one: slew rates} of the
    transistors' step, measured as the settle bench measures them."""
    data = table(folder / "step.txt", 2)
    t, v = data[:, 0], data[:, 1]
    up, down, stop = decks.STEP_AT, decks.STEP_AT + decks.STEP_HOLD, decks.STEP_AT + 2 * decks.STEP_HOLD
    out = {}
    for edge, start, end in (("rise", up, down), ("fall", down, stop)):
        keep = (t >= start) & (t <= end)
        final = float(np.interp(end, t, v))
        out[edge] = eq.settling_time(t[keep], v[keep], final, BAND_MV * 1e-3, start + decks.EDGE / 2)
    # slew of each segment, on the settle bench's levels (V/s)
    def crossing_time(level, rising, after):
        keep = t >= after
        tt, vv = t[keep], v[keep]
        hit = np.nonzero((vv[:-1] < level) & (vv[1:] >= level) if rising else (vv[:-1] > level) & (vv[1:] <= level))[0]
        if hit.size == 0:
            raise BenchError(f"the transistors' step never crosses {level:g} V")
        k = hit[0]
        return tt[k] + (level - vv[k]) * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k])
    out["rise_both"] = 0.5 / (crossing_time(1.25, True, up) - crossing_time(0.75, True, up))
    out["rise_one"] = 0.4 / (crossing_time(2.6, True, up) - crossing_time(2.2, True, up))
    out["fall_both"] = 0.5 / (crossing_time(1.75, False, down) - crossing_time(2.25, False, down))
    out["fall_one"] = 0.4 / (crossing_time(0.5, False, down) - crossing_time(0.9, False, down))
    return out


def offset_terms(op, found, coefficients, dac, dac_units, temp_c):
    """({term: (current per unit of the term at the summing nodes, sigma)}, Gm_total, the DAC's
    total current) at one level.

    Pairs: a threshold difference, sigma A_VT sqrt(1/a1 + 1/a2) from the drawn areas, acts
    through the pair's Gm; degeneration: a relative resistor difference through Gm_pair I_d R;
    summing mirrors: a threshold difference through gm_mirror (one side, its 12 fingers); the DAC:
    its units' currents differ by gm_unit sigma_VT each, sqrt(63) of them across the two sides.
    """
    a_n, a_p, a_r = coefficients["nfet"], coefficients["pfet"], coefficients["res"]
    terms = {
        "n_pair": (op["gm_n"], eq.pelgrom_sigma(a_n, gate_area(found, "nfet", "inp", "spr"),
                                                gate_area(found, "nfet", "inn", "xin_spl"))),
        "p_pair": (op["gm_p"], eq.pelgrom_sigma(a_p, gate_area(found, "pfet", "inp", "snr"),
                                                gate_area(found, "pfet", "inn", "snl"))),
        "n_degeneration": (op["gm_n"] * op["rn"], eq.pelgrom_sigma(a_r, resistor_area(found, "xin_sn1", "xin_tn"),
                                                                   resistor_area(found, "xin_sn2", "xin_tn"))),
        "p_degeneration": (op["gm_p"] * op["rp"], eq.pelgrom_sigma(a_r, resistor_area(found, "xin_sp1", "xin_tp"),
                                                                   resistor_area(found, "xin_sp2", "xin_tp"))),
        "top_mirror": (MIRROR_FINGERS * op["mtlgm"], eq.pelgrom_sigma(a_p, gate_area(found, "pfet", "xin_flt", "xin_spl"),
                                                          gate_area(found, "pfet", "xin_flt", "spr"))),
        "bottom_mirror": (MIRROR_FINGERS * op["mblgm"], eq.pelgrom_sigma(a_n, gate_area(found, "nfet", "xin_flb", "snl"),
                                                             gate_area(found, "nfet", "xin_flb", "snr"))),
    }
    # DAC (ed_trim, not drawn: its schematic sizes): 63 units, each a stack of four W/L 0.5/10
    # PMOS, sigma_VT of a stack A / sqrt(4 w l); gm of a unit I_unit / (n U_T), weak inversion, n = 1.3
    i_total = sum(left + right for left, right in dac)
    w, l, stack = dac_units
    u_t = BOLTZMANN * (273.15 + temp_c) / CHARGE
    terms["dac"] = (math.sqrt(63) * i_total / 63 / (1.3 * u_t), a_p / math.sqrt(stack * w * l))
    return terms, op["gm_n"] + op["gm_p"], i_total


def dac_unit_size(netlist_text):
    """(w, l, devices a unit) of the trim DAC's unit current source (ed_trim: XMU5_01_1..4)."""
    found = [line.split() for line in subckt_lines(netlist_text, "ed_trim") if line.lower().startswith("xmu5_01_")]
    if not found:
        raise BenchError("ed_trim has no unit XMU5_01_*")
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(found[0]).lower()))
    return float(params["w"]), float(params["l"]), len(found)


def noise_parts(text):
    """The whole sweep's output noise of each generator from .noise's summary: {name: V rms}, and the total.

    One entry a device (a transistor, a resistor's body or head, a bench resistor); a value that
    is not a number (nan: the kit's fully-on g5v0d10v5 NMOS, whose thermal noise comes out
    negative) is kept as nan.
    """
    parts, total = {}, None
    for line in text.splitlines():
        match = re.match(r"\s*onoise_total(\S*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, word = match[1], match[2]
        try:
            number = float(word)
        except ValueError:
            raise BenchError(f"follower: garbled noise line {line.strip()!r}") from None
        if name == "":
            total = number
        elif re.fullmatch(r"\.m\.\S+\.msky130_fd_pr__[np]fet_g5v0d10v5", name) or \
                re.fullmatch(r"_r\.\S+\.(rbody|rhead)", name) or re.fullmatch(r"_r[a-z0-9]+", name):
            parts[name] = number
    if total is None or not math.isfinite(total) or total <= 0:
        raise BenchError(f"follower: .noise gave no finite positive onoise_total ({total})")
    if not parts:
        raise BenchError("follower: .noise printed no generator's contribution")
    return parts, total


def own_noise(folder, temp_c):
    """(f, S_out(f)^2) of the IP's own noise at OUT from the follower's noise.txt.

    S_out(f)^2 = S_o(f)^2 - 4 k T R_source |H(f)|^2, H = S_o / S_in: the input source's own
    resistor is the bench's, and reaches OUT through the follower's gain H.
    """
    data = table(folder / "noise.txt", 4)
    gain = data[:, 3] / data[:, 1]
    own = data[:, 3] ** 2 - 4 * BOLTZMANN * (273.15 + temp_c) * decks.SOURCE_OHM * gain ** 2
    if np.any(own <= 0):
        raise BenchError("follower: the noise at OUT is under the source resistor's own at some frequency")
    return data[:, 0], own


def noise_figures(folder, text, temp_c):
    """The IP's own noise at OUT over NOISE_BAND and its density at NOISE_MARKS, and what the
    summary says of the estimate."""
    f, own = own_noise(folder, temp_c)
    parts, total = noise_parts(text)
    finite = {name: v for name, v in parts.items() if math.isfinite(v)}
    resistors = [v for name, v in finite.items() if re.fullmatch(r"_r\.x1\.xcore\.\S+", name)]
    if not resistors or max(resistors) <= 0:
        raise BenchError("follower: the core's poly resistors make no noise in .noise")
    rss = math.sqrt(sum(v * v for v in finite.values()))
    return {
        "noise_out_uvrms": eq.integrated_noise(f, np.sqrt(own), *NOISE_BAND) * 1e6,
        **{f"noise_out_{name}_nv": float(np.sqrt(np.interp(math.log10(at), np.log10(f), own))) * 1e9
           for at, name in NOISE_MARKS},
        "noise_core_res_share_pct": 100 * math.sqrt(sum(v * v for v in resistors)) / total,
        "noise_nan_parts": len(parts) - len(finite),
        "noise_total_vs_parts_pct": 100 * (total - rss) / rss,
    }


# ---- the bench ----------------------------------------------------------------------------

def prepare(netlist, folder):
    """(netlist text, the level above the leaf cells written to the folder, the drawn core's lines)."""
    text = netlist.read_text()
    upper = folder / "model_upper.spice"
    upper.write_text(upper_levels(ROOT, subcircuits(text)))
    return text, upper, subckt_lines(text, "ed_core")


def figures(header, netlist, folder, vdd, temp_c):
    text, upper, core = prepare(netlist, folder)
    found = devices(core)

    caps = run(folder, "capacitors", decks.capacitors(header, mims(found)))
    c_miller = sum(value(caps, f"cmim{k}", "capacitors") for k in range(2))

    pairs_text = run(folder, "pairs", decks.pairs(header, netlist, upper, vdd, ROOT / INPUT_STAGE, ROOT / OUTPUT_STAGE))
    steer = {}
    for edge in ("rise", "fall"):
        run(folder, f"steering_{edge}", decks.steering(header, netlist, upper, vdd, ROOT / INPUT_STAGE,
                                                       ROOT / OUTPUT_STAGE, edge))
        steer[edge] = read_steering(folder, edge)
    levels, dac, pairs_walk = read_pairs(pairs_text)
    loop_text = run(folder, "open_loop", decks.open_loop(header, netlist, upper, vdd))
    loop_ops, loops = read_loop(loop_text, folder)
    follower_text = run(folder, "follower", decks.follower(header, netlist, upper, vdd, SWEEP_BAND))
    run(folder, "step", decks.step(header, netlist, upper, vdd))

    # the operating points against their power-up walks
    walk = [{"out": value(follower_text, f"wout{k}", "follower"), "rbs": value(follower_text, f"wrbs{k}", "follower"),
             "vos": value(follower_text, f"wvos{k}", "follower")} for k in range(len(decks.walk_ends()))]
    bias_pairs, out_pairs = check_walk([{"out": one["out"], "rbs": one["rbs"]} for one in levels], pairs_walk,
                                       "pairs (schematic input stage)")
    bias_loop, out_loop = check_walk(loop_ops, walk[:len(decks.LEVELS)], "open loop (extracted core)")
    op15 = {"out": value(follower_text, "outop", "follower"), "rbs": value(follower_text, "rbsop", "follower")}
    bias_f, out_f = check_walk([op15], [walk[len(decks.LEVELS)]], "follower at the trim level", (decks.TRIM_LEVEL,))

    out = {"c_miller_pf": c_miller * 1e12}
    trim_k = decks.LEVELS.index(decks.TRIM_LEVEL)
    for one in levels:
        tag = f"{one['level']:g}".replace(".", "p")
        out[f"gm_n_us_{tag}"] = one["gm_n"] * 1e6
        out[f"gm_p_us_{tag}"] = one["gm_p"] * 1e6
        out[f"itail_n_ua_{tag}"] = one["tn"] * 1e6
        out[f"itail_p_ua_{tag}"] = one["tp"] * 1e6

    # slew and settling
    slew = slew_model(steer, c_miller, tail_node_wiring(capacitors_of(core)))
    loop = loop_figures(loops)
    for one, level in zip(loop, decks.LEVELS):
        tag = f"{level:g}".replace(".", "p")
        out[f"fc_mhz_{tag}"] = one["f_c"] / 1e6
        out[f"pm_deg_{tag}"] = one["pm"]
        out[f"f2_mhz_{tag}"] = one["f_2"] / 1e6
        out[f"a0_db_{tag}"] = one["a0_db"]
        out[f"gm_loop_us_{tag}"] = eq.gm_from_unity_gain(one["f_u"], c_miller) * 1e6
    for name in ("rise_both", "rise_one", "fall_both", "fall_one"):
        out[f"model_slew_{name}_vus"] = slew[name] / 1e6
    out["model_cross_rise_v"] = slew["rise_cross"]
    out["model_cross_fall_v"] = slew["fall_cross"]
    out["model_c_tp_pf"] = slew["c_tp"] * 1e12
    out["model_c_tn_pf"] = slew["c_tn"] * 1e12
    out["model_cx_rise_pf"] = slew["rise_cx_pf"]
    out["model_cx_fall_pf"] = slew["fall_cx_pf"]
    out["model_kick_rise_v"] = slew["rise_kick"]
    out["model_kick_fall_v"] = slew["fall_kick"]
    rise, fall = predict_settling(slew, loop)
    step = transistor_step(folder)
    for name in ("rise_both", "rise_one", "fall_both", "fall_one"):
        out[f"tr_slew_{name}_vus"] = step[name] / 1e6
    out |= {"model_t_rise_us": rise * 1e6, "model_t_fall_us": fall * 1e6,
            "tr_t_rise_us": step["rise"] * 1e6, "tr_t_fall_us": step["fall"] * 1e6}
    model_settle, tr_settle = eq.worse_edge(rise, fall), eq.worse_edge(step["rise"], step["fall"])
    out["model_t_settle_us"] = model_settle * 1e6
    out["tr_t_settle_us"] = tr_settle * 1e6
    out["rise_err_pct"] = eq.relative_error_pct(rise, step["rise"])
    out["fall_err_pct"] = eq.relative_error_pct(fall, step["fall"])

    # supply rejection at the trim level
    one = loops[trim_k]
    for rail in ("vdd", "vss"):
        for tag, f in (("dc", 1.0), ("100k", 1e5)):
            out[f"model_psrr_{rail}_{tag}_db"] = eq.supply_rejection_db(eq.value_at(one["f"], one["a"], f),
                                                                       eq.value_at(one["f"], one[rail], f))
            out[f"tr_psrr_{rail}_{tag}_db"] = -value(follower_text, f"h{rail}_{tag}", "follower")
    out["model_psrr_100k_miller_db"] = eq.supply_rejection_miller_db(loop[trim_k]["f_c"], 1e5)

    # offset and trim
    coefficients, units = kit_coefficients(), dac_unit_size(text)
    terms, g_t, i_dac = offset_terms(levels[trim_k], found, coefficients, dac, units, temp_c)
    for name, (g, sigma) in terms.items():
        out[f"model_vos_{name}_mv"] = g * sigma / g_t * 1e3
    out["model_vos_sigma_mv"] = eq.offset_sigma(terms, g_t) * 1e3
    for k, one in enumerate(levels):
        if k != trim_k:
            here, g_here, _ = offset_terms(one, found, coefficients, dac, units, temp_c)
            tag = f"{one['level']:g}".replace(".", "p")
            out[f"model_vos_trimmed_sigma_mv_{tag}"] = eq.trimmed_offset_sigma_at(here, terms, g_here) * 1e3
    step_v = eq.trim_step(2 * i_dac / 63, g_t)
    out["model_trim_step_mv"] = step_v * 1e3
    out["model_vos_trim_bound_mv"] = eq.trimmed_offset_bound(step_v) * 1e3
    codes = {code: walk[len(decks.LEVELS) + k]["vos"] for k, code in enumerate(decks.CODES)}
    out["tr_trim_step_mv"] = (codes[63] - codes[0]) / 63 * 1e3

    # noise
    out |= {f"model_{name}": number for name, number in noise_figures(folder, follower_text, temp_c).items()}
    out["agree_bias_pct"] = 100 * max(bias_pairs, bias_loop, bias_f)
    out["agree_out_mv"] = 1e3 * max(out_pairs, out_loop, out_f)
    out["settle_err_pct"] = eq.relative_error_pct(model_settle, tr_settle)
    return out


def main(compute=figures, name="model bench"):
    """Run compute(header, netlist, folder, vdd, temp_c) and print its figures; 1 on any failure."""
    began = time.monotonic()
    try:
        out = compute(*environment())
    except (BenchError, eq.ModelError, OSError) as error:
        print(f"Error: {name}: {error}", file=sys.stderr)
        return 1
    for figure, number in out.items():
        print(f"{figure} = {number:.6g}")
    print(f"bench_seconds = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
