"""Offset bench of ENSIGN-DRIVE: the two-code trim and its verification on one mismatch sample.

Run by the sign-off tool from the project's root, once per corner and sample:

    python3 -m trim.offset_bench

with SIGNOFF_HEADER (models, temperature, seed, options), SIGNOFF_NETLIST (the leaf
cells), SIGNOFF_DIR (the working folder) and SIGNOFF_VDD set. It writes one deck and
starts ONE ngspice session in pipe mode on it, so every analysis sees the same mismatch
draw. It prints each figure as 'name = value' and exits non-zero when any simulation,
measurement or check fails.

Bench (specification, Part 2, common conditions): the IP as a follower, INN tied to OUT
at the pin; VDD from the corner's vdd through 1 ohm; VSS = 0 through 1 ohm; INP from a
source with a 20 ns edge behind 5 kohm; EN tied to VDD through 1 kohm; T5..T0 to 0 or
vdd through 1 kohm; OUT loaded by 300 ohm + 50 pF and 10 kohm to the bench ground.

Order of the session:
1. power-up transient from all nodes at 0 V (uic), code 32, VDD and the high trim pins
   ramped in 10 us, INP at 1.5 V from the start (a 20 ns edge at 0 s, as in case a1 of the
   start-up row), 27 C, 20 us long; OUT, V(OUT) - V(INP) and the bias current averaged over
   its last 2 us;
2. an operating point at the same conditions (each source's dc value is its final
   transient value); the bench fails unless the bias currents agree within 1% and OUT
   within 0.1 mV, so the operating point is the powered-up state, not the bias loop's
   zero state;
3. every other measurement an operating point, with the trim pins' and INP's dc values
   changed by alter and the temperature by option temp; each must report the
   temperature asked for and a live bias (bias current over BIAS_FLOOR_A);
4. the operating points at the chosen code away from 1.5 V and 27 C, each held against a
   power-up transient within the same 1% and 0.1 mV: one at 27 C whose INP takes 0.25 V
   as in 1, then walks 0.75, 2.25 and 2.75 V, 8 us a level (each level's last 2 us
   averaged), and one each at -40 C and 85 C as in 1; the trim pins' and INP's waveforms
   are changed by alter of their pwl vectors;
5. code 32 at 1.5 V and 27 C again at the end: the same offset shows that the mismatch
   draw and the temperature held through the session.

Offset = V(OUT) - V(INP). Bias current = the IP's VDD current less the load's,
I(VDD) - V(OUT) / 10 kohm (the 300 ohm + 50 pF branch carries no current once OUT settles).
"""

import dataclasses
import math
import os
import pathlib
import re
import sys
import time

from trim import procedure
from trim.spice import Session, SpiceError, parse_temperature, parse_value

# The level above the leaf cells; a cell that the sign-off netlist defines is taken from there.
UPPER_LEVELS = ("circuits/ensign_drive.spice",)
TRIM_INPUT_V = 1.5
TRIM_TEMP_C = 27
POWER_UP_CODE = 32     # the specification's default code
CM_INPUTS_V = (0.25, 0.75, 1.5, 2.25, 2.75)
OTHER_TEMPS_C = (-40, 85)
RAMP_S = 10e-6         # VDD and the high trim pins ramp from 0 in 10 us
EDGE_S = 20e-9         # the input source's edge
STOP_S = 20e-6         # power-up transient length: 10 us after the ramp
# Each later level of the input walk: a 2.5 V step settles to 1 mV in under 2.3 us at every
# corner (row settling). With these lengths every transient ended within 0.53 uV (OUT) and
# 0.0004% (bias) of its operating point (offset bench at tt, ss_cold and ff_hot, the nominal
# and 30 mismatch samples each, on commit f9ec17d's circuits).
HOLD_S = 8e-6
AVERAGE_S = 2e-6       # transient values are means over the last 2 us of a level
STEP_S = 100e-9        # print step, and so ngspice's largest step
LOAD_OHM = 10e3        # the DC load, subtracted from the VDD current to get the bias current
BIAS_FLOOR_A = 5e-6    # less than this beside the load current: the bias has not started
AGREE_BIAS = 0.01      # operating point against power-up: bias currents within 1%
AGREE_OUT_V = 0.1e-3   # ... and OUT within 0.1 mV
SAME_DRAW_MV = 1e-3    # code 32 measured again at the end of the session agrees within 1 uV
BITS = ("T5", "T4", "T3", "T2", "T1", "T0")


class BenchError(Exception):
    """The bench can't be set up or run, or a check of its results failed."""


@dataclasses.dataclass
class Point:
    """One settled state of the bench: offset in mV, V(OUT) in V, bias current in A."""

    vos_mv: float
    vout_v: float
    bias_a: float


def environment(bench="offset"):
    """SIGNOFF_HEADER, _NETLIST, _DIR and the corner's vdd, each checked; bench names the caller in the error."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise BenchError(f"{', '.join(missing)} not set: this bench is run by the sign-off tool "
                         f"(signoff sim signoff/ensign_drive.toml {bench})")
    header, netlist, folder = (pathlib.Path(os.environ[name]).resolve() for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return header, netlist, folder, vdd


def subcircuits(text):
    """The names (lower case) of the subcircuits that a netlist defines."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def upper_levels(root, given):
    """The text of the levels above the leaf cells, less any subcircuit in the set given."""
    kept, skipping = [], False
    for name in UPPER_LEVELS:
        path = root / name
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt" and len(words) > 1:
                skipping = words[1].lower() in given
            if not skipping:
                kept.append(line)
            if words and words[0].lower() == ".ends":
                skipping = False
    return "\n".join(kept) + "\n"


def pwl(level, start_s=0.0, edge_s=RAMP_S):
    """PWL points: 0 V until start_s, then to level in edge_s."""
    points = [(0.0, 0.0)] + [(start_s, 0.0)] * (start_s > 0) + [(start_s + edge_s, level)]
    return text_of(points)


def text_of(points):
    """PWL points [(s, V)] as 'time volts ...'."""
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def walk(levels):
    """INP's PWL points [(s, V)], the averaging window (from_s, to_s) of each level, and the stop time.

    INP steps from 0 V at 0 s in EDGE_S to the first level and holds it until STOP_S (the
    power-up's own timing); each next level follows one print step after the last window
    and holds HOLD_S. Each level's window is its last AVERAGE_S, and the transient stops
    at the end of the last.
    """
    if not levels:
        raise BenchError("an input walk needs at least one level")
    points, windows = [(0.0, 0.0)], []
    step_at, level_end = 0.0, STOP_S
    for level in levels:
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise BenchError(f"input level {level!r} is not a voltage")
        if windows:
            points.append((step_at, points[-1][1]))
        points.append((step_at + EDGE_S, level))
        windows.append((level_end - AVERAGE_S, level_end))
        # meas reaches the first time point at or after its window's end, up to one step later:
        # the next edge waits that step, so no window takes in an edge
        step_at = level_end + STEP_S
        level_end = step_at + HOLD_S
    return points, windows, windows[-1][1]


def bit_levels(code, vdd):
    """{source name: volts} of the six trim-pin sources for a code: bit k of the code drives Tk (T5 the MSB)."""
    procedure.check_code(code)
    return {f"vt{bit[1]}": vdd * (code >> int(bit[1]) & 1) for bit in BITS}


def source(name, plus, level, start_s=0.0, edge_s=RAMP_S):
    """A source whose dc value (operating points, alter) is level and whose transient rises to it."""
    return f"{name} {plus} 0 DC {level:.6g} PWL({pwl(level, start_s, edge_s)})"


def deck(header, netlist, upper, vdd):
    """The bench deck at the power-up conditions: code 32, INP = 1.5 V. The analyses come through the session."""
    bits = bit_levels(POWER_UP_CODE, vdd)
    lines = [
        "* ENSIGN-DRIVE offset bench: one mismatch sample, driven from trim.offset_bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{upper}"',
        "* supply: the corner's vdd through 1 ohm, ramped in 10 us; VSS = 0 through 1 ohm",
        source("Vsup", "vsup", vdd),
        "Rsup vsup VDD 1",
        "Vgnd vgnd 0 0",
        "Rgnd vgnd VSS 1",
        "* input: 20 ns edge behind 5 kohm, from the start",
        source("Vin", "vin", TRIM_INPUT_V, 0.0, EDGE_S),
        "Rin vin INP 5k",
        "* enable tied high and the trim pins driven, each through 1 kohm",
        "Ren VDD EN 1k",
    ]
    for bit in BITS:
        lines += [source(f"Vt{bit[1]}", f"t{bit[1]}s", bits[f"vt{bit[1]}"]), f"Rt{bit[1]} t{bit[1]}s {bit} 1k"]
    lines += [
        "* the IP as a follower: INN tied to OUT at the pin",
        "Xdut VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive",
        "* pin load, returned to the bench ground",
        "Rser OUT nload 300",
        "Cload nload 0 50p",
        f"Rload OUT 0 {LOAD_OHM:g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_agreement(tran, op, where=f"code {POWER_UP_CODE}, INP {TRIM_INPUT_V:g} V, {TRIM_TEMP_C} C"):
    """The operating point is the powered-up state: |dI/I_tran| <= 1% and |dV(OUT)| <= 0.1 mV."""
    if tran.bias_a <= 0:
        raise BenchError(f"{where}: the power-up transient ends with a bias current of {tran.bias_a * 1e6:.4g} uA")
    if abs(op.bias_a - tran.bias_a) > AGREE_BIAS * tran.bias_a:
        raise BenchError(f"{where}: bias current: operating point {op.bias_a * 1e6:.4g} uA, power-up transient "
                         f"{tran.bias_a * 1e6:.4g} uA, more than {AGREE_BIAS:.0%} apart")
    if abs(op.vout_v - tran.vout_v) > AGREE_OUT_V:
        raise BenchError(f"{where}: OUT: operating point {op.vout_v:.6f} V, power-up transient {tran.vout_v:.6f} V, "
                         f"more than {AGREE_OUT_V * 1e3:g} mV apart")


def agreement(pairs):
    """Check every {where: (transient Point, operating Point)}; return the worst differences, signed.

    bias: 100 (I_op - I_tran) / I_tran in %;  OUT: V_op - V_tran in mV;  each the value of
    largest magnitude over all pairs (the first listed wins a tie).
    """
    if not pairs:
        raise BenchError("no operating point was held against a transient")
    for where, (tran, op) in pairs.items():
        check_agreement(tran, op, where)
    bias = {where: 100 * (op.bias_a - tran.bias_a) / tran.bias_a for where, (tran, op) in pairs.items()}
    vout = {where: (op.vout_v - tran.vout_v) * 1e3 for where, (tran, op) in pairs.items()}
    return procedure.worst_signed(bias), procedure.worst_signed(vout)


class OffsetBench:
    """One ngspice session on the bench: power_up() first, then point(), measure() or power_up() as often as needed."""

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.runs = 0
        self.least_bias_a = float("inf")

    def _read(self, text, tags, temp, where):
        """The Points of one analysis's answer, one a tag, with its temperature checked."""
        try:
            simulated = parse_temperature(text)
            if abs(simulated - temp) > 1e-6:
                raise BenchError(f"{where}: asked for {temp:g} C, ngspice simulated at {simulated:g} C")
            return [Point(parse_value(text, f"vos_{tag}") * 1e3, parse_value(text, f"vout_{tag}"),
                          parse_value(text, f"bias_{tag}")) for tag in tags]
        except SpiceError as error:
            raise BenchError(f"{where}: {error}") from None

    def power_up(self, code=POWER_UP_CODE, levels=(TRIM_INPUT_V,), temp=TRIM_TEMP_C):
        """A power-up transient from all nodes at 0 V at a code and temperature, INP walking the levels; a Point a level."""
        points, windows, stop = walk(levels)
        self.runs += 1
        tags = [f"r{self.runs}l{index}" for index in range(1, len(levels) + 1)]
        where = f"power-up transient at code {code}, INP {', '.join(f'{level:g}' for level in levels)} V, {temp:g} C"
        ramps = (f"alter @{name}[pwl] = [ {pwl(volts)} ]" for name, volts in bit_levels(code, self.vdd).items())
        measures = []
        for tag, (begin, end) in zip(tags, windows):
            window = f"from={begin:g} to={end:g}"
            measures += [f"meas tran vos_{tag} avg dvos {window}", f"meas tran vout_{tag} avg v(out) {window}",
                         f"meas tran bias_{tag} avg ibias {window}"]
        text = self.session.run(
            *ramps,
            f"alter @vin[pwl] = [ {text_of(points)} ]",
            f"option temp={temp:g}",
            "save out inp vsup#branch",
            f"tran {STEP_S:g} {stop:g} 0 uic",
            "let dvos = v(out) - v(inp)",
            f"let ibias = -i(vsup) - v(out) / {LOAD_OHM:g}",
            *measures,
            "destroy all",
        )
        return self._read(text, tags, temp, where)

    def point(self, code, vinp=TRIM_INPUT_V, temp=TRIM_TEMP_C):
        """The operating point at a code, input level and temperature; fails when the bias is not live."""
        self.runs += 1
        tag = f"r{self.runs}"
        where = f"code {code}, INP {vinp:g} V, {temp:g} C"
        text = self.session.run(
            *(f"alter {name} dc = {volts:.6g}" for name, volts in bit_levels(code, self.vdd).items()),
            f"alter vin dc = {vinp:.6g}",
            f"option temp={temp:g}",
            "op",
            f"let vos_{tag} = v(out) - v(inp)",
            f"let vout_{tag} = v(out)",
            f"let bias_{tag} = -i(vsup) - v(out) / {LOAD_OHM:g}",
            f"print vos_{tag} vout_{tag} bias_{tag}",
            "destroy all",
        )
        found = self._read(text, [tag], temp, where)[0]
        if found.bias_a < BIAS_FLOOR_A:
            raise BenchError(f"{where}: the VDD current beside the load's is {found.bias_a * 1e6:.3g} uA, "
                             f"under {BIAS_FLOOR_A * 1e6:g} uA: the bias is off")
        self.least_bias_a = min(self.least_bias_a, found.bias_a)
        return found

    def measure(self, code, vinp=TRIM_INPUT_V, temp=TRIM_TEMP_C):
        """The offset in mV at a code, input level and temperature."""
        return self.point(code, vinp, temp).vos_mv


def figures(bench):
    """Power up, trim, verify, hold the verification against transients; return the figures in printed order."""
    tran = bench.power_up()[0]
    first = bench.point(POWER_UP_CODE)
    check_agreement(tran, first)
    at_trim = procedure.Measurements(bench.measure, known={POWER_UP_CODE: first.vos_mv})
    found = procedure.trim(at_trim)
    for code in (procedure.CODE_MIN, *procedure.BALANCED_CODES, procedure.CODE_MAX):
        at_trim(code)
    out = procedure.figures(at_trim.offsets)
    levels = [vinp for vinp in CM_INPUTS_V if vinp != TRIM_INPUT_V]
    level_points = {vinp: bench.point(found.code, vinp) for vinp in levels}
    temp_points = {temp: bench.point(found.code, TRIM_INPUT_V, temp) for temp in OTHER_TEMPS_C}
    common_mode = {vinp: found.offset_mv if vinp == TRIM_INPUT_V else level_points[vinp].vos_mv
                   for vinp in CM_INPUTS_V}
    temps = {temp: point.vos_mv for temp, point in temp_points.items()}
    pairs = {f"code {POWER_UP_CODE}, INP {TRIM_INPUT_V:g} V, {TRIM_TEMP_C} C": (tran, first)}
    for vinp, walked in zip(levels, bench.power_up(found.code, levels)):
        pairs[f"code {found.code}, INP {vinp:g} V, {TRIM_TEMP_C} C"] = (walked, level_points[vinp])
    for temp, point in temp_points.items():
        pairs[f"code {found.code}, INP {TRIM_INPUT_V:g} V, {temp:g} C"] = (
            bench.power_up(found.code, (TRIM_INPUT_V,), temp)[0], point)
    bias_worst_pct, vout_worst_mv = agreement(pairs)
    again = bench.point(POWER_UP_CODE)
    if abs(again.vos_mv - first.vos_mv) > SAME_DRAW_MV:
        raise BenchError(f"code {POWER_UP_CODE} at {TRIM_INPUT_V:g} V, {TRIM_TEMP_C} C gave {first.vos_mv:.6f} mV "
                         f"first and {again.vos_mv:.6f} mV last: the mismatch draw or the temperature did not hold")
    out |= {
        "vos_trim_mv": found.offset_mv,
        "vos_trim_cm_mv": procedure.worst_signed(common_mode),
        "vos_trim_temp_mv": procedure.worst_signed(temps),
        "code": found.code,
        "ideal_code": found.ideal_code,
        "clamped": int(found.clamped),
        "residual_mv": found.residual_mv,
        "slope_mv": found.slope_mv,
    }
    out |= {f"vos_code{code}_mv": value for code, value in sorted(at_trim.offsets.items())}
    out |= {f"vos_cm_{vinp:g}v_mv".replace(".", "p"): value for vinp, value in common_mode.items()}
    out |= {f"vos_temp_{temp:g}c_mv".replace("-", "m"): value for temp, value in temps.items()}
    out |= {
        "ibias_tran_ua": tran.bias_a * 1e6,
        "ibias_op_ua": first.bias_a * 1e6,
        "vout_op_tran_mv": (first.vout_v - tran.vout_v) * 1e3,
        "op_tran_points": len(pairs),
        "ibias_op_tran_worst_pct": bias_worst_pct,
        "vout_op_tran_worst_mv": vout_worst_mv,
        "vos_code32_again_mv": again.vos_mv,
        "least_bias_ua": bench.least_bias_a * 1e6,
        "analyses": bench.runs,
    }
    return out


def main():
    began = time.monotonic()
    try:
        header, netlist, folder, vdd = environment()
        upper = folder / "offset_upper.spice"
        upper.write_text(upper_levels(pathlib.Path.cwd(), subcircuits(netlist.read_text())))
        path = folder / "offset.sp"
        path.write_text(deck(header, netlist, upper, vdd))
        with Session(path, folder / "offset_ngspice.log") as session:
            out = figures(OffsetBench(session, vdd))
    except (BenchError, SpiceError, procedure.TrimError, OSError) as error:
        print(f"Error: offset bench: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_seconds = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
