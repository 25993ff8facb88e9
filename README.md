# ENSIGN-DRIVE

A trimmed rail-to-rail class-AB output buffer: a SKY130 hard macro that drives a
microcontroller's DAC pin. g5v0d10v5 transistors only, VDD 3.0 to 3.6 V, -40 to 85 C, into
300 ohm + 50 pF in parallel with 10 kohm. A unity-gain follower that settles a 2.5 V step to
1 mV in under 5 us, with its offset trimmed by a 6-bit current DAC to within 0.5 mV.

Its technique: a floating current source inside the rail-to-rail folded-cascode input stage,
with a class-AB driver of half its W/L beside it, drives the output gates directly, with no
intermediate stage (Kim et al., "Low-Power, High Slew-Rate OP-AMP for Large Size, High
Resolution TFT-LCDs", section 2). The output's idle current follows from the finger ratios
of that pair and of its replicas in the bias block.

This is the first circuit: every block on first-cut transistors (hand-written SPICE, one
block a file, the reason for each size beside the device), judged on the schematic with
estimated wire loads. The core is not drawn yet, and the model and datasheet are not built
(see "Open items").

## Block diagram

```
 EN ─► ed_bias ── pb pc nc nb vfp vfn ─────────┐   bias lines, all parked when EN is low
        beta multiplier, static start-up,      │
        enable inverters ── ENI ENB ─────┐     │
                         idac ──┐        │     ▼
 T5..T0 ─► ed_trim ─────────────┴─► SNL SNR ┌──────────────── ed_core ───────────────┐
           6-bit binary PMOS DAC,           │ ed_input                 ed_output    │
           units steered to SNL or SNR      │ N pair + P pair          MP  MN       │
                                            │ folded cascode    GP ─►  common       ├─► OUT ─┬─ 300R ─ 50p ─┐
 INP ──────────────────────────────────────►│ floating source   GN ─►  source       │        └─ 10k ────────┤
 INN ◄── OUT (follower, tied at the pin) ──►│ + class-AB driver ◄─ SPR SNR ─ Cc     │                    ground
                                            └────────────────────────────────────────┘
```

| block | file | what it is |
|---|---|---|
| ensign_drive | circuits/ensign_drive.spice | top level: ed_bias, ed_core, ed_trim; pins VDD VSS EN T5..T0 INP INN OUT |
| ed_core | circuits/ed_core.spice | ed_input + ed_output (the part to be drawn) |
| ed_input | circuits/ed_input.spice | degenerated N and P pairs, folded cascode, floating current source, class-AB driver |
| ed_output | circuits/ed_output.spice | MP (12 fingers), MN (5 fingers), Miller capacitors to the cascode nodes (2 x 0.98 pF MIM), disable pulls |
| ed_bias | circuits/ed_bias.spice | constant-gm beta multiplier on res_high_po with static start-up, cascode and replica legs, enable inverters, parking switches |
| ed_trim | circuits/ed_trim.spice | 63 long-L PMOS units in binary groups, steered to SNL or SNR, bit inverters |

## Results

RESULTS_TABLE

## Commands

    make          # the main job: the whole sign-off run (every bench, every corner, the
                  # 30 mismatch samples, the planted fault) and its table
    make test     # what CI runs (.ci/run): the pytest cases, then the same sign-off run

Other targets: `make accuracy` (settling with reltol and the time step halved, design review
R12), `make psrr-mismatch` (supply rejection over 30 mismatch samples at ss_cold, R3),
`make offset-200` (the offset bench over 200 samples, R13). While designing, one bench at
one corner: `signoff sim signoff/ensign_drive.toml BENCH --corner tt`.

## Tools it needs

- `signoff`, the project's sign-off tool: it supplies the kit's models, the corners and the
  mismatch seeds, runs every bench and holds each figure to the specification's locked
  limits. Its last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN
  means that everything that failed is on the pending list.
- ngspice 45, the SKY130 kit under $PDK_ROOT (sky130A), Python 3.11 (the trim procedure uses
  the standard library only; pytest for the tests), GNU make, patch and coreutils. `.ci/run`
  installs the Debian packages and puts pytest in a virtual environment under build/.

## Layout of the repository

- circuits/: one block a file. benches/: plain ngspice decks, one per row group, and the
  block benches (blk_*). trim/: the two-code trim procedure and the offset command bench.
  tests/: pytest cases (inputs in tests/cases/) and the planted fault (tests/faults/).
  signoff/: the configuration, the locked limits (a copy, never edited) and the pending list.
  docs/: the design review table and the design notes.

## Open items

Everything not met or not built stands in signoff/pending, which every sign-off run prints.
