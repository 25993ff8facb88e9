# ENSIGN-DRIVE datasheet

A trimmed rail-to-rail class-AB output buffer for a microcontroller's DAC pin: a SKY130 hard
macro of g5v0d10v5 transistors, VDD 3.0 to 3.6 V, -40 to 85 C. Used as a unity-gain follower
(INN tied to OUT at the pin), it drives 300 ohm + 50 pF in parallel with 10 kohm, settles a
2.5 V step to 1 mV in at most 2.24 us over the corners, and its offset is trimmed by a 6-bit
current DAC to within 0.5 mV at 1.5 V, 27 C. Its output current is limited to 2.8 to 3.7 mA, so
a short to either rail does no harm.

Every figure on this sheet says where it comes from: **extracted core** (the input stage,
replica lines, floating class-AB driver and output stage as drawn by layout/draw_core.py,
extracted with their capacitances; the bias block and the trim DAC as schematics), **schematic parts** (the block
benches that read devices by name: the same devices without the drawn wiring), or **model**
(model/, parameters from block runs at the same corner). Each names the run that made it.

## How it works

The input stage is a pair of degenerated differential pairs, N and P, folded into two
low-voltage cascoded summing mirrors, so the input range reaches both rails. A floating
current source sits in the mirrors' input branch and sets its current; beside it, in the output
branch, a floating class-AB driver places the output gates GP and GN directly, with no
intermediate stage (Kim et al., "Low-Power, High Slew-Rate OP-AMP for Large Size, High
Resolution TFT-LCDs", section 2). The floating source and the driver sit on their own replica
lines, made in the core beside the devices that they copy, and the finger ratios of those
translinear loops set the output stage's idle current (about 10 uA at tt). The output devices
MP and MN are common-source; two Miller capacitors of 0.66 pF run from OUT to the summing nodes
(cascode compensation), each through a 35 kohm zero resistor that a 0.30 pF capacitor bypasses
at high frequency, so that light loads straight on OUT do not ring. A sensed copy of MP and of
MN limits the output current. The trim DAC steers 63 unit currents into one summing node or the
other, moving the offset by about 0.43 mV a code.

![ed_core layout](ed_core_layout.png)

The drawn core, 140.3 x 282.7 um (39,651 um2): guard-ringed bands of common-centroid pairs
and two-row mirrors with dummies, interleaved degeneration resistors, the replica lines beside
the devices that they copy, the output stage and its current limit in the middle, the Miller
capacitors and their bypasses at the right. Drawn by layout/plot_layout.py from the GDS that layout/draw_core.py builds.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| EN | input, CMOS | high: the buffer runs; low: every bias line parked, the output stage off, supply current under 1 uA (row disabled_current) |
| T5..T0 | input, CMOS | trim code, T5 the most significant bit; code 32 is the default, codes 31 and 32 straddle the DAC's balanced point |
| INP | input, analog | the DAC's voltage, 0.25 to 2.75 V for the figures below |
| INN | input, analog | the inverting input: tie to OUT at the pin (the follower) |
| OUT | output, analog | drives the pin's load: 300 ohm + 50 pF in parallel with 10 kohm |

The benches drive EN and T5..T0 to VSS or VDD through 1 kohm with 10 ns edges; levels in
between were not characterised. A re-enable with INP at 1.5 V or below, and a power-up in 1 us
with EN tied high, overshoot OUT by far more than 10 mV, failing row enable_overshoot. OUT
still settles within the start-up time (row startup).

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 85 | C |
| input INP (rows below, unless their note names a level) | 0.25 | | 2.75 | V |
| load on OUT | 300 ohm + 50 pF, parallel 10 kohm to ground | | | |
| input source (benches) | 5 kohm, 20 ns edges | | | |

The five corners of the figures: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V,
85 C), ff_cold (3.6 V, -40 C), ff_hot (3.6 V, 85 C); at the slow corners the passives are at
their high sheet resistance and capacitance, at the fast ones low.

## Electrical characteristics

Every row of the sign-off configuration (the specification's rows and the project's own), from
the whole sign-off run of commit 7ffce5e (`.ci/run` on a clean clone with an empty HOME,
2026-12-25; verdict SIGNOFF OPEN: model_settling, output_noise, load_gain_margin and
load_phase_margin are not met, each in signoff/pending with its attempts): min and max over the five corners, typ at tt; where a row is
judged over mismatch samples, min and max over the samples and typ their median; the stretch
rows that repeat another row's figure are left out. The note gives the samples and any
condition narrower than the operating conditions. "extracted core": the bench simulates the
drawn core's extraction (ed_bias and ed_trim as schematics); "schematic parts": a block bench that reads
devices by name on ed_input and ed_output; "schematic": the DAC alone; "model against the
extracted core": row model_settling, 100 |model - transistors| / transistors of the settling
time. The table is laid out by doc/datasheet_table.py from the run's values.csv.

<!-- generated by doc/datasheet_table.py from the sign-off run of commit 7ffce5e, 2026-12-25 -->
| parameter | row | limit | min | typ | max | unit | from | note |
|---|---|---|---|---|---|---|---|---|
| Tracking error of the staircase from power-up, typical | function_tt | at most 1 | - | 0.4307 | - | mV | extracted core | tt only |
| Settling of each staircase level to 1 mV, from power-up | function_corners | at most 5 | 1.406 | 2.649 | 3.596 | us | extracted core |  |
| Settling time, 2.5 V step to 1 mV | settling | at most 5 | 0.847 | 1.37 | 2.237 | us | extracted core |  |
| Input offset after trim, 1.5 V, 27 C | offset_trimmed | at least -0.5, at most 0.5 | -0.2295 | -0.06593 | 0.1857 | mV | extracted core | 30 samples at tt, typ the median |
| Input offset before trim, sigma | offset_untrimmed_sigma | no limit | - | 2.637 | - | mV | extracted core | tt sigma of 30 samples |
| Input offset after trim, INP 0.25 to 2.75 V | offset_trimmed_cm | no limit | -3.945 | -1.05 | 3.087 | mV | extracted core | 30 samples at tt, typ the median, each sample's worst by magnitude |
| Input offset after trim, -40 C and 85 C | offset_trimmed_temp | no limit | -1.137 | -0.2621 | 1.285 | mV | extracted core | 30 samples at tt, typ the median, each sample's worst by magnitude |
| Trim range, each way | trim_range | at least 10 | - | 13.63 | - | mV | extracted core | tt only |
| Trim step, one code | trim_step | no limit | - | 0.4327 | - | mV | extracted core | tt only |
| Phase margin, specification's load | phase_margin | at least 50 | 67.78 | 74.75 | 79.24 | deg | extracted core |  |
| VDD rejection at DC | psrr_vdd_dc | at least 60 | 98.6 | 101.1 | 108 | dB | extracted core | INP 1.5 V |
| VSS rejection at DC | psrr_vss_dc | at least 60 | 92.89 | 120.6 | 120.6 | dB | extracted core | INP 1.5 V |
| VDD rejection at 100 kHz | psrr_vdd_100k | at least 20 | 30.3 | 32.34 | 34.65 | dB | extracted core | INP 1.5 V |
| VSS rejection at 100 kHz | psrr_vss_100k | at least 20 | 30.42 | 32.52 | 34.96 | dB | extracted core | INP 1.5 V |
| Output swing, drop from VDD, 10 kohm to VSS | swing_high | at most 150 | 38.22 | 50.22 | 61.79 | mV | extracted core |  |
| Output swing, rise from VSS, 10 kohm to VDD | swing_low | at most 150 | 25.38 | 35.28 | 46.56 | mV | extracted core |  |
| Supply current, enabled, no load current | quiescent | at most 60 | - | 29.82 | - | uA | extracted core | tt only |
| Start-up time, power-up or enable | startup | at most 10 | 1.727 | 2.59 | 3.562 | us | extracted core |  |
| Model against transistors, settling time | model_settling | at most 15 | 2.293 | 4.483 | 17.32 | % | model against the extracted core |  |
| Output stage idle current, INP 1.5 V | output_idle | at least 5, at most 20 | 6.617 | 9.93 | 14.48 | uA | extracted core |  |
| Tracking error of the staircase from power-up | tracking_corners | at most 1 | 0.3255 | 0.4307 | 0.536 | mV | extracted core |  |
| Supply current, EN low | disabled_current | at most 1 | 0.0002954 | 0.0005036 | 0.002949 | uA | extracted core |  |
| Top of the P pair's input range | input_p_pair_top | at least 1.65 | 1.69 | 2.073 | 2.437 | V | schematic parts |  |
| Bottom of the N pair's input range | input_n_pair_bottom | at most 1.35 | 1.038 | 1.065 | 1.104 | V | schematic parts |  |
| N pair's tail current over its Gm | input_n_itail_gm | at least 0.2 | 0.2047 | 0.2786 | 0.3543 | V | schematic parts |  |
| P pair's tail current over its Gm | input_p_itail_gm | at least 0.2 | 0.2294 | 0.302 | 0.3785 | V | schematic parts |  |
| Output source current, 150 mV from VDD | output_source_drive | at least 285 | 638.5 | 878 | 1273 | uA | schematic parts |  |
| Output sink current, 150 mV from VSS | output_sink_drive | at least 285 | 824.9 | 1226 | 1899 | uA | schematic parts |  |
| Trim DAC supply current | dac_supply | at most 0.5 | 0.2482 | 0.2505 | 0.255 | uA | schematic |  |
| Bias operating point against power-up | bias_zero_state | at most 1 | 1.829e-05 | 3.328e-05 | 3.918e-05 | % | extracted core |  |
| Floating PMOS line parked, distance from VDD | bias_parks_vfp | at most 50 | 0.0003246 | 0.0009167 | 0.001533 | mV | extracted core |  |
| Floating NMOS line parked, distance from VSS | bias_parks_vfn | at most 50 | 5.208e-05 | 8.685e-05 | 0.0001361 | mV | extracted core |  |
| Least share of each floating-source half | floating_share | at least 30 | 36.02 | 38.83 | 38.83 | % | schematic parts |  |
| Least saturation margin of the replica lines | replica_headroom | at least 0.1 | 0.2967 | 0.8922 | 1.437 | V | schematic parts |  |
| VDD rejection at DC over mismatch | psrr_vdd_dc_mismatch | at least 60 | 69.21 | 79.81 | 117.9 | dB | extracted core | 30 samples at ss_cold, typ the median, INP 1.5 V |
| VSS rejection at DC over mismatch | psrr_vss_dc_mismatch | at least 60 | 78.38 | 92.77 | 123.2 | dB | extracted core | 30 samples at ss_cold, typ the median, INP 1.5 V |
| Output stage idle current, INP 0.25 V | output_idle_in025 | at least 5, at most 20 | 5.972 | 8.991 | 13.12 | uA | extracted core |  |
| Output stage idle current, INP 2.75 V | output_idle_in275 | at least 5, at most 20 | 6.013 | 9.074 | 13.6 | uA | extracted core |  |
| Output stage idle current over mismatch | output_idle_mismatch | at least 5, at most 20 | 5.851 | 10.02 | 11.24 | uA | extracted core | 30 samples at tt and 30 samples at ss_cold, typ the median at tt |
| Output kick from a 100 mV, 20 ns supply edge | supply_edge | at most 60 | 43.06 | 50.62 | 53.86 | mV | extracted core |  |
| Recovery from a supply edge to 1 mV | supply_edge_recovery | at most 1 | 0.4395 | 0.6242 | 0.9595 | us | extracted core |  |
| Output overshoot at enable | enable_overshoot | at most 10 | 0.9139 | 1.699 | 3.104 | mV | extracted core | INP 1.5 V from power-up (VDD ramps of 10 us and 1 ms) and a first enable, re-enable at INP 2.75 V |
| Bias lines past a rail at EN edges | enable_rail_excursion | at most 300 | 161 | 169.5 | 172.8 | mV | extracted core |  |
| Output noise, 1 Hz to 100 MHz, INP 1.5 V | output_noise | at most 300 | 407.4 | 432.1 | 460.6 | uV | extracted core |  |
| Short-circuit current, OUT to VSS | short_source | at least 2, at most 5 | 2.928 | 3.274 | 3.728 | mA | extracted core |  |
| Short-circuit current, OUT to VDD | short_sink | at least 2, at most 5 | 2.806 | 3.157 | 3.612 | mA | extracted core |  |
| Recovery from a short to 1 mV | short_recovery | at most 5 | 0.9961 | 1.619 | 2.537 | us | extracted core |  |
| Gain margin, every passive load of the set | load_gain_margin | at least 6 | 3.841 | 4.535 | 4.882 | dB | extracted core |  |
| Phase margin, every passive load of the set | load_phase_margin | at least 45 | 21.72 | 27.75 | 32.04 | deg | extracted core |  |
| Settling time, 2.5 V step, 5 pF and 100 kohm on OUT | light_settling | at most 5 | 0.9229 | 1.377 | 2.187 | us | extracted core |  |

The model's figures beside the transistors' own (model / transistors), printed by the model
bench of the same run at each corner (its temperature is the corner's: the trim step at
ss_cold is at -40 C). The model takes its parameters from block runs at the corner (the loop's
gain from INP, VDD and VSS with the loop broken at INN; the input pairs' tails, Gm and
degeneration; the Miller capacitors as drawn; the tail nodes' capacitance on a 3 V/us ramp;
.noise), never from the transistors' step. Supply rejection is the feedback equation
|1 + A| / |A_s| on the open-loop gains, so it repeats the closed loop's figure; the architecture's
first-order estimate 20 log10(2 f_u / 100 kHz), f_u at 1.5 V, gives 32.09 dB at tt and 30.25 to
34.14 dB over the corners, against the transistors' 32.34 and 30.30 to 34.65 dB (VDD). The
transistors' slew rates are taken on the settle bench's levels; on the falling edge with both
pairs on (2.25 to 1.75 V) the P pair's tail node is still discharging into the Miller
capacitors, which the model puts in as a head start, not as a rate. On the rising edge the
redrawn core slews faster than the tails over the Miller capacitors, which the model does not
know, so at ff_cold the model's rising edge (its worse one) is 17.3% slower than the
transistors' worse edge (row model_settling, pending). Noise is an estimate from .noise (below).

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

## Trimming a part

The offset is trimmed once per part, at one point: the buffer as a follower (INN tied to OUT
at the pin), INP at 1.5 V, 27 C, VDD 3.3 V, the specification's load on OUT (300 ohm in
series with 50 pF, and 10 kohm, both to ground). The offset is V(OUT) - V(INP); the code goes
on T5..T0, T5 the most significant bit. The offset rises with the code, by 0.433 mV a code on a
nominal part at tt (0.396 to 0.473 mV over 30 mismatch samples). trim/procedure.py is the
procedure as code; it runs on any callable that measures the offset at a code, so the same
steps serve a bench instrument.

1. Measure the offset at codes 16 and 47.
2. Solve the line through the two points for zero offset: slope = (vos(47) - vos(16)) / 31,
   ideal code c0 = 16 - vos(16) / slope. A slope that is negative, or under 0.105 mV a code
   (a quarter of the step measured on the first drawn core), means the DAC is not acting:
   stop, the part is not trimmed.
3. Round c0 to the nearest code (halves round up) and clamp it to 0..63.
4. Measure the offset at that code and at each neighbour, and keep the code of least |offset|
   (a tie goes to the code nearer c0). Write that code to T5..T0.

What the result holds to:
- On the line, the rounded code leaves at most half a step, 0.22 mV at tt. The last step
  compares measured values, so an error e in the offset measurement can add up to 2e.
- Over the 30 mismatch samples of the sign-off run (tt, extracted core) the trimmed offset
  was -0.229 to +0.186 mV against the +-0.5 mV limit (row offset_trimmed).
- The code is found at 1.5 V and 27 C and then kept, so the offset is larger elsewhere: over
  INP 0.25 to 2.75 V it stayed within ±3.95 mV (row offset_trimmed_cm; the curve below), and
  at -40 C and 85 C within ±1.29 mV (row offset_trimmed_temp). One DAC trims both input pairs
  where both conduct; at the ends of the input range one pair acts alone, with its own offset.
- The DAC moves the offset at least 12.48 mV each way from its balanced point over those
  samples (row trim_range: 13.63 mV on the nominal part). A part whose zero lies outside that range is set to code 0 or 63 and reported
  as clamped, with its residual slope x (code - c0); none of the 30 samples was.

## Long records from the model

Records that CI does not run, made by the model (model/records.py, `make datasheet`) and
labelled so.

The model's record of the output error across the input range, at tt: the offset left after the
trim at 1.5 V (3 sigma, Pelgrom from the drawn core's device areas with the kit's mismatch
coefficients, each term weighted by its transconductance at that level), the untrimmed offset,
and the systematic error of the loop's finite gain, V_in / (1 + A_0). The trim removes every
term at 1.5 V and, being a current, every term whose current does not change with the level
(the summing mirrors, the DAC); what is left away from 1.5 V is the pairs' own offsets as their
weights change: 4.44 mV (3 sigma) at 0.25 V, against at most 3.95 mV by magnitude over the 30
transistor samples of the sign-off run. Untrimmed, the model gives 2.69 mV sigma at 1.5 V, against 2.64 mV
over CI's 30 samples. The loop's gain error is at most 0.047 mV.

![model: output error across the input range](fig_model_error.png)

The noise at OUT, an estimate from a small-signal .noise analysis of the follower at 1.5 V with
the specification's load (ngspice's devices are silent in transient), with the input source's
5 kohm taken out through the follower's gain: 434 uV rms from 1 Hz to 100 MHz at tt, 229 nV/rtHz
at 1 kHz, 131 at 100 kHz, 141 at 1 MHz and 162 nV/rtHz at 5 MHz. The spectrum is flat to about
5 MHz: the summing nodes' noise reaches OUT through the Miller capacitors up to the
non-dominant poles, so a band cut at 1 MHz would hold only a small part of it. The cascode
lines' bias legs and the summing mirrors give most of it (`make noise-table` at tt: 301 and
251 uV of 423 uV on the schematic parts). The core's poly resistors give 23% of the rms; the
kit's res_high_po is a noisy resistor in .noise, which the model bench and the noise bench
check at every corner. The row output_noise (300 uV) is not met: 407 to 461 uV over the corners.

![model: noise at OUT](fig_noise.png)

Both records: `signoff sim doc/datasheet.toml model_records --corner tt` (model/records.py) at
commit 1e0e0eb, run by `make datasheet`; the noise figures over the corners from the noise bench
of the sign-off run.

## Loads, shorts and noise

The buffer is characterised with the specification's load. Beside it, the loads bench reads the
loop gain at INP 0.25, 1.5 and 2.75 V for a set of passive loads that a pin meets: open; 5, 20
and 50 pF straight on OUT, each alone, with 100 kohm and with 5 kohm; 50 pF, 200 pF and 1 nF
through 300 ohm with 10 kohm. It takes the gain margin at every -180 degree crossing from
10 Hz to 1 GHz and the phase margin at every 0 dB crossing. Every load but 20 and 50 pF straight
on OUT keeps at least 6.1 dB and 51.5 degrees at every corner. With 50 pF straight on OUT the
phase margin is 21.7 (ff_cold) to 32.0 degrees (ss_hot) and the gain margin 3.8 to 4.9 dB; with
20 pF straight on OUT, 44.3 degrees and 5.7 dB at ff_cold. Such a load rings on a step: put at
least 300 ohm in series with a capacitance of 20 pF or more. With 5 pF and 100 kohm straight on
OUT the full-scale step settles to 1 mV in 0.92 to 2.19 us (row light_settling).

OUT may be shorted to either rail. A sensed copy of each output device limits the current:
2.93 to 3.73 mA into a short to VSS (INP 2.75 V) and 2.81 to 3.61 mA from a short to VDD
(INP 0.25 V), over the corners, with a peak of about 5 to 7 mA in the first nanoseconds. After
the short OUT is back within 1 mV in at most 2.54 us. The limit does not act on the
specification's load: MP's and MN's peak currents on the settling step are at most 0.83 mA.

<!-- the figures in this section: the sign-off run of commit 7ffce5e (loads, settle_light,
short, settle and noise benches at the five corners, extracted core) -->

## Curves

All at tt on the extracted core, drawn by doc/datasheet_plots.py (`make datasheet`) from the
runs that each figure's footnote names.

Settling of the full-scale step, both edges (the settle bench's step):

![step response](fig_step.png)

Loop gain of the follower at INP 0.25, 1.5 and 2.75 V (the stability bench's probe):

![loop gain](fig_loop_gain.png)

Rejection of each supply rail against frequency, follower at 1.5 V:

![supply rejection](fig_psrr.png)

Supply rejection is measured at INP 1.5 V. Toward either end of the input range it is lower,
and at 100 kHz it misses the 30 dB stretch row, because one input pair works alone there and
the loop's unity-gain frequency, which sets the rejection at 100 kHz, falls well below its value
at 1.5 V.

Trimmed offset against input level over the 30 mismatch samples (trim at 1.5 V, 27 C):

![trimmed offset](fig_offset_cm.png)

A 100 mV, 20 ns edge on either rail, follower at 1.5 V:

![supply edge](fig_supply_edge.png)

## What these figures do not cover

- Noise is an estimate from a small-signal .noise analysis at 1.5 V: ngspice's devices are
  silent in transient, and the kit gives a fully-on g5v0d10v5 NMOS negative thermal noise, so
  the seven logic inverters' NMOS (enable and trim-bit inverters) are left out of the total,
  and the noise bench checks that each device it leaves out is a logic device.
- Offset over mismatch is sampled at tt (30 samples in CI, 200 by `make offset-200`); the
  supply rejection over mismatch at ss_cold.
- Steps other than 0.25 to 2.75 V, loads outside the loads bench's set (its loop gain only, and
  one step with 5 pF and 100 kohm), shorts at other input levels or held past 5 us, and supply or
  input ranges outside the table above were not run.
