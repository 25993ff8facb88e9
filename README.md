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
The model and the datasheet are not built yet (see "Open items").

![ed_core layout](doc/ed_core_layout.png)

The drawn core, 228.4 x 188.0 um: guard-ringed regions in seven bands, from the bottom the
bottom summing mirror; the NMOS tail, cascodes, floating half, driver and output devices; the
N pair; the interleaved degeneration and the zero resistors; the P pair and the floating
PMOS half; the top summing mirror; the PMOS tail, cascodes, driver and output devices. The two
Miller capacitors stand side by side at the right. Picture drawn by layout/plot_layout.py (`make layout-picture`) from the GDS
that layout/draw_core.py builds; the design notes, "The drawn core", describe it.

## Block diagram

```
 EN ─► ed_bias ── pb pc nc nb ── vfp vfn ── vap van ─┐   bias and replica lines, parked
        beta multiplier, static start-up,            │   at their rails when EN is low
        enable inverters ── ENI ENB ───────┐         │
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
| ed_core | circuits/ed_core.spice | ed_input + ed_output, drawn by layout/draw_core.py (guard rings, common-centroid pairs and mirrors with dummies, interleaved degeneration, MIMs side by side) |
| ed_input | circuits/ed_input.spice | degenerated N and P pairs, folded cascode into two low-voltage cascoded summing mirrors, floating current source (vfn, vfp) and class-AB driver (van, vap), diode clamps on the summing nodes SNL and SNR |
| ed_output | circuits/ed_output.spice | MP (24 unit fingers), MN (10), Miller capacitors to the summing nodes (2 x 0.66 pF MIM, each through a 35 kohm zero resistor), disable pulls and parks of SPR and SNR |
| ed_bias | circuits/ed_bias.spice | constant-gm beta multiplier on res_high_po with static start-up, cascode legs, replica stacks for vfn, vfp, van and vap, enable inverters, parking switches |
| ed_trim | circuits/ed_trim.spice | 63 long-L PMOS units in binary groups, steered to SNL or SNR, bit inverters; the unit lines typed out by circuits/ed_trim_units.py |

## Results

Every row of the sign-off configuration, from the whole sign-off run (`make test`, through
`.ci/run` on a clean clone with an empty HOME) of commit b36a349 on 2026-12-25: each figure
at each of the five corners (tt 3.3 V 27 C; ss 3.0 V at -40 and 85 C; ff 3.6 V at -40 and
85 C), with ed_core drawn and extracted with its capacitances and ed_bias and ed_trim as
schematics; offset rows over 30 fixed-seed mismatch samples at tt, the supply-rejection
mismatch rows over 30 at ss_cold. The limit and the status of each row are the sign-off
tool's, which says "on the schematic" because ed_bias and ed_trim are simulated from their
schematics. The last column names the netlist of ed_core that the row's bench simulates: the
extracted core, or the schematic parts ed_input and ed_output in the block benches that read
devices by name (design review R17). Stretch rows gate nothing. Rows from function_tt to
psrr_vss_100k_stretch are the specification's (locked); the rest are the project's own, from
the architecture's block budgets and the design review. The run's verdict: **SIGNOFF OPEN**
(not signed off): everything that fails is on the pending list, today model_settling (no
model yet). The planted fault (classab_ratio_exchanged, a slip in the drawn core) was caught.
In the same run the drawn core's own configuration, signoff/ed_core.toml, ended **SIGNOFF
PASS**: DRC (the kit's KLayout deck and Magic's rules), LVS and extraction pass, row
core_settling reads 1.40 us at tt, 2.23 us at ss_cold and 0.876 us at ff_hot (at most 5 us),
and its layout fault (pair_finger_on_other_input) was caught. That CI run took 707 s on this
machine (8 cores as `nproc` reports them, other runs sharing them), against the aim of 30
minutes.

<!-- generated by doc/results_table.py from the sign-off run of commit b36a349, 2026-12-25 -->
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
| model_settling | at most 15 |  | - | - | - | - | - | not measured | no bench |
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

Also recorded, on the extracted core with the circuits of commit b36a349: the command of
`make offset-200`, untrimmed sigma 2.69 mV, least trim range 11.84 mV, trimmed offset
-0.239 to +0.214 mV over 200 samples, none clamped (the 30 samples of CI, sigma 3.17 mV, are
its first 30); `make crossings`, every row met at the four crossings, and the startup bench
alone there, enable_overshoot at most 6.09 mV (design notes, "Crossings of the corners"); `make accuracy`, settling 1.4044 us against 1.4053 us with reltol and step
halved (0.06%). On the schematic with estimated wire loads and not run again since (commit
7a5122f): `make psrr-mismatch`, worst of 30 samples at ss_cold 71.8 dB (VDD, DC), 78.9 dB
(VSS, DC), 30.7 dB (VDD, 100 kHz); CI's own mismatch rows on the extracted core read 68.1 dB
(VDD) and 80.4 dB (VSS) at worst. The design notes, "Schematic against extracted core",
compare every row of the two sign-off runs.

## Commands

    make          # the main job: the layout from its script, then the whole sign-off
                  # runs of the drawn core and of the buffer (every bench, every corner,
                  # the 30 mismatch samples, the planted faults) and the buffer's table
    make test     # what CI runs (.ci/run): the pytest cases, then the same runs

Other targets: `make layout` (build/layout/ed_core.gds from layout/draw_core.py),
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
  the standard library only; pytest for the tests), GNU make, patch and coreutils. `.ci/run`
  installs the Debian packages and puts pytest in a virtual environment under build/.
- KLayout's Python module (klayout.db) for the layout script, in the Python that
  $PYTHON_EXE names (the Makefile's KLAYOUT_PYTHON); signoff runs KLayout's DRC deck, Magic
  and netgen of the kit for DRC, LVS and extraction.

## Layout of the repository

- circuits/: one block a file. layout/: the script that draws ed_core, its picture's script
  and the extracted net-capacitance sum. benches/: plain ngspice decks, one per row group, and
  the block benches (blk_*). trim/: the two-code trim procedure and the offset command bench.
  tests/: pytest cases (inputs in tests/cases/) and the planted faults (tests/faults/).
  signoff/: the two configurations (ensign_drive.toml, the buffer; ed_core.toml, the drawn
  core), the locked limits (copies, never edited) and the pending list.
  crossings/: the configuration of the corner crossings (`make crossings`, outside CI).
  doc/: the design review table (design_review.rst), the design notes, the layout picture and
  the scripts of the README's and the design notes' tables.

## Open items

Everything not met or not built stands in signoff/pending, which every sign-off run prints:
today the model (and with it row model_settling), the datasheet, the planted fault that comes
with the model, and three budgets of the architecture that the circuit misses (untrimmed
offset sigma, Miller capacitance, and an NMOS cascode off for up to 0.09 us at each input
edge, read on the schematic parts). The design review table, doc/design_review.rst, gives each
finding's status.
