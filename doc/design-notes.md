# ENSIGN-DRIVE design notes

Each design failure met while building the first circuit: what was seen, the cause, the fix,
and the run that shows it. Runs named `signoff sim ... BENCH --corner C` were made with
`signoff sim signoff/ensign_drive.toml BENCH --corner C` on the schematic (kind models,
estimated wire loads); "first-cut development runs" were plain ngspice runs of earlier drafts
whose logs were not kept.

## Start-up device longer than the kit allows
- Seen: the first start-up pull-up, one PMOS of L = 40 um, was refused by the models (no
  bin above L = 20 um for g5v0d10v5). First-cut development runs.
- Cause: the kit's binned models stop at L = 20 um.
- Fix: two W = 0.42 L = 20 devices in series (XMSU2, XMSU3 in ed_bias); the pull-up stays a
  few hundred nA, weaker than the nb-unit pull-down once the loop runs.
- Shows it: every bench now loads ed_bias; startup bench, all four cases, in the whole
  sign-off run of commit a5a7d40 (2026-12-24): t_start_us = 2.93 us at tt (case c), 3.46 us
  worst (ss_hot).

## Quiescent current twice the budget
- Seen: about 50 uA at tt in the first draft, against the 32 uA budget of the architecture.
  First-cut development runs.
- Cause: the replica stacks that make vfn and vfp ran at 3 to 4 uA each, and the output stage's
  idle current follows the square of the replica current (translinear loop).
- Fix: the replica stacks at 2 uA (two bias units each), the floating source and the
  class-AB driver in unit fingers (2 : 1), so the output idles near 10 uA.
- Shows it: sign-off run of commit a5a7d40: iq_ua = 31.97 uA, iout_ua = 10.5 uA at tt.

## Beta-multiplier current low
- Seen: 0.64 uA at tt against the 1 uA design. First-cut development runs.
- Cause: RB sized from a square-law estimate; the nb unit runs in moderate inversion, where
  1/gm is larger than the estimate.
- Fix: RB = res_high_po W = 1 L = 220 (about 70.9 kohm): 0.95 uA at tt, 0.69 uA at ss_cold,
  1.11 uA at ss_hot.
- Shows it: `signoff sim ... startup --corner tt` prints ibias_final_ua_* = 0.946;
  blk_bias prints ib_ua = 0.98 uA at tt from the diode's own current.

## Output idle current under its budget at ss_cold
- Seen: iout_ua = 4.74 uA at ss_cold with MP of 10 fingers and MN of 4, under the 5 to 20 uA
  budget of the architecture (design review R7); 8.2 uA at tt, 13.1 uA at ff_hot.
  `signoff sim ... iq --corner ss_cold`.
- Cause: the ratio of output fingers to replica fingers (5 and 4) put tt at 8 uA, too close
  to the floor once ss_cold takes 0.58 of it.
- Fix: MP 12 fingers (6 x its two replica fingers), MN 5 fingers (5 x its one). Cost: Iq at
  tt rose from 29.2 to 31.0 uA, so the 30 uA stretch row is now missed (the 60 uA row holds;
  with the later headroom fix Iq is 31.97 uA, just inside the 32 uA budget).
- Shows it: row output_idle in the sign-off run of commit a5a7d40: 10.5 (tt), 6.05
  (ss_cold), 17.0 uA (ff_hot).

## A cascode almost cuts off at the falling input edge (design review R4)
- Seen: the left PMOS cascode's current falls to 0.5 nA for about 20 ns at the falling edge
  of the full-scale step, tt; while slewing afterwards, no cascode falls below 0.2 uA.
  `signoff sim ... settle --corner tt` (icas_edge_min_ua, icas_min_ua); after the headroom
  fix below: 8 nA across the edge, 0.24 uA while slewing at tt, 0.023 uA at ff_cold.
- Cause: the 20 ns input edge turns the N pair's INP device off; its gate-source capacitance
  pulls the pair's tail down for one edge time, and the INN device briefly draws 4.8 uA of
  the 5 uA folding source.
- Fix: none needed for settling (it recovers within the edge); the settle bench prints the
  slewing minimum and the edge minimum apart, so the first stays the R4 figure.

## OUT misses INP by 1.08 mV at ff_hot: cascodes out of headroom
- Seen: function bench at ff_hot: |OUT - INP| = 1.08 mV at the end of the 0.25 V levels
  (0.55 mV at 0.75 V), so no settling figure (the rule of the function and settle benches);
  loop gain at 10 Hz 49 dB at INP = 0.25 V (67 dB at tt, against the 80 dB budget).
  `signoff sim ... function --corner ff_hot`, `... stability --corner ff_hot`.
- Cause: at ff_hot the output devices' low thresholds put GP at VDD - 0.75 V and GN at 0.63 V.
  The PMOS cascodes (W/L 8) were in triode (Vsd 0.22 V against Vsd,sat 0.23 V) and the NMOS
  cascodes 91 mV above their knee (gds 4.3 uS), over mirrors of Vds,sat 0.33 V: the first
  stage's output resistance fell to ~12 Mohm and a 35 mV move of GP cost 0.9 mV at the input.
  Read from an operating point of the follower at each corner, device by device (Vds against
  Vds,sat); widening only the PMOS cascodes left the error at 0.91 mV, so the NMOS side was the
  larger part.
- Fix: pb units W=12 L=8 (Vsd,sat ~0.25 V, tails and folding sources), PMOS and NMOS cascodes
  W=24 L=1, summing mirrors 3 x W=12 L=8 a side, pc diode W=2 L=8, nc diode W=1.4 L=10; the
  five corners' operating points then leave >= 80 mV over every knee in the summing branches.
- Shows it: `signoff sim ... function --corner C` for the five corners: track_err_mv 0.21 to
  0.30 mV, settle_us 2.5 to 3.6 us; stability at tt: a10_db_in025 = 77 dB (still 3 dB under
  the 80 dB budget at 0.25 V; 98 dB at 1.5 V, 92 dB at 2.75 V).

## Trim step off its design value (design review R9)
- Seen: with the idac diode of 55 fingers (I_u = 4.3 nA, sized for Gm = 26 uS) the step was
  0.434 mV at tt and 0.43 to 0.47 mV over two mismatch samples, range 13.7 mV.
  `signoff sim ... offset --corner tt --samples 0` and `--samples 2`.
- Cause: the pairs' Gm at 1.5 V is about 20 uS, not 26 uS: the degeneration takes more of the
  pairs' gm than the first estimate allowed.
- Tried: 72 fingers (I_u = 3.3 nA): step 0.339 mV, range 10.66 mV at tt, the plan's value,
  but only 6.6% above the 10 mV row, while the two samples already spread the step by 8%.
- Fix: 60 fingers (I_u = 4.0 nA), and mult=60 beside m=60: the kit scales a device's
  mismatch by its mult parameter, not by m, so m=55 alone had given the diode the mismatch of
  one 5 um2 finger (a 7.9% spread of I_u over five samples of blk_trim). Sign-off run of
  commit a5a7d40: step 0.412 mV, range 12.97 mV at tt; least range over 30 samples 11.77 mV,
  over 200 samples 11.46 mV (`make offset-200`). The range row is binding, the step is
  printed; the coarser step costs at most 0.2 mV of quantisation against the 0.5 mV row.

## Bench faults
- The function bench measured the last level's final value at the last time point, where
  ngspice's `meas find at=` fails; the transient now runs 0.2 us past the last level.
- `alterparam a=1 b=2` on one line sets only a; the startup bench sets one parameter a line.
- The iq bench's sum of MN's fingers lacked a `+` before the fifth finger, so iout_ua read
  about 10% low (9.48 uA at tt against 10.54 uA at the pins in blk_output); fixed before the
  first whole run.
- blk_trim's turn-on transient started from an operating point with every unit off, which
  ngspice reached only by its transient fallback (the stacks' inner nodes float); it now
  starts enabled, parks for 10 us and is timed from the second enable.
