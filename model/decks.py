"""The block decks of the model bench, as text: one function a deck.

Each deck includes the sign-off header (models, corner, options), the sign-off netlist
(ed_bias and ed_trim as schematics, ed_core extracted from its layout) and the level above
them (ensign_drive), and is run by ngspice in batch mode in the bench's folder. Bench
conditions are the specification's (Part 2): VDD through 1 ohm, VSS through 1 ohm, the input
behind 5 kohm with 20 ns edges, EN and the trim pins through 1 kohm, the load 300 ohm + 50 pF
and 10 kohm to the bench ground.

Levels of the input: LEVELS. Each deck that solves operating points is paired with a power-up
transient that walks INP through the same levels (walk_pwl, walk_ends), read over the last
AVERAGE of each.
"""

import pathlib

LEVELS = (0.25, 0.75, 1.5, 2.25, 2.75)
WALK_START = 25e-6     # INP sits at the first level from the start; the supply ramps in 10 us
WALK_HOLD = 10e-6      # each later level held 10 us: a 0.5 V step settles to 0.1 mV well inside
AVERAGE = 2e-6         # figures of the walk: means over the last 2 us of each level
EDGE = 20e-9           # the input source's and pins' edges (pins: 10 ns)
TRIM_LEVEL = 1.5       # the trim's input level
CODES = (32, 0, 63)    # walked at the trim level after the input levels: the step is (63 - 0) / 63
STEP_AT = 35e-6        # the settling step, as the settle bench: up at 35 us, back at 55 us
STEP_HOLD = 20e-6
BITS = ("T5", "T4", "T3", "T2", "T1", "T0")
SOURCE_OHM = 5e3       # the DAC modelled as a source behind 5 kohm


def head(title, header, netlist, upper):
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{upper}"']


def walk_ends(levels=LEVELS, codes=CODES):
    """End instants of the walk's windows: the levels, then the codes at the trim level."""
    ends = [WALK_START + k * WALK_HOLD for k in range(len(levels))]
    return ends + [ends[-1] + (k + 1) * WALK_HOLD for k in range(len(codes))]


def walk_pwl(levels, ends):
    """PWL text: the first level from 0, each next one from the end of the window before (20 ns edge)."""
    points = [(0.0, levels[0])]
    for value, start in zip(levels[1:], ends[:-1]):
        points += [(start, points[-1][1]), (start + EDGE, value)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def code_bits(code):
    return {bit: (code >> (5 - k)) & 1 for k, bit in enumerate(BITS)}


def supplies(vdd, ac_vdd=0, ac_vss=0):
    return [
        "* supply: VDD through 1 ohm (10 us ramp in the transient), VSS = 0 through 1 ohm",
        f"VDDs vdds 0 dc {vdd:g} ac {ac_vdd:g} pwl(0 0 10u {vdd:g})",
        "Rdd vdds VDD 1",
        f"VSSs vsss 0 dc 0 ac {ac_vss:g}",
        "Rss VSS vsss 1",
    ]


def pins(vdd, walk_codes=False):
    """EN high with the supply, trim pins at code 32, each through 1 kohm; optionally walking the codes."""
    lines = [f"Ven en0 0 dc {vdd:g} pwl(0 0 10u {vdd:g})", "Ren en0 EN 1k"]
    ends = walk_ends()
    for bit in BITS:
        level = code_bits(32)[bit] * vdd
        if walk_codes:
            values = [code_bits(32)[bit]] * len(LEVELS) + [code_bits(code)[bit] for code in CODES]
            text = " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in _pin_points(values, ends))
            lines += [f"V{bit} {bit.lower()}s 0 dc {level:g} pwl({text})", f"R{bit} {bit.lower()}s {bit} 1k"]
        else:
            lines += [f"V{bit} {bit.lower()}s 0 dc {level:g} pwl(0 0 10u {level:g})", f"R{bit} {bit.lower()}s {bit} 1k"]
    return lines


def _pin_points(values, ends):
    """A pin's PWL: up with the supply ramp when high, then a 10 ns edge at each window's end where it changes."""
    points = [(0.0, 0.0), (10e-6, values[0])]
    for value, start in zip(values[1:], ends[:-1]):
        if value != points[-1][1]:
            points += [(start, points[-1][1]), (start + 10e-9, value)]
    return points


def load():
    return ["* spec load, returned to the bench ground", "Rls OUT ol 300", "Cl ol 0 50p", "Rl OUT 0 10k"]


def walk_measures(prefix, ends):
    """meas lines: OUT, OUT - INP and the bias resistor's voltage over the last AVERAGE of each window."""
    lines = []
    for k, end in enumerate(ends):
        window = f"from={end - AVERAGE:.6g} to={end:.6g}"
        lines += [f"meas tran {prefix}out{k} avg v(out) {window}",
                  f"meas tran {prefix}vos{k} avg dvos {window}",
                  f"meas tran {prefix}rbs{k} avg v(x1.xbias.rbs) {window}"]
    return lines


def pairs(header, netlist, upper, vdd, input_stage, output_stage, levels=LEVELS):
    """The input stage on its schematic parts, read by device name, in the follower at each level.

    DC currents and small-signal conductances are the drawn core's too: its extraction adds
    capacitance only. Prints, per level k: each pair's tail current, one pair device's gm, gmbs
    and current, the degeneration's voltage, the summing mirrors' gm, the DAC bits' currents;
    then the walk transient's OUT and bias at each level.
    """
    ends = walk_ends(levels, ())
    lines = head("model block: the input pairs, mirrors and DAC by device name", header, netlist, upper) + [
        f'.include "{input_stage}"',
        f'.include "{output_stage}"',
        f'.include "{pathlib.Path(input_stage).with_name("ed_lines.spice")}"',
        *supplies(vdd),
        *pins(vdd),
        f"Vin in0 0 dc {levels[0]:g} pwl({walk_pwl(levels, ends)})",
        "Rin in0 INP 5k",
        "xbias VDD VSS EN pb pc nc nb idac ENI ENB ST ed_bias",
        "xlines VDD VSS pb nb vfp vfn vap van ENI ENB ST ed_lines",
        "xin VDD VSS INP OUT pb pc nc nb vfp vfn vap van SNL SNR SPR GP GN ed_input",
        "xout VDD VSS GP GN SPR SNR OUT ENI ENB ed_output",
        "xtrim VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim",
        *load(),
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]
    n, p = "msky130_fd_pr__nfet_g5v0d10v5", "msky130_fd_pr__pfet_g5v0d10v5"
    devices = {
        "mn1": f"@m.xin.xmn1.{n}", "mp1": f"@m.xin.xmp1.{p}",
        "mtl": f"@m.xin.xmtl1.{p}", "mbl": f"@m.xin.xmbl1.{n}",
    }
    for k, level in enumerate(levels):
        lines += [f"alter vin dc = {level:g}", "op",
                  f"let tn{k} = " + " + ".join(f"@m.xin.xmnt{j}.{n}[id]" for j in (1, 2, 3)),
                  f"let tp{k} = abs(" + " + ".join(f"@m.xin.xmpt{j}.{p}[id]" for j in (1, 2, 3)) + ")"]
        for name, ref in devices.items():
            lines += [f"let {name}gm{k} = abs({ref}[gm])", f"let {name}id{k} = abs({ref}[id])"]
        lines += [f"let mn1gmb{k} = abs({devices['mn1']}[gmbs])", f"let mp1gmb{k} = abs({devices['mp1']}[gmbs])",
                  f"let rn{k} = v(xin.sn1) - v(xin.tn)", f"let rp{k} = v(xin.tp) - v(xin.sp1)",
                  f"let out{k} = v(out)", f"let rbs{k} = v(xbias.rbs)"]
        if level == TRIM_LEVEL:
            for bit in range(6):
                lines += [f"let dacl{bit} = abs(@m.xtrim.xmsl{bit}.{p}[id])",
                          f"let dacr{bit} = abs(@m.xtrim.xmsr{bit}.{p}[id])"]
        names = ["tn", "tp", "mn1gmb", "mp1gmb", "rn", "rp", "out", "rbs"] + \
                [f"{name}{kind}" for name in devices for kind in ("gm", "id")]
        lines += [f"print {' '.join(f'{name}{k}' for name in names)}"]
        if level == TRIM_LEVEL:
            lines += ["print " + " ".join(f"dacl{b} dacr{b}" for b in range(6))]
        lines += ["destroy all"]
    # the walk: the follower powered up from zero, INP through the levels
    lines += ["save v(out) v(inp) v(xbias.rbs)", f"alter vin dc = {levels[0]:g}",
              f"tran 20n {ends[-1]:.6g} 0 20n uic", "let dvos = v(out) - v(inp)"]
    lines += [line.replace("x1.xbias", "xbias") for line in walk_measures("w", ends)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


STEER_SLOW = (10e-6, 60e-6)     # the slow ramp of INN: 0.05 V/us, its tail nodes' current under 1% of a tail
STEER_FAST_AT = 75e-6           # the fast ramp, after INN is back at its start for 5 us
STEER_FAST_RATE = 3e6           # V/s: near the buffer's slew rates (2 to 8 V/us over the corners)


def steering_pwl(start, end):
    """INN: start until the slow ramp, to end over 50 us, back to start in 10 us, the fast ramp at 3 V/us."""
    fast_end = STEER_FAST_AT + abs(end - start) / STEER_FAST_RATE
    points = [(0, start), (STEER_SLOW[0], start), (STEER_SLOW[1], end), (STEER_SLOW[1] + 10e-6, start),
              (STEER_FAST_AT, start), (fast_end, end), (fast_end + 2e-6, end)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points), fast_end + 2e-6


def steering(header, netlist, upper, vdd, input_stage, output_stage, edge):
    """The input stage while fully steered, as in one edge of the settling step.

    Rising edge: INP held at 2.75 V, INN (apart from OUT) ramped 0.25 -> 2.75 V; falling edge:
    INP at 0.25 V, INN ramped 2.75 -> 0.25 V. Each ramp twice: slowly (0.05 V/us, the tails'
    currents as at DC) and at 3 V/us (as while slewing, the tail nodes' capacitances charging).
    Written to steer_EDGE.txt against time: INN, the tail nodes tp and tn, each tail's current,
    and the drain current of each pair device. Schematic parts, read by device name.
    """
    n, p = "msky130_fd_pr__nfet_g5v0d10v5", "msky130_fd_pr__pfet_g5v0d10v5"
    tails = [f"@m.xin.xmnt{j}.{n}[id]" for j in (1, 2, 3)] + [f"@m.xin.xmpt{j}.{p}[id]" for j in (1, 2, 3)]
    pair = [f"@m.xin.xmn1.{n}[id]", f"@m.xin.xmn2.{n}[id]", f"@m.xin.xmp1.{p}[id]", f"@m.xin.xmp2.{p}[id]"]
    level, (start, end) = {"rise": (2.75, (0.25, 2.75)), "fall": (0.25, (2.75, 0.25))}[edge]
    ramp, stop = steering_pwl(start, end)
    lines = head(f"model block: the input stage fully steered, {edge} edge", header, netlist, upper) + [
        f'.include "{input_stage}"',
        f'.include "{output_stage}"',
        f'.include "{pathlib.Path(input_stage).with_name("ed_lines.spice")}"',
        *supplies(vdd),
        *pins(vdd),
        f"Vin in0 0 dc {level:g}",
        "Rin in0 INP 5k",
        f"Vinn INN 0 pwl({ramp})",
        "xbias VDD VSS EN pb pc nc nb idac ENI ENB ST ed_bias",
        "xlines VDD VSS pb nb vfp vfn vap van ENI ENB ST ed_lines",
        "xin VDD VSS INP INN pb pc nc nb vfp vfn vap van SNL SNR SPR GP GN ed_input",
        "xout VDD VSS GP GN SPR SNR OUT ENI ENB ed_output",
        "xtrim VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim",
        *load(),
        ".control",
        "set num_threads=1",
        "save v(inn) v(xin.tp) v(xin.tn) " + " ".join(tails + pair),
        f"tran 10n {stop:.6g} 0 10n uic",
        "let itn = " + " + ".join(tails[:3]),
        "let itp = abs(" + " + ".join(tails[3:]) + ")",
        f"let imn1 = abs({pair[0]})", f"let imn2 = abs({pair[1]})",
        f"let imp1 = abs({pair[2]})", f"let imp2 = abs({pair[3]})",
        f"wrdata steer_{edge}.txt v(inn) v(xin.tp) v(xin.tn) itn itp imn1 imn2 imp1 imp2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def open_loop(header, netlist, upper, vdd):
    """The whole IP (extracted core) with its loop broken at INN for AC: INN follows OUT at DC
    through 1 Tohm and is held at AC ground by 1 F. At each level: the operating point (OUT, bias),
    then AC of INP, of VDD and of VSS to OUT, written to loop_k.txt (f, then re and im of each)."""
    lines = head("model block: the open loop, gains from INP, VDD and VSS", header, netlist, upper) + [
        *supplies(vdd),
        *pins(vdd),
        f"Vin in0 0 dc {LEVELS[0]:g} ac 0",
        "Rin in0 INP 5k",
        "* the loop broken for AC at INN: DC through 1 Tohm, AC ground by 1 F (a pole near 1.6e-13 Hz)",
        "Rbrk OUT INN 1e12",
        "Cbrk INN 0 1",
        "X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP INN OUT ensign_drive",
        *load(),
        ".control",
        "set num_threads=1",
        "set numdgt=10",
    ]
    for k, level in enumerate(LEVELS):
        lines += [f"alter vin dc = {level:g}", "op", f"let out{k} = v(out)", f"let rbs{k} = v(x1.xbias.rbs)",
                  f"let inn{k} = v(inn)", f"print out{k} rbs{k} inn{k}", "destroy all"]
        runs = []
        for tag, on in (("a", "vin"), ("vdd", "vdds"), ("vss", "vsss")):
            lines += [f"alter {name} acmag = {1 if name == on else 0}" for name in ("vin", "vdds", "vsss")]
            lines += ["ac dec 20 1 100meg", f"let {tag}re = real(v(out))", f"let {tag}im = imag(v(out))",
                      f"set p{tag} = $curplot"]
            runs.append(tag)
        lines += [f"wrdata loop_{k}.txt " + " ".join(f"{{$p{tag}}}.{tag}re {{$p{tag}}}.{tag}im" for tag in runs),
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def follower(header, netlist, upper, vdd, band):
    """The whole IP (extracted core) as the follower: the walk transient (levels, then codes 32, 0
    and 63 at 1.5 V), the operating point at 1.5 V with AC of VDD and VSS to OUT (the transistors'
    own supply rejection), and .noise of OUT referred to the input source, written to noise.txt."""
    ends = walk_ends()
    inputs = list(LEVELS) + [TRIM_LEVEL] * len(CODES)
    lines = head("model block: the follower, walk, supply rejection and noise", header, netlist, upper) + [
        *supplies(vdd),
        *pins(vdd, walk_codes=True),
        f"Vin in0 0 dc {TRIM_LEVEL:g} ac 0 pwl({walk_pwl(inputs, ends)})",
        f"Rin in0 INP {SOURCE_OHM:g}",
        "X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive",
        *load(),
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"tran 20n {ends[-1]:.6g} 0 20n uic",
        "let dvos = v(out) - v(inp)",
        *walk_measures("w", ends),
        "destroy all",
        "op",
        "let outop = v(out)",
        "let rbsop = v(x1.xbias.rbs)",
        "print outop rbsop",
        "destroy all",
        "alter vdds acmag = 1",
        "ac dec 20 1 10meg",
        "meas ac hvdd_dc find vdb(out) at=1",
        "meas ac hvdd_100k find vdb(out) at=100k",
        "destroy all",
        "alter vdds acmag = 0",
        "alter vsss acmag = 1",
        "ac dec 20 1 10meg",
        "meas ac hvss_dc find vdb(out) at=1",
        "meas ac hvss_100k find vdb(out) at=100k",
        "destroy all",
        "alter vsss acmag = 0",
        "alter vin acmag = 1",
        f"noise v(out) vin dec 10 {band[0]:g} {band[1]:g} 1",
        "setplot noise1",
        "wrdata noise.txt inoise_spectrum onoise_spectrum",
        "setplot noise2",
        "print all",
        "echo noise_summary_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step(header, netlist, upper, vdd):
    """The settling row's step on the whole IP (extracted core), as the settle bench makes it: from
    all nodes at 0 V, VDD ramps in 10 us, INP at 0.25 V steps to 2.75 V at 35 us (20 ns edge behind
    5 kohm), holds 20 us, steps back. OUT written to step.txt."""
    up, down = STEP_AT, STEP_AT + STEP_HOLD
    stop = down + STEP_HOLD + 0.2e-6
    lines = head("model block: the settling row's step on transistors", header, netlist, upper) + [
        f"VDDs vdds 0 pwl(0 0 10u {vdd:g})",
        "Rdd vdds VDD 1",
        "Rss VSS 0 1",
        "Ren vdds EN 1k",
        "Rt5 vdds T5 1k",
        *[f"R{bit.lower()} 0 {bit} 1k" for bit in BITS[1:]],
        f"Vin in0 0 pwl(0 0.25 {up:.6g} 0.25 {up + EDGE:.6g} 2.75 {down:.6g} 2.75 {down + EDGE:.6g} 0.25)",
        "Rin in0 INP 5k",
        "X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive",
        *load(),
        ".control",
        "set num_threads=1",
        "save v(out) v(inp)",
        f"tran 10n {stop:.6g} 0 10n uic",
        f"wrdata step.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitors(header, mims):
    """Each Miller capacitor of the drawn core alone, by its drawn size, at the corner: AC of 1 V at
    1 MHz, C = Im(I) / (2 pi f). mims: [(w, l)] in um."""
    lines = [f"* model block: the Miller capacitors as drawn", f'.include "{header}"']
    for k, (w, l) in enumerate(mims):
        lines += [f"Vc{k} c{k} 0 dc 0 ac 1", f"Xc{k} c{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"]
    lines += [".control", "set num_threads=1", "set numdgt=10", "ac lin 1 1meg 1meg"]
    lines += [f"let cmim{k} = -imag(vc{k}#branch)/(2*pi*1meg)" for k in range(len(mims))]
    lines += ["print " + " ".join(f"cmim{k}" for k in range(len(mims))), ".endc", ".end"]
    return "\n".join(lines) + "\n"
