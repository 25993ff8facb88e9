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
lines from the bias block, and the finger ratios of those translinear loops set the output's
idle current (10.25 uA at tt; 5.9 to 15.2 uA over the corners and input levels).

Where the offset is trimmed: at INP = 1.5 V and 27 C (tt supply), by the two-code procedure in
trim/, to within 0.5 mV of zero (row offset_trimmed). One DAC trims both input pairs there, so
away from that point the trimmed offset is larger. Over 30 samples at tt on the extracted core
(the sign-off run below): -0.20 to +0.20 mV at 1.5 V and 27 C; -3.78 to +3.43 mV across INP
0.25 to 2.75 V (offset_trimmed_cm); -1.85 to +1.58 mV at -40 and 85 C, INP 1.5 V
(offset_trimmed_temp). Over 200 samples on the extracted core (the command of
`make offset-200`, commit b36a349's circuits): -0.239 to +0.214 mV trimmed, -4.25 to
+4.54 mV across the input range, -1.85 to +1.89 mV over temperature.

Every block is SPICE written by hand, one block a file, with the reason for each size beside
the device (the trim DAC's 288 unit lines are typed out by the script beside it). The core,
ed_core (the input stage, the floating class-AB driver and the output stage), is drawn by one
short script, layout/draw_core.py, and every bench that holds ed_core simulates its
extraction with capacitances; the bias block and the trim DAC are simulated as schematics.
A Python model (model/) predicts the settling of both edges, the slew, the supply rejection,
the offset (Pelgrom from the drawn devices' areas, then the trim) and the noise (from .noise)
with parameters from block runs at each corner; its settling agrees with the transistors'
within 14.2% at every corner (row model_settling). The datasheet, doc/datasheet.md, is the
user guide: pins, conditions, the characteristics over the corners, the trim on a bench, the
model's long records and the main curves.

![ed_core layout](doc/ed_core_layout.png)

The drawn core, 228.4 x 188.0 um: guard-ringed regions in seven bands, from the bottom the
bottom summing mirror; the NMOS tail, cascodes, floating half, driver and output devices; the
N pair; the interleaved degeneration and the zero resistors; the P pair and the floating
PMOS half; the top summing mirror; the PMOS tail, cascodes, driver and output devices. The two
Miller capacitors stand side by side at the right. Picture drawn by layout/plot_layout.py (`make layout-picture`) from the GDS
that layout/draw_core.py builds; the design notes, "The drawn core", describe it.

## Block diagram

```
 EN ─► ed_bias ── pb pc nc nb ── ST ───────────────┐   bias lines, parked at their
        beta multiplier, static start-up,            │   rails when EN is low; the replica
        enable inverters ── ENI ENB ───────┐         │   lines are made in ed_lines (core)
                         idac ──┐          │         ▼
 T5..T0 ─► ed_trim ─────────────┴─► SNL SNR ┌──────────────── ed_core ───────────────┐
           6-bit binary PMOS DAC,           │ ed_input                 ed_output    │
           units steered to SNL or SNR      │ N pair + P pair          MP  MN       │
                                            │ folded cascode,   GP ─►  common       ├─► OUT ─┬─ 300R ─ 50p ─┐
 INP ──────────────────────────────────────►│ summing mirrors   GN ─►  source       │        └─ 10k ────────┤
 INN ◄── OUT (follower, tied at the pin) ──►│ floating source ◄─ SPR SNR ─ Rz Cc    │                    ground
                                            │ + class-AB driver        VDDO VSSO    │
                                            └────────────────────────────────────────┘
```

| block | file | what it is |
|---|---|---|
| ensign_drive | circuits/ensign_drive.spice | top level: ed_bias, ed_core, ed_trim; pins VDD VSS EN T5..T0 INP INN OUT; ties the output stage's VDDO and VSSO to VDD and VSS |
| ed_core | circuits/ed_core.spice | ed_input + ed_lines + ed_output, drawn by layout/draw_core.py (guard rings, common-centroid pairs and mirrors with dummies, interleaved degeneration, MIMs side by side); the drawing predates ed_lines and the 12-finger mirrors, and is redrawn from the netlists |
| ed_input | circuits/ed_input.spice | degenerated N and P pairs, folded cascode into two low-voltage cascoded summing mirrors (12 fingers a side), floating current source (vfn, vfp) and class-AB driver (van, vap), diode clamps on the summing nodes SNL and SNR |
| ed_lines | circuits/ed_lines.spice | the replica stacks that make vfn, vfp, van and vap (each replica finger four unit fingers), parked while EN is low; vfp joined to pb while the start-up node ST is high |
| ed_output | circuits/ed_output.spice | MP (24 unit fingers), MN (10), Miller capacitors to the summing nodes (2 x 0.66 pF MIM, each through a 35 kohm zero resistor), disable pulls and parks of SPR and SNR |
| ed_bias | circuits/ed_bias.spice | constant-gm beta multiplier on res_high_po with static start-up (its node ST a port), cascode legs, enable inverters, parking switches |
| ed_trim | circuits/ed_trim.spice | 63 long-L PMOS units in binary groups, steered to SNL or SNR, bit inverters; the unit lines typed out by circuits/ed_trim_units.py |

## Results

Every row of the sign-off configuration, from the whole sign-off run (`make test`, through
`.ci/run` on a clean clone with an empty HOME) of commit 7a4f6e9 on 2026-12-25: each figure
at each of the five corners (tt 3.3 V 27 C; ss 3.0 V at -40 and 85 C; ff 3.6 V at -40 and
85 C), with ed_core drawn and extracted with its capacitances and ed_bias and ed_trim as
schematics; offset rows over 30 fixed-seed mismatch samples at tt, the supply-rejection
mismatch rows over 30 at ss_cold. The limit and the status of each row are the sign-off
tool's, which says "on the schematic" because ed_bias and ed_trim are simulated from their
schematics. The last column names the netlist of ed_core that the row's bench simulates: the
extracted core, or the schematic parts ed_input and ed_output in the block benches that read
devices by name (design review R17). Stretch rows gate nothing. Rows from function_tt to
psrr_vss_100k_stretch are the specification's (locked); the rest are the project's own, from
the architecture's block budgets and the design review. The run's verdict: **SIGNOFF PASS**:
every row is met at every corner, model_settling among them (the model bench at each corner,
14.2% at worst, ff_hot), and both planted faults were caught (classab_ratio_exchanged, a slip
in the drawn core's class-AB ratio, by output_idle; miller_halved, the Miller capacitors drawn
at half their area, by phase_margin). In the same run the drawn core's own configuration,
signoff/ed_core.toml, ended **SIGNOFF PASS**: DRC (the kit's KLayout deck and Magic's rules),
LVS and extraction pass, row core_settling reads 1.40 us at tt, 2.23 us at ss_cold and
0.876 us at ff_hot (at most 5 us), and its layout fault
(pair_finger_on_other_input) was caught. That CI run took 1385 s on this machine (8 cores as
`nproc` reports them, with `make datasheet` running beside it), against the aim of 30 minutes.
CI on commit eb7e187 (docstrings and generator changes since) passed again, alone on the
machine, in 1252 s, with the same verdicts and a values.csv identical to 7a4f6e9's.

<!-- generated by doc/results_table.py from the sign-off run of commit 7a4f6e9, 2026-12-25 -->
| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status | ed_core |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | at most 1 | mV | 0.4007 | - | - | - | - | met on the schematic | extracted core |
| function_corners | at most 5 | us | 2.115 | 2.288 | 2.46 | 1.895 | 2.007 | met on the schematic | extracted core |
| settling | at most 5 | us | 1.404 | 2.232 | 2.031 | 1.032 | 0.8762 | met on the schematic | extracted core |
| offset_trimmed | at least -0.5, at most 0.5 | mV | -0.204 .. 0.1963 (30 samples) | - | - | - | - | met on the schematic | extracted core |
| offset_untrimmed_sigma | no limit | mV | 3.172 (sigma of 30 samples) | - | - | - | - | measured on the schematic (stretch) | extracted core |
| offset_trimmed_cm | no limit | mV | -3.777 .. 3.429 (30 samples) | - | - | - | - | measured on the schematic (stretch) | extracted core |
| offset_trimmed_temp | no limit | mV | -1.853 .. 1.578 (30 samples) | - | - | - | - | measured on the schematic (stretch) | extracted core |
| trim_range | at least 10 | mV | 13.16 | - | - | - | - | met on the schematic | extracted core |
| trim_step | no limit | mV | 0.418 | - | - | - | - | measured on the schematic (stretch) | extracted core |
| phase_margin | at least 50 | deg | 75.14 | 79.28 | 78.67 | 70.61 | 68.23 | met on the schematic | extracted core |
| psrr_vdd_dc | at least 60 | dB | 101.5 | 108.6 | 100.2 | 99.04 | 99.66 | met on the schematic | extracted core |
| psrr_vss_dc | at least 60 | dB | 122.1 | 106.4 | 93.21 | 106.6 | 116.9 | met on the schematic | extracted core |
| psrr_vdd_100k | at least 20 | dB | 32.69 | 30.71 | 30.62 | 35.03 | 34.99 | met on the schematic | extracted core |
| psrr_vss_100k | at least 20 | dB | 32.92 | 31.03 | 30.81 | 35.36 | 35.15 | met on the schematic | extracted core |
| swing_high | at most 150 | mV | 50.19 | 42.11 | 61.76 | 38.2 | 56.38 | met on the schematic | extracted core |
| swing_low | at most 150 | mV | 35.27 | 26.49 | 46.54 | 25.37 | 43.71 | met on the schematic | extracted core |
| quiescent | at most 60 | uA | 29.8 | - | - | - | - | met on the schematic | extracted core |
| startup | at most 10 | us | 2.51 | 2.28 | 3.403 | 1.63 | 1.968 | met on the schematic | extracted core |
| model_settling | at most 15 | % | 0.5133 | 4.98 | 2.263 | 10.05 | 14.23 | met on the schematic | extracted core |
| quiescent_stretch | at most 30 | uA | 29.8 | - | - | - | - | met on the schematic (stretch) | extracted core |
| psrr_vdd_100k_stretch | at least 30 | dB | 32.69 | 30.71 | 30.62 | 35.03 | 34.99 | met on the schematic (stretch) | extracted core |
| psrr_vss_100k_stretch | at least 30 | dB | 32.92 | 31.03 | 30.81 | 35.36 | 35.15 | met on the schematic (stretch) | extracted core |
| output_idle | at least 5, at most 20 | uA | 10.25 | 6.561 | 10.03 | 10.07 | 15.16 | met on the schematic | extracted core |
| tracking_corners | at most 1 | mV | 0.4007 | 0.3016 | 0.4355 | 0.3396 | 0.5035 | met on the schematic | extracted core |
| disabled_current | at most 1 | uA | 0.0004003 | 0.0003111 | 0.0008876 | 0.0002459 | 0.002879 | met on the schematic | extracted core |
| input_p_pair_top | at least 1.65 | V | 2.073 | 1.69 | 1.826 | 2.316 | 2.437 | met on the schematic | schematic parts |
| input_n_pair_bottom | at most 1.35 | V | 1.065 | 1.104 | 1.038 | 1.095 | 1.051 | met on the schematic | schematic parts |
| input_n_itail_gm | at least 0.2 | V | 0.2786 | 0.2047 | 0.3233 | 0.2236 | 0.3543 | met on the schematic | schematic parts |
| input_p_itail_gm | at least 0.2 | V | 0.302 | 0.2294 | 0.3433 | 0.2519 | 0.3785 | met on the schematic | schematic parts |
| output_source_drive | at least 285 | uA | 877.1 | 907.3 | 637.8 | 1272 | 875.7 | met on the schematic | schematic parts |
| output_sink_drive | at least 285 | uA | 1224 | 1410 | 823.3 | 1897 | 1114 | met on the schematic | schematic parts |
| dac_supply | at most 0.5 | uA | 0.2505 | 0.2482 | 0.2499 | 0.2535 | 0.255 | met on the schematic | no core |
| bias_zero_state | at most 1 | % | 2.695e-06 | 3.443e-06 | 3.971e-06 | 4.159e-06 | 1.676e-05 | met on the schematic | extracted core |
| bias_parks_vfp | at most 50 | mV | 0.0006999 | 0.0005906 | 0.001124 | 0.0004082 | 0.0007721 | met on the schematic | extracted core |
| bias_parks_vfn | at most 50 | mV | 7.662e-05 | 7.856e-05 | 5.486e-05 | 5.477e-05 | 0.0001051 | met on the schematic | extracted core |
| floating_share | at least 30 | % | 39.1 | 35.94 | 38.56 | 36.94 | 36.74 | met on the schematic | schematic parts |
| replica_headroom | at least 0.1 | V | 0.9035 | 0.3064 | 0.7176 | 1.061 | 1.451 | met on the schematic | extracted core |
| psrr_vdd_dc_mismatch | at least 60 | dB | - | 68.08 .. 113.9 (30 samples) | - | - | - | met on the schematic | extracted core |
| psrr_vss_dc_mismatch | at least 60 | dB | - | 80.35 .. 129.9 (30 samples) | - | - | - | met on the schematic | extracted core |
| output_idle_in025 | at least 5, at most 20 | uA | 9.323 | 5.954 | 9.145 | 9.141 | 13.79 | met on the schematic | extracted core |
| output_idle_in275 | at least 5, at most 20 | uA | 9.298 | 5.888 | 8.994 | 9.181 | 14.18 | met on the schematic | extracted core |
| supply_edge | at most 60 | mV | 54.18 | 54.46 | 54.89 | 51.46 | 46.61 | met on the schematic | extracted core |
| supply_edge_recovery | at most 1 | us | 0.5831 | 0.7529 | 0.8808 | 0.3769 | 0.4583 | met on the schematic | extracted core |
| enable_overshoot | at most 10 | mV | 2.769 | 1.101 | 1.793 | 0.7826 | 5.999 | met on the schematic | extracted core |
| enable_rail_excursion | at most 300 | mV | 124.5 | 100.4 | 127.7 | 114.8 | 142 | met on the schematic | extracted core |

Also recorded, on the extracted core with the circuits of commit b36a349 (the circuits and the
layout script have not changed since): the command of
`make offset-200`, untrimmed sigma 2.69 mV, least trim range 11.84 mV, trimmed offset
-0.239 to +0.214 mV over 200 samples, none clamped (the 30 samples of CI, sigma 3.17 mV, are
its first 30); `make crossings`, every row met at the four crossings, and the startup bench
alone there, enable_overshoot at most 6.09 mV (design notes, "Crossings of the corners"); `make accuracy`, settling 1.4044 us against 1.4053 us with reltol and step
halved (0.06%). On the schematic with estimated wire loads and not run again since (commit
7a5122f): `make psrr-mismatch`, worst of 30 samples at ss_cold 71.8 dB (VDD, DC), 78.9 dB
(VSS, DC), 30.7 dB (VDD, 100 kHz); CI's own mismatch rows on the extracted core read 68.1 dB
(VDD) and 80.4 dB (VSS) at worst. The design notes, "Schematic against extracted core",
compare every row of the two sign-off runs.

The model beside the transistors (model / transistors), from the model bench of the same
sign-off run at each corner (model/bench.py): its parameters come from block runs at the
corner, never from the transistors' step. The settling figures are the row model_settling's;
the datasheet says what each model figure rests on, and the design notes ("The model against
the transistors") how the model came to agree on both edges.

<!-- generated by doc/datasheet_table.py from the model bench of the same run: model / transistors -->
| figure | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| settling, worse edge | us | 1.412 / 1.404 | 2.343 / 2.232 | 1.985 / 2.031 | 1.135 / 1.032 | 0.7516 / 0.8762 |
| settling, rising edge | us | 1.412 / 1.404 | 2.343 / 2.232 | 1.985 / 2.031 | 1.135 / 1.032 | 0.7275 / 0.7475 |
| settling, falling edge | us | 1.028 / 1.12 | 1.84 / 1.905 | 1.411 / 1.554 | 0.8467 / 0.8417 | 0.7516 / 0.8762 |
| slew, rising, both pairs | V/us | 3.609 / 4.074 | 2.176 / 2.142 | 3.279 / 3.4 | 3.804 / 4.741 | 5.731 / 7.922 |
| slew, rising, one pair | V/us | 2.027 / 2.035 | 1.201 / 1.058 | 1.784 / 1.427 | 1.979 / 2.733 | 3.806 / 4.165 |
| slew, falling, both pairs | V/us | 3.958 / 11.61 | 2.361 / 2.983 | 3.558 / 5.771 | 4.222 / 16.09 | 6.358 / 23.49 |
| slew, falling, one pair | V/us | 1.994 / 2.54 | 1.165 / 1.229 | 1.795 / 2.284 | 2.126 / 2.659 | 3.329 / 4.597 |
| VDD rejection at 1 Hz | dB | 101.5 / 101.5 | 108.6 / 108.6 | 100.2 / 100.2 | 99.04 / 99.04 | 99.66 / 99.66 |
| VDD rejection at 100 kHz | dB | 32.69 / 32.69 | 30.71 / 30.71 | 30.62 / 30.62 | 35.03 / 35.03 | 34.99 / 34.99 |
| VSS rejection at 1 Hz | dB | 122.1 / 122.1 | 106.4 / 106.4 | 93.21 / 93.21 | 106.6 / 106.6 | 116.9 / 116.9 |
| VSS rejection at 100 kHz | dB | 32.92 / 32.92 | 31.03 / 31.03 | 30.8 / 30.81 | 35.36 / 35.36 | 35.15 / 35.15 |
| trim step | mV | 0.4067 / 0.418 | 0.3151 / 0.3129 | 0.4678 / 0.4706 | 0.3395 / 0.349 | 0.5017 / 0.5162 |
| untrimmed offset sigma | mV | 2.637 | 2.59 | 2.689 | 2.598 | 2.672 |
| input noise, 1 Hz to 1 MHz | uV rms | 133.4 | 124.1 | 159.5 | 106.3 | 136.4 |
| input noise density at 1 kHz | nV/rtHz | 218.5 | 190.7 | 240.8 | 189.6 | 235.1 |
| input noise density at 100 kHz | nV/rtHz | 125 | 110 | 145.3 | 101.2 | 131.3 |

## Commands

    make          # the main job: the layout from its script, then the whole sign-off
                  # runs of the drawn core and of the buffer (every bench, every corner,
                  # the 30 mismatch samples, the planted faults) and the buffer's table
    make test     # what CI runs (.ci/run): the pytest cases, then the same runs

## Trimming a part on a bench

Trim each part once, as a follower (INN tied to OUT at the pin) with INP at 1.5 V, at 27 C and
3.3 V, with the specification's load on OUT; the offset is V(OUT) - V(INP), the code goes on
T5..T0 (T5 the most significant bit), and the offset rises by about 0.42 mV a code.
1. Measure the offset at codes 16 and 47.
2. Solve their line for zero: slope = (vos(47) - vos(16)) / 31, c0 = 16 - vos(16) / slope; a
   negative slope, or one under 0.105 mV a code, means the DAC is not acting.
3. Round c0 (halves up) and clamp it to 0..63.
4. Measure that code and its neighbours and keep the least |offset|.
The line leaves at most half a step (0.21 mV at tt), and an error e of the measurement can add
2e. Over the 30 samples of the sign-off run the trimmed offset was -0.204 to +0.196 mV at 1.5 V,
27 C; the code is then kept, so across INP 0.25 to 2.75 V it was -3.78 to +3.43 mV and at -40
and 85 C -1.85 to +1.58 mV. A part whose zero lies outside the DAC's range (at least 12.21 mV
each way over those samples) is clamped to code 0 or 63 and reported with its residual.
trim/procedure.py is the procedure as code, on any callable that measures the offset at a code;
the datasheet gives the details.

Other targets: `make datasheet` (the datasheet's plots from their runs at tt: the plot
benches of doc/datasheet.toml, the model's records and the offset over 30 samples, each figure
naming its run), `make layout` (build/layout/ed_core.gds from layout/draw_core.py),
`make layout-picture` (doc/ed_core_layout.png), `make accuracy` (settling with reltol and the
time step halved, design review R12), `make psrr-mismatch` (supply rejection over 30 mismatch samples at ss_cold, R3),
`make offset-200` (the offset bench over 200 samples, R13), `make crossings` (the block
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
  the block benches (blk_*); benches/plots/: the datasheet's plot decks (the benches' decks
  writing their curves). trim/: the two-code trim procedure and the offset command bench.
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

Everything not met or not built stands in signoff/pending, which every sign-off run prints:
today three budgets of the architecture that the circuit misses, each printed with its best
figure and gating nothing: untrimmed offset sigma (2.69 mV over 200 samples against 2.5 mV;
the model puts most of it in the summing mirrors), Miller capacitance (1.3 pF against 2 to
3 pF; three larger sizes each missed a row), and an NMOS cascode off for up to 0.09 us at each
input edge (read on the schematic parts). Every row of the specification is built and met.
The design review table, doc/design_review.rst, gives each finding's status.
