# ENSIGN-DRIVE

A trimmed rail-to-rail class-AB output buffer: a SKY130 hard macro that drives a
microcontroller's DAC pin. g5v0d10v5 transistors only, VDD 3.0 to 3.6 V, -40 to 85 C, into
300 ohm + 50 pF in parallel with 10 kohm. A unity-gain follower that settles a 2.5 V step to
1 mV in under 5 us, with its offset trimmed by a 6-bit current DAC to within 0.5 mV.

Its technique: a floating current source inside the rail-to-rail folded-cascode input stage,
with a class-AB driver beside it, drives the output gates directly, with no intermediate stage
(Kim et al., "Low-Power, High Slew-Rate OP-AMP for Large Size, High Resolution TFT-LCDs",
section 2). Two low-voltage cascoded summing mirrors take their inputs in the branch of the
floating source, so the source sets the branch current; the driver carries that current and
places the output gates. The floating source and the driver each sit on their own replica
lines, made in the core beside the devices that they copy (ed_lines), and the finger ratios
of those translinear loops set the output's idle current (9.93 uA at tt; 5.97 to 14.5 uA over the
corners and input levels).

The core is made robust for a pin that a user probes, leaves open, loads or shorts: a current
limit on each output device holds a short to either rail to 2.8 to 3.7 mA and lets go without
ringing; each Miller capacitor's zero resistor is bypassed by a small capacitor, so that light
loads straight on OUT no longer ring. Two loads of the architecture's set are still not stable
enough: 50 pF straight on OUT, with no series resistor, keeps a phase margin of only
21.7 to 32.0 degrees, and 20 pF straight on OUT just misses at ff_cold (44.3 degrees against 45,
5.7 dB against 6; the open items below).

Where the offset is trimmed: at INP = 1.5 V and 27 C (tt supply), by the two-code procedure in
trim/, to within 0.5 mV of zero (row offset_trimmed). One DAC trims both input pairs there, so
away from that point the trimmed offset is larger. Over 30 samples at tt on the extracted core
(the sign-off run below): -0.229 to +0.186 mV at 1.5 V and 27 C; within ±3.95 mV across INP
0.25 to 2.75 V (offset_trimmed_cm); within ±1.29 mV at -40 and 85 C, INP 1.5 V
(offset_trimmed_temp).

Every block is SPICE written by hand, one block a file, with the reason for each size beside
the device (the trim DAC's 288 unit lines are typed out by the script beside it). The core,
ed_core (the input stage, the replica lines, the floating class-AB driver and the output
stage), is drawn by one short script, layout/draw_core.py, and every bench that holds ed_core
simulates its extraction with capacitances; the bias block and the trim DAC are simulated as
schematics. A Python model (model/) predicts the settling of both edges, the slew, the supply
rejection, the offset (Pelgrom from the drawn devices' areas, then the trim) and the noise at
OUT (from .noise) with parameters from block runs at each corner; its settling agrees with the
transistors' within 6.7% at four corners and 17.3% at ff_cold (row model_settling, pending). The datasheet, doc/datasheet.md, is the
user guide: pins, conditions, the characteristics over the corners, the trim on a bench, the
model's long records and the main curves.

![ed_core layout](doc/ed_core_layout.png)

The drawn core, 140.3 x 282.7 um (39,651 um2): guard-ringed regions in eleven bands, from the
bottom the bottom summing mirror in two mirrored rows; the NMOS tail, cascodes, floating half
and its replica, clamps; the N pair; the interleaved degeneration, zero and sense resistors;
the output NMOS with the van replica and the limit's NMOS; both class-AB drivers, the vap
replica and the output PMOS with the limit's PMOS; the P pair, the floating PMOS half and its
replica; the PMOS tail and cascodes; the top summing mirror in two rows. The two Miller
capacitors stand side by side at the right, each with its zero resistor's bypass above it.
Picture drawn by layout/plot_layout.py (`make layout-picture`) from the GDS that
layout/draw_core.py builds; the design notes, "The drawn core", describe it.

## Block diagram

```
 EN ─► ed_bias ── pb pc nc nb ── ST ───────────────┐   bias lines, parked at their rails
        beta multiplier, static start-up,          │   when EN is low
        enable inverters ── ENI ENB ───────┐       │
                         idac ──┐          │       ▼
 T5..T0 ─► ed_trim ─────────────┴─► SNL SNR ┌──────────────── ed_core ───────────────────┐
           6-bit binary PMOS DAC,           │ ed_lines: vfp vfn vap van replicas, parked │
           units steered to SNL or SNR      │ ed_input                 ed_output         │
                                            │ N pair + P pair          MP  MN            │
                                            │ folded cascode,   GP ─►  common source,    ├─► OUT ─┬─ 300R ─ 50p ─┐
 INP ──────────────────────────────────────►│ summing mirrors   GN ─►  current limit     │        └─ 10k ────────┤
 INN ◄── OUT (follower, tied at the pin) ──►│ floating source ◄─ SPR SNR ─ Rz||Cb ─ Cc   │                    ground
                                            │ + class-AB driver        VDDO VSSO         │
                                            └────────────────────────────────────────────┘
```

| block | file | what it is |
|---|---|---|
| ensign_drive | circuits/ensign_drive.spice | top level: ed_bias, ed_core, ed_trim; pins VDD VSS EN T5..T0 INP INN OUT; ties the output stage's VDDO and VSSO to VDD and VSS |
| ed_core | circuits/ed_core.spice | ed_input + ed_lines + ed_output, drawn by layout/draw_core.py (guard rings, common-centroid pairs and two-row mirrors with dummies, interleaved degeneration, the replicas beside the devices that they copy, MIMs at the right) |
| ed_input | circuits/ed_input.spice | degenerated N and P pairs, folded cascode into two low-voltage cascoded summing mirrors (12 fingers a side), floating current source (vfn, vfp) and class-AB driver (van, vap; 14 and 6 fingers), diode clamps on the summing nodes SNL and SNR |
| ed_lines | circuits/ed_lines.spice | the replica stacks that make vfn, vfp, van and vap (each replica finger four unit fingers), parked while EN is low; vfp joined to pb while the start-up node ST is high |
| ed_output | circuits/ed_output.spice | MP (24 unit fingers), MN (10), Miller capacitors to the summing nodes (2 x 0.66 pF MIM, each through a 35 kohm zero resistor bypassed by 0.30 pF), the current limit (a sensed copy of MP and of MN, a threshold device, a mirror into GP and GN), disable pulls and parks of SPR and SNR |
| ed_bias | circuits/ed_bias.spice | constant-gm beta multiplier on res_high_po with static start-up (its node ST a port), cascode legs, enable inverters, parking switches |
| ed_trim | circuits/ed_trim.spice | 63 long-L PMOS units in binary groups, steered to SNL or SNR, bit inverters; the unit lines typed out by circuits/ed_trim_units.py |

## Results

Every row of the sign-off configuration, from the whole sign-off run (`make test`, through
`.ci/run` on a clean clone with an empty HOME) of commit 7ffce5e on 2026-12-25: each figure
at each of the five corners (tt 3.3 V 27 C; ss 3.0 V at -40 and 85 C; ff 3.6 V at -40 and
85 C), with ed_core (the robust core: replica lines, current limit, bypassed zero resistors)
drawn and extracted with its capacitances and ed_bias and ed_trim as schematics; offset rows
over 30 fixed-seed mismatch samples at tt, the supply-rejection mismatch rows over 30 at
ss_cold, the output idle over mismatch over 30 at tt and 30 at ss_cold. The limit and the
status of each row are the sign-off tool's, which says "on the schematic" because ed_bias and
ed_trim are simulated from their schematics; after the status of enable_overshoot stands the
case, outside its bench, that fails it. The last column names the netlist of ed_core that
the row's bench simulates: the extracted core, or the schematic parts ed_input, ed_lines and
ed_output in the block benches that read devices by name (design review R17). Stretch rows
gate nothing. Rows from function_tt to psrr_vss_100k_stretch are the specification's (locked);
the rest are the project's own, from the architecture's block budgets and the design reviews.

The run's verdict: **SIGNOFF OPEN**, not signed off. Every locked row but one is met at every
corner, the stretch rows among them, the supply-rejection stretch rows at INP 1.5 V only. The
exception is model_settling: the model bench agrees with the transistors within 6.7% at four
corners and 17.3% at ff_cold, against 15%, because the redrawn core's rising edge is faster
than the model's slew knows (design notes, "The model's settling against the redrawn core").
Of the project's new rows, the current limit (short_source, short_sink, short_recovery),
light_settling and output_idle_mismatch are met; load_gain_margin and load_phase_margin miss
with 50 pF (and at two corners 20 pF) straight on OUT, and output_noise misses at 407 to 461 uV against 300 uV. Each miss stands in
signoff/pending with its three recorded attempts. Both planted faults were caught
(classab_ratio_exchanged, a slip in the drawn core's class-AB ratio, by output_idle;
miller_halved, the Miller capacitors drawn at half their area, by phase_margin). In the same run
the drawn core's own configuration, signoff/ed_core.toml, ended **SIGNOFF PASS**: DRC (the kit's
KLayout deck and Magic's rules), LVS and extraction pass, row core_settling reads 1.37 us at tt,
2.24 us at ss_cold and 0.847 us at ff_hot (at most 5 us), and its layout fault
(pair_finger_on_other_input) was caught. That CI run took 1208 s on this machine (8 cores as `nproc` reports them, alone on it), against the aim of 30 minutes, and 138 minutes of CPU time (user and system) against the 150 that a 2-core machine allows in two hours; the run before it (commit 1e0e0eb, with `make datasheet` beside it) gave the same figures and took 180 minutes of CPU, which the idle bench cut.

<!-- generated by doc/results_table.py from the sign-off run of commit 7ffce5e, 2026-12-25 -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status | ed_core |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | at most 1 | mV | 0.4307 | - | - | - | - | met on the schematic | extracted core |
| function_corners | at most 5 | us | 2.649 | 2.663 | 3.596 | 1.406 | 2.159 | met on the schematic | extracted core |
| settling | at most 5 | us | 1.37 | 2.237 | 1.992 | 0.983 | 0.847 | met on the schematic | extracted core |
| offset_trimmed | at least -0.5, at most 0.5 | mV | -0.2295 .. 0.1857 (30 samples) | - | - | - | - | met on the schematic | extracted core |
| offset_untrimmed_sigma | no limit | mV | 2.637 (sigma of 30 samples) | - | - | - | - | measured on the schematic (stretch) | extracted core |
| offset_trimmed_cm | no limit | mV | -3.945 .. 3.087 (30 samples) | - | - | - | - | measured on the schematic (stretch) | extracted core |
| offset_trimmed_temp | no limit | mV | -1.137 .. 1.285 (30 samples) | - | - | - | - | measured on the schematic (stretch) | extracted core |
| trim_range | at least 10 | mV | 13.63 | - | - | - | - | met on the schematic | extracted core |
| trim_step | no limit | mV | 0.4327 | - | - | - | - | measured on the schematic (stretch) | extracted core |
| phase_margin | at least 50 | deg | 74.75 | 79.18 | 79.24 | 69.29 | 67.78 | met on the schematic | extracted core |
| psrr_vdd_dc | at least 60 | dB | 101.1 | 108 | 99.99 | 98.6 | 99.27 | met on the schematic | extracted core |
| psrr_vss_dc | at least 60 | dB | 120.6 | 106.3 | 92.89 | 106.1 | 116 | met on the schematic | extracted core |
| psrr_vdd_100k | at least 20 | dB | 32.34 | 30.37 | 30.3 | 34.65 | 34.63 | met on the schematic | extracted core |
| psrr_vss_100k | at least 20 | dB | 32.52 | 30.66 | 30.42 | 34.96 | 34.73 | met on the schematic | extracted core |
| swing_high | at most 150 | mV | 50.22 | 42.14 | 61.79 | 38.22 | 56.4 | met on the schematic | extracted core |
| swing_low | at most 150 | mV | 35.28 | 26.51 | 46.56 | 25.38 | 43.74 | met on the schematic | extracted core |
| quiescent | at most 60 | uA | 29.82 | - | - | - | - | met on the schematic | extracted core |
| startup | at most 10 | us | 2.59 | 2.561 | 3.562 | 1.727 | 2.043 | met on the schematic | extracted core |
| model_settling | at most 15 | % | 4.483 | 6.668 | 2.293 | 17.32 | 11.8 | missed on the schematic | extracted core |
| quiescent_stretch | at most 30 | uA | 29.82 | - | - | - | - | met on the schematic (stretch) | extracted core |
| psrr_vdd_100k_stretch | at least 30 | dB | 32.34 | 30.37 | 30.3 | 34.65 | 34.63 | met on the schematic (stretch) | extracted core |
| psrr_vss_100k_stretch | at least 30 | dB | 32.52 | 30.66 | 30.42 | 34.96 | 34.73 | met on the schematic (stretch) | extracted core |
| output_idle | at least 5, at most 20 | uA | 9.93 | 6.617 | 9.365 | 10.31 | 14.48 | met on the schematic | extracted core |
| tracking_corners | at most 1 | mV | 0.4307 | 0.3255 | 0.4705 | 0.3632 | 0.536 | met on the schematic | extracted core |
| disabled_current | at most 1 | uA | 0.0005036 | 0.0003461 | 0.001012 | 0.0002954 | 0.002949 | met on the schematic | extracted core |
| input_p_pair_top | at least 1.65 | V | 2.073 | 1.69 | 1.826 | 2.316 | 2.437 | met on the schematic | schematic parts |
| input_n_pair_bottom | at most 1.35 | V | 1.065 | 1.104 | 1.038 | 1.095 | 1.051 | met on the schematic | schematic parts |
| input_n_itail_gm | at least 0.2 | V | 0.2786 | 0.2047 | 0.3233 | 0.2236 | 0.3543 | met on the schematic | schematic parts |
| input_p_itail_gm | at least 0.2 | V | 0.302 | 0.2294 | 0.3433 | 0.2519 | 0.3785 | met on the schematic | schematic parts |
| output_source_drive | at least 285 | uA | 878 | 908.1 | 638.5 | 1273 | 876.6 | met on the schematic | schematic parts |
| output_sink_drive | at least 285 | uA | 1226 | 1411 | 824.9 | 1899 | 1117 | met on the schematic | schematic parts |
| dac_supply | at most 0.5 | uA | 0.2505 | 0.2482 | 0.2499 | 0.2535 | 0.255 | met on the schematic | no core |
| bias_zero_state | at most 1 | % | 3.328e-05 | 3.439e-05 | 3.918e-05 | 2.756e-05 | 1.829e-05 | met on the schematic | extracted core |
| bias_parks_vfp | at most 50 | mV | 0.0009167 | 0.0005719 | 0.001533 | 0.0003246 | 0.001036 | met on the schematic | extracted core |
| bias_parks_vfn | at most 50 | mV | 8.685e-05 | 7.462e-05 | 8.426e-05 | 5.208e-05 | 0.0001361 | met on the schematic | extracted core |
| floating_share | at least 30 | % | 38.83 | 36.17 | 37.89 | 37.31 | 36.02 | met on the schematic | schematic parts |
| replica_headroom | at least 0.1 | V | 0.8922 | 0.2967 | 0.7077 | 1.049 | 1.437 | met on the schematic | schematic parts |
| psrr_vdd_dc_mismatch | at least 60 | dB | - | 69.21 .. 117.9 (30 samples) | - | - | - | met on the schematic | extracted core |
| psrr_vss_dc_mismatch | at least 60 | dB | - | 78.38 .. 123.2 (30 samples) | - | - | - | met on the schematic | extracted core |
| output_idle_in025 | at least 5, at most 20 | uA | 8.991 | 5.972 | 8.5 | 9.318 | 13.12 | met on the schematic | extracted core |
| output_idle_in275 | at least 5, at most 20 | uA | 9.074 | 6.013 | 8.452 | 9.499 | 13.6 | met on the schematic | extracted core |
| output_idle_mismatch | at least 5, at most 20 | uA | 8.973 .. 11.24 (30 samples) | 5.851 .. 7.748 (30 samples) | - | - | - | met on the schematic | extracted core |
| supply_edge | at most 60 | mV | 50.62 | 53.08 | 53.86 | 47.95 | 43.06 | met on the schematic | extracted core |
| supply_edge_recovery | at most 1 | us | 0.6242 | 0.7998 | 0.9595 | 0.4395 | 0.443 | met on the schematic | extracted core |
| enable_overshoot | at most 10 | mV | 1.699 | 1.128 | 1.234 | 0.9139 | 3.104 | met on the schematic, in the benched cases, failing on a re-enable at INP 1.5 V or below | extracted core |
| enable_rail_excursion | at most 300 | mV | 169.5 | 161 | 165.3 | 169.4 | 172.8 | met on the schematic | extracted core |
| output_noise | at most 300 | uV | 432.1 | 407.4 | 453.1 | 413.8 | 460.6 | missed on the schematic | extracted core |
| short_source | at least 2, at most 5 | mA | 3.274 | 3.315 | 2.928 | 3.728 | 3.351 | met on the schematic | extracted core |
| short_sink | at least 2, at most 5 | mA | 3.157 | 3.306 | 2.806 | 3.612 | 3.125 | met on the schematic | extracted core |
| short_recovery | at most 5 | us | 1.619 | 2.537 | 2.24 | 1.453 | 0.9961 | met on the schematic | extracted core |
| load_gain_margin | at least 6 | dB | 4.535 | 4.08 | 4.882 | 3.841 | 4.573 | missed on the schematic | extracted core |
| load_phase_margin | at least 45 | deg | 27.75 | 28.47 | 32.04 | 21.72 | 23.79 | missed on the schematic | extracted core |
| light_settling | at most 5 | us | 1.377 | 2.187 | 1.849 | 1.05 | 0.9229 | met on the schematic | extracted core |

Also recorded, on the first drawn core (commit b36a349's circuits, before the robust core) and
not run again on the robust core: `make offset-200`, untrimmed sigma 2.69 mV over 200 samples;
`make crossings`, every row met at the four crossings; `make accuracy`, settling 1.4044 us
against 1.4053 us with reltol and step halved (0.06%). On the schematic with estimated wire
loads (commit 7a5122f): `make psrr-mismatch`, worst of 30 samples at ss_cold 71.8 dB (VDD, DC);
CI's own mismatch rows on the robust core read 69.2 dB (VDD) and 78.4 dB (VSS) at worst. The
noise by contributor at tt (`make noise-table`, commit 0192ea0): of 423 uV rms at OUT on the
schematic parts, the cascode lines' bias legs in ed_bias 301 uV, the summing mirrors 251 uV,
the pairs and their resistors 89 uV, the cascodes 68 uV.

The model beside the transistors (model / transistors), from the model bench of the same
sign-off run at each corner (model/bench.py): its parameters come from block runs at the
corner, never from the transistors' step. The settling figures are the row model_settling's;
the datasheet says what each model figure rests on, and the design notes ("The model against
the transistors") how the model came to agree on both edges on the first drawn core, and ("The
model's settling against the redrawn core") why its rising edge misses at ff_cold now.

<!-- generated by doc/datasheet_table.py from the model bench of the same run: model / transistors -->
| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| settling, worse edge | us | 1.432 / 1.37 | 2.386 / 2.237 | 2.037 / 1.992 | 1.153 / 0.983 | 0.7471 / 0.847 |
| settling, rising edge | us | 1.432 / 1.37 | 2.386 / 2.237 | 2.037 / 1.992 | 1.153 / 0.9014 | 0.7145 / 0.7818 |
| settling, falling edge | us | 1.035 / 1.221 | 1.861 / 2.057 | 1.415 / 1.658 | 0.7083 / 0.983 | 0.7471 / 0.847 |
| slew, rising, both pairs | V/us | 3.561 / 4.64 | 2.149 / 2.189 | 3.238 / 3.858 | 3.748 / 5.288 | 5.646 / 9.628 |
| slew, rising, one pair | V/us | 2.027 / 2.038 | 1.201 / 1.058 | 1.783 / 1.421 | 1.979 / 2.738 | 3.786 / 4.121 |
| slew, falling, both pairs | V/us | 3.963 / 12.69 | 2.363 / 2.899 | 3.562 / 6.124 | 4.228 / 12.97 | 6.367 / 20.38 |
| slew, falling, one pair | V/us | 1.994 / 2.425 | 1.165 / 1.192 | 1.795 / 2.208 | 2.126 / 2.51 | 3.329 / 4.501 |
| VDD rejection at 1 Hz | dB | 101.1 / 101.1 | 108 / 108 | 99.99 / 99.99 | 98.6 / 98.6 | 99.27 / 99.27 |
| VDD rejection at 100 kHz | dB | 32.34 / 32.34 | 30.37 / 30.37 | 30.3 / 30.3 | 34.65 / 34.65 | 34.63 / 34.63 |
| VSS rejection at 1 Hz | dB | 120.6 / 120.6 | 106.3 / 106.3 | 92.89 / 92.89 | 106.1 / 106.1 | 116 / 116 |
| VSS rejection at 100 kHz | dB | 32.52 / 32.52 | 30.66 / 30.66 | 30.42 / 30.42 | 34.95 / 34.96 | 34.73 / 34.73 |
| trim step | mV | 0.4067 / 0.4327 | 0.3151 / 0.3235 | 0.4678 / 0.4866 | 0.3395 / 0.3617 | 0.5017 / 0.5348 |
| untrimmed offset sigma | mV | 2.69 | 2.659 | 2.726 | 2.673 | 2.719 |
| noise at OUT, 1 Hz to 100 MHz | uV rms | 434.4 | 409.7 | 455.5 | 416 | 462.8 |
| noise density at OUT, 1 kHz | nV/rtHz | 228.8 | 200.3 | 250.6 | 200.1 | 246 |
| noise density at OUT, 100 kHz | nV/rtHz | 130.6 | 115.2 | 151 | 106.5 | 137.1 |
| noise density at OUT, 1 MHz | nV/rtHz | 141.2 | 132.9 | 163.2 | 115.8 | 145.2 |
| noise density at OUT, 5 MHz | nV/rtHz | 162.3 | 154.9 | 164.9 | 157.3 | 173.5 |

## Commands

    make          # the main job: the layout from its script, then the whole sign-off
                  # runs of the drawn core and of the buffer (every bench, every corner,
                  # the 30 mismatch samples, the planted faults) and the buffer's table
    make test     # what CI runs (.ci/run): the pytest cases, then the same runs

## Trimming a part on a bench

Trim each part once, as a follower (INN tied to OUT at the pin) with INP at 1.5 V, at 27 C and
3.3 V, with the specification's load on OUT; the offset is V(OUT) - V(INP), the code goes on
T5..T0 (T5 the most significant bit), and the offset rises by about 0.43 mV a code.
1. Measure the offset at codes 16 and 47.
2. Solve their line for zero: slope = (vos(47) - vos(16)) / 31, c0 = 16 - vos(16) / slope; a
   negative slope, or one under 0.105 mV a code, means the DAC is not acting.
3. Round c0 (halves up) and clamp it to 0..63.
4. Measure that code and its neighbours and keep the least |offset|.
The line leaves at most half a step (0.22 mV at tt), and an error e of the measurement can add
2e. Over the 30 samples of the sign-off run the trimmed offset was -0.229 to +0.186 mV at 1.5 V,
27 C; the code is then kept, so across INP 0.25 to 2.75 V it stayed within ±3.95 mV and at -40
and 85 C within ±1.29 mV. A part whose zero lies outside the DAC's range (at least 12.48 mV
each way over those samples) is clamped to code 0 or 63 and reported with its residual.
trim/procedure.py is the procedure as code, on any callable that measures the offset at a code;
the datasheet gives the details.

Other targets: `make datasheet` (the datasheet's plots from their runs at tt: the plot
benches of doc/datasheet.toml, the model's records and the offset over 30 samples, each figure
naming its run), `make layout` (build/layout/ed_core.gds from layout/draw_core.py),
`make layout-picture` (doc/ed_core_layout.png), `make accuracy` (settling with reltol and the
time step halved, design review R12), `make psrr-mismatch` (supply rejection over 30 mismatch samples at ss_cold, R3),
`make offset-200` (the offset bench over 200 samples, R13), `make noise-table` (the noise at
OUT by contributor at tt on the schematic parts, R29), `make crossings` (the block
benches, settle and stability at four corner crossings outside CI). While designing, one
bench at one corner: `signoff sim signoff/ensign_drive.toml BENCH --corner tt`; while drawing,
`signoff extract signoff/ed_core.toml ed_core` (LVS and the extracted netlist in seconds).

## Tools it needs

- `signoff`, the project's sign-off tool: it supplies the kit's models, the corners and the
  mismatch seeds, runs every bench and holds each figure to the specification's locked
  limits. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45, the SKY130 kit under $PDK_ROOT (sky130A), Python 3.11 (the trim procedure uses
  the standard library only; the model numpy, the datasheet's plots matplotlib, the tests
  pytest), GNU make, patch and coreutils. `.ci/run` installs the Debian packages, and the
  Makefile puts pytest, numpy and matplotlib (pinned) in a virtual environment under build/,
  whose Python runs the model bench.
- KLayout's Python module (klayout.db) for the layout script, in the Python that
  $PYTHON_EXE names (the Makefile's KLAYOUT_PYTHON); signoff runs KLayout's DRC deck, Magic
  and netgen of the kit for DRC, LVS and extraction.

## Layout of the repository

- circuits/: one block a file. layout/: the script that draws ed_core, its picture's script
  and the extracted net-capacitance sum. benches/: plain ngspice decks, one per row group, and
  the block benches (blk_*), with benches/noise_table.py, the noise bench's post-script (the
  total at OUT and the table by contributor); benches/plots/: the datasheet's plot decks (the
  benches' decks writing their curves). trim/: the two-code trim procedure and the offset command bench.
  model/: the model (equations.py), its block decks, its command bench (row model_settling)
  and its long records.
  tests/: pytest cases (inputs in tests/cases/) and the planted faults (tests/faults/).
  signoff/: the two configurations (ensign_drive.toml, the buffer; ed_core.toml, the drawn
  core), the locked limits (copies, never edited) and the pending list.
  crossings/: the configuration of the corner crossings (`make crossings`, outside CI).
  doc/: the datasheet (datasheet.md) with its plots (fig_*.png), their script and its
  configuration (datasheet_plots.py, datasheet.toml), the design review table
  (design_review.rst), the design notes, the layout picture and the scripts of the README's,
  the datasheet's and the design notes' tables.

## Open items

Everything not met or not built stands in signoff/pending, which every sign-off run prints,
each with its best figure and its attempts: the model's settling at ff_cold (17.3% against
15%), 50 pF straight on OUT (phase margin 21.7 to 32.0 degrees against 45, gain margin 3.8 to
4.9 dB against 6), the noise at OUT (407 to 461 uV against 300 uV; the mirrors were not
degenerated, as that stalled the enable), and three budgets of the architecture that gate
nothing: untrimmed offset sigma (2.64 mV over 30 samples against 2.5 mV), the open-loop gain
at ss_hot, INP 2.75 V (75.5 dB against 80 dB), and an NMOS cascode off for up to 0.09 us at each
input edge. Outside the benches' cases, a re-enable with INP at 1.5 V or below, or a power-up in
1 us with EN tied high, overshoots OUT by far more than row enable_overshoot's 10 mV, and toward
either end of the input range the supply rejection at 100 kHz misses the 30 dB stretch row;
neither has a bench or a fix yet. Load range B (pin LP), the drawing of ed_bias and ed_trim,
and the macro with its LEF and Verilog views are not built yet. The design review table,
doc/design_review.rst, gives each finding's status.
