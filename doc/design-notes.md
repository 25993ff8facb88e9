# ENSIGN-DRIVE design notes

Each design failure met while building the circuit: what was seen, the cause, the fix, and
the run that shows it. Runs named `signoff sim ... BENCH --corner C` were made with
`signoff sim signoff/ensign_drive.toml BENCH --corner C` at the commit named: on the schematic
(kit models, estimated wire loads) up to commit 81c6264, and from "The drawn core" on with
ed_core drawn and extracted; "first-cut development runs" were plain ngspice runs of earlier
drafts whose logs were not kept. The first sections are the first circuit's; the sections
from "The floating source set nothing" on are the second circuit's, the technique as the
architecture plans it; the sections from "The drawn core" on are the drawn core's.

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
- Fix: none needed for settling (it recovers within the edge); the settle bench printed the
  slewing minimum and the edge minimum apart, so the first stayed the R4 figure. Both moved
  to the block bench blk_slew in the second circuit (the settle bench reads no device now).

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
- The offset bench's input walk (each input level's operating point held against a power-up
  transient): `meas avg ... to=T` ran on to the next time point after T, 24.002 us for 24 us,
  inside the next level's 20 ns edge; each edge now waits one print step after its window.
- ngspice run on a sign-off deck by hand, without the tool's .spiceinit (`ngbehavior=hsa`),
  gave offsets about 2% apart at ss_cold (tt agreed); hand runs point SPICE_USERINIT_DIR at the
  run folder's spice/ folder.
- The model bench's .noise first aborted ("Noise input source vin has no AC value"): the
  input source needs an AC magnitude for the input-referred spectrum; it is set just before
  .noise, after the two supply-rejection runs, which need it at zero.

## The floating source set nothing (design review R14)
- Seen: in the first circuit the top of the summing circuit was fixed folding sources, so the
  left branch carried the folding current less the N pair's share, whatever the floating
  source did: its NMOS half carried about 2%, and halving it left the output idle current at
  10.54 uA (tt). The idle current followed the input level instead: 3.87 uA at ss_cold with
  INP and the 10 kohm return at 0.25 V, under the 5 uA floor (design review R14).
- Cause: the idle current was set by a translinear loop through the replicas in ed_bias, not
  by the floating source; nothing in the branch was defined by the source's W/L.
- Fix: the technique as planned. Two low-voltage cascoded mirrors of long-L devices (10 units
  W=12 L=8 a side) take their inputs in the left branch, so the floating source (6 NMOS and
  6 PMOS unit fingers W=4 L=1 on vfn and vfp) defines the branch current I_L with both halves
  on, and the mirrors copy it to the right branch. The class-AB driver (16 NMOS, 8 PMOS unit
  fingers) carries I_L on its own lines van and vap and places GP and GN; each pair of lines
  comes from its own replica stacks in ed_bias, so the finger ratios set the idle current:
  Vgs(MN, I_q/10) + Vgs(MDN, I_DN/16) = 2 Vgs(one finger, 0.5 uA), and the same on the PMOS
  side (MP 24 fingers, MDP 8, replicas 2 and 1 fingers). The floating PMOS halves sit in an
  n-well tied to their source FLT and their replica in one tied to its diode node (R20).
- Shows it: the tables below, from the whole sign-off run of commit 81c6264 (iq bench:
  iout_ua, iout_ua_in025, iout_ua_in275; blk_input: floating_share_*_pct_cm*, branch_ua_cm*).

Output idle current (uA), INP = OUT with the 10 kohm returned there (rows output_idle,
output_idle_in025, output_idle_in275: 5 to 20 uA):

| corner | INP 0.25 V | INP 1.5 V | INP 2.75 V |
|---|---|---|---|
| tt (3.3 V, 27 C) | 9.32 | 10.25 | 9.30 |
| ss_cold (3.0 V, -40 C) | 5.95 | 6.56 | 5.89 |
| ss_hot (3.0 V, 85 C) | 9.15 | 10.03 | 8.99 |
| ff_cold (3.6 V, -40 C) | 9.14 | 10.07 | 9.18 |
| ff_hot (3.6 V, 85 C) | 13.79 | 15.16 | 14.18 |

Each half of the floating source as a share of the branch current I_L (%), and I_L (uA), at
INP 0.25, 1.5 and 2.75 V (row floating_share: each half at least 30%):

| corner | 0.25 V: N / P, I_L | 1.5 V: N / P, I_L | 2.75 V: N / P, I_L | I_L / largest tail at 1.5 V |
|---|---|---|---|---|
| tt | 39.1 / 60.9, 4.30 | 49.9 / 50.1, 3.88 | 60.9 / 39.1, 4.35 | 1.30 |
| ss_cold | 42.5 / 57.5, 2.70 | 53.6 / 46.4, 2.45 | 64.1 / 35.9, 2.76 | 1.25 |
| ss_hot | 38.6 / 61.4, 4.31 | 48.9 / 51.1, 3.90 | 59.7 / 40.3, 4.36 | 1.32 |
| ff_cold | 40.5 / 59.5, 4.07 | 52.0 / 48.0, 3.66 | 63.1 / 36.9, 4.12 | 1.28 |
| ff_hot | 36.7 / 63.3, 6.39 | 47.6 / 52.4, 5.75 | 55.6 / 44.4, 6.20 | 1.33 |

The loop's equation against a run that scales the floating source. Differentiating the NMOS
loop, with van fixed by its replica and the driver's source at GN, which moves with the idle
current:

    d ln I_q = -(gm/Id)_MN / ((gm + gmbs)/Id)_MDN x d ln I_DN = -k_n d ln I_DN

and the same on the PMOS side (k_p). With I_DN + I_DP = I_L, the idle current moves as
I_q ~ I_L^-k with k = I_L / (I_DN / k_n + I_DP / k_p). The floating source's fingers were
given W = 2, 4 (the design) and 8 um in copies of the project, and blk_input was run on each
(`signoff sim ... blk_input --corner tt` at commit f09c09d, the copies differing only in
XMFN1-6 and XMFP1-6; the bench prints I_L, I_DN, I_DP, MN's idle current and gm/Id at the
idle operating point, INP 1.5 V). At W = 4 um: I_DN 2.288, I_DP 1.591 uA, (gm/Id) 17.29 (MN)
and 17.44 (MP), (gm + gmbs)/Id 25.53 (MDN) and 25.34 (MDP) per volt, so k_n = 0.677,
k_p = 0.688 and k = 0.68.

| floating fingers | I_L (uA) | idle, predicted from I_L (uA) | idle, simulated (uA) |
|---|---|---|---|
| W = 2 um | 2.974 | 10.19 x (2.974/3.879)^-0.68 = 12.21 | 12.17 |
| W = 4 um (design) | 3.879 | - | 10.19 |
| W = 8 um | 4.831 | 10.19 x (4.831/3.879)^-0.68 = 8.77 | 8.77 |

Without the driver's body effect (gm/Id alone, k = 0.86) the prediction would be 12.8 and
8.4 uA, and the weak-inversion form (I_q I_D = constant, k = 1) 13.3 and 8.2 uA: the driver
sits one gate-source voltage above the rail, and its threshold moves with GN and GP. The
branch current itself grows less than the fingers (x0.77 and x1.25 for x0.5 and x2), because
the summing mirrors' gate voltages rise with I_L in the same loop. At W = 2 um the NMOS half's
share fell to 26.7% at INP 0.25 V, under the 30% row: the design's W = 4 um keeps 39%.

No zero-current state: every start-up case ends with the bias at its final value (startup
bench, ibias_final_ua_*, whole sign-off run of commit 81c6264):

| corner | a1 | a2 | b | c | d | t_start_us |
|---|---|---|---|---|---|---|
| tt | 0.965 | 0.965 | 0.965 | 0.965 | 0.965 | 2.46 |
| ss_cold | 0.699 | 0.699 | 0.699 | 0.699 | 0.699 | 2.08 |
| ss_hot | 1.125 | 1.125 | 1.125 | 1.125 | 1.125 | 3.32 |
| ff_cold | 0.769 | 0.769 | 0.769 | 0.769 | 0.769 | 1.56 |
| ff_hot | 1.244 | 1.244 | 1.244 | 1.244 | 1.244 | 1.93 |

## Cascodes off for under 0.1 us at each input edge (design review R4)
- Seen: blk_slew at the five corners (`signoff sim ... blk_slew --corner C`, commit 81c6264
  with the off-time figure added, 2026-12-25): at each 20 ns input edge one summing-branch
  cascode falls to nearly zero (icas_edge_min_ua from 5 fA at ff_cold to 0.6 nA at ss_hot;
  the first circuit had 8 nA at tt), and the least current over the 10 us after each edge is
  set by the same dip. The cascodes stay under 0.1 uA for at most 0.089 us after an edge
  (icas_off_us: 0.068 us tt, 0.089 ss_cold, 0.064 ss_hot, 0.084 ff_cold, 0.052 ff_hot); the
  longest is an NMOS cascode's (XMNCL on the rising edge, XMNCR on the falling one), and at
  the cold corners the PMOS cascodes dip too, for at most 0.016 us.
- Cause: read from the tt waveforms of the same deck: the pairs steer within the edge, and the
  summing mirrors' gate node FLB has to move (45 mV within 30 ns on the rising edge) before the
  floating source and the bottom mirror carry the new split; for that time the cascode on the
  side that lost its pair current carries almost nothing. From 0.15 us after the edge on, every
  cascode carries at least 2.9 uA while OUT slews (tt).
- Tried: the floating source at 8 um fingers (I_L 4.83 uA, the W/L run above): the least
  current rose only to 48 nA at tt, and Iq to 30.3 uA, over the stretch; not kept.
- Fix: none. The recovery that R4 warns of (0.5 us at ss_cold) is under 0.1 us here, and
  settling meets its row with room at every corner (at most 2.15 us, ss_cold). The branch
  current meets the plan's 1.25 times the largest tail at every corner (table above).

## Replica legs of half a unit ran 17% low
- Seen: the new replica stacks in ed_bias at 0.5 uA, first drawn with half-width unit
  devices as their sources and sinks, carried 17% less than half a unit at ss_cold. First-cut
  development runs of blk_bias, logs not kept.
- Cause: the narrow-width effect of the kit's models: the half-width device has a higher
  threshold than the W = 4 unit, so it carries less than half the unit's current.
- Fix: each half unit is two unit devices in series (XMPCS1/2, XMNCS1/2, XMVN1/2, XMVP1/2,
  XMVAN1/2, XMVAP1/2): the unit's width, half its current.
- Shows it: blk_bias prints each line and its sink's saturation margin; row replica_headroom.

## The output idle current moved with the input level at L = 0.5
- Seen: with the output and driver fingers at L = 0.5 um, the idle current fell by about 35%
  from OUT = 1.5 V to 0.25 V. First-cut development runs, logs not kept.
- Cause: drain-induced barrier lowering: MN's and MP's thresholds follow their Vds (OUT), and
  the replica fingers that set the loop sit at another Vds, so the translinear loop does not
  cancel it.
- Fix: every finger of the class-AB loops at L = 1 um (MP, MN, MDN, MDP, their replicas).
- Shows it: rows output_idle_in025 and output_idle_in275 (table above).

## Summing mirrors short of headroom at ss_cold
- Seen: the top summing mirror's output units had Vsd 0.17 V at ss_cold with the first-cut
  cascode-gate diodes (pc W=1 L=8, nc W=0.7 L=10 at 0.5 uA). Development operating points of
  the follower, logs not kept.
- Cause: the new mirrors of long-L units need Vds,sat near 0.25 V; the diodes' densities had
  been carried over from the first circuit's 1 uA legs.
- Fix: pc diode W=0.7 L=10 and nc diode W=0.6 L=12, which put SPL/SPR and SNL/SNR over the
  mirrors' knees at ss_cold.
- Shows it: rows tracking_corners and function_tt at every corner; blk_input prints the
  node voltages at 1.5 V (v_spl_cm150, v_snl_cm150 and the others).

## The vfp replica stack did not fit at ss_cold (design review R20)
- Seen: with its well at VDD the floating PMOS replica's stack needed 3.02 V at ss -40 C
  (body effect) and the PMOS half carried 15% of the branch (design review R20).
- Fix: the floating PMOS halves in an n-well on FLT, their replica (XMRFP) in one on its own
  diode node xvp, with the wells' junctions in the schematic (Cwell_flt, Cwell_xvp).
- Shows it: row replica_headroom (each sink at least 0.1 V over its knee) and blk_bias's
  vfp/vap/vfn/van_rail_v: whole sign-off run of commit 81c6264, least margin 0.306 V (vap's sink,
  ss_cold); at ss_cold vfp sits 0.589 V and vap 0.401 V above VSS, vfn 0.916 V and van 0.947 V
  below VDD.

## The start-up pull overshot the bias on every EN rise
- Seen: with the start-up device XMST at W=1 L=1, pb was pulled to 0.8 V at each EN rise, the
  bias current rose to 6.7 times its final value and OUT overshot its level by 17 mV (tt,
  startup case d). Development runs of the startup bench (`signoff sim ... startup`), logs
  not kept.
- Fix: XMST at W=0.42 L=20: the surge fell to 1.75 uA and the overshoot to 5 mV (tt).

## The full-scale step overshot at ff_hot
- Seen: with 0.98 pF Miller capacitors and no zero resistor, the 2.5 V step overshot 15.7 mV
  at ff_hot, and with it startup case d (row enable_overshoot, 10 mV). Development runs of
  the settle and startup benches.
- Tried: larger capacitors: 1.17 pF (24 x 24 um) gave 8.3 mV, but the supply-edge recovery
  rose to 1.21 us (row 1 us); 1.37 pF (26 um) slowed settling at ss_cold to 4.19 us and the
  recovery to 1.43 us. A zero resistor in series with 0.98 pF: 3, 10 and 30 kohm gave 12.6,
  6.7 and 0.28 mV.
- Fix: 0.66 pF (18 x 18 um) each with about 35 kohm (res_high_po W=1 L=110) in series, a
  zero near 7 MHz; it also raises f_u for the supply-rejection stretch rows (below).
- Note: the plan's Miller budget is 2-3 pF in all; the circuit has 1.3 pF. Settling, slew,
  phase margin (at least 67 deg) and the supply edge meet their rows with it, and f_u at 1.5 V
  rose over the plan's 1.6 MHz floor (1.77 MHz at ss_cold and ss_hot, where 0.98 pF gave
  1.2 MHz).

## Re-enable with the PMOS cascodes still off (design review R16)
- Seen: with SPR and SNR parked while EN is low, startup case d (INP 2.75 V, EN low for 2 us)
  overshot 86.7 mV at ss_cold, 267 mV at ff_cold and 15.7 mV at tt. Development runs of case
  d alone (the startup deck's case with its waveforms written out), on the circuit of commit
  f09c09d without XMSTC.
- Cause: the NMOS-side lines (nc, vfn, van) are sourced from pb, which the start-up pulls down
  first; the PMOS-side lines (pc, vfp, vap) are sunk from nb, which comes up last. For about
  0.1 us at ss_cold the NMOS cascodes and MDN were on while pc was still at VDD: nothing held
  GP up, it fell to 0.6 V, MP turned fully on and OUT rose 1.8 V in 50 ns, past the Miller
  path, which runs through the PMOS cascode.
- Tried: pc pulled to VSS by a weak device while ST is high: every corner under 7 mV in case d,
  but case b overshot 49.8 mV at ff_hot, where pc went to 0.8 V against its 1.95 V; the same
  pull on vfp and vap as well: 560 mV at ff_hot.
- Fix: pc joined to pb by a minimum switch while ST is high (XMSTC): pc comes down with pb
  and stops near its own level.
- Also: the beta multiplier's node rbs dipped 0.35 V under VSS at EN's fall; it is parked at
  VSS with the other lines (XMKRB). Row enable_rail_excursion (300 mV) holds the lines' worst
  excursion past a rail in cases b, c and d: 145.8 mV (ss_cold) to 206.6 mV (ff_hot), mostly
  at vfn.
- Shows it: rows enable_overshoot and enable_rail_excursion, whole sign-off run of commit
  81c6264: 6.7 mV worst (ff_hot, case c), 0.8 to 2.9 mV at the other corners.

## Supply edges (design review R15)
- Seen: a 100 mV, 20 ns edge on VDD moved OUT by 45 mV at tt in the first circuit, and the
  VSS edge by 53 mV (design review R15); their sum is about the edge's size.
- Cause: each Miller capacitor returns its rail to OUT through a summing node that follows
  that rail (SPR one gate-source voltage under pc, SNR over nc).
- Tried: the capacitors' size with a zero resistor: 20 x 20 um with about 30 kohm gave
  57.5 mV and 0.905 us back within 1 mV at ss_cold; 22 x 22 um (0.98 pF) with 30 kohm 60.7 mV
  and 1.12 us, missing both rows. Development runs of the supply_edge bench.
- Fix: equal capacitors of 18 x 18 um (about 0.66 pF) with 35 kohm: OUT moves at most
  54.9 mV (ss_cold) and is back within 1 mV in at most 0.82 us (ss_hot) over the five corners
  (whole sign-off run of commit 81c6264). At tt and INP 1.5 V the VDD edge kicks OUT 41.4 mV
  and the VSS edge 45.8 mV: balanced, and their sum still about the edge's size. A kick well
  under the edge's size would need the Miller capacitors returned to a node that follows
  neither rail; that was not tried.

## Light loads straight on OUT rang (design review R25)
- Seen: with 5 pF and 5 kohm straight on OUT at INP 1.5 V the loop gain peaked +2.2 dB near
  25 MHz (tt); least gain margin over the load set -1.30 dB tt, -5.28 dB ss_cold, +0.11 dB
  ss_hot, -1.18 dB ff_cold, +4.14 dB ff_hot, each with that load. The loads bench on the
  schematic, `signoff sim signoff/ensign_drive.toml loads --corner C --schematic`, on the
  circuits of commit b0be3f6.
- Cause: above 1/(2 pi Cc Rz) the Miller path is Rz alone. The output gate's and the load's
  capacitances then make two integrators in the output stage's own loop (OUT, Cc, Rz, summing
  node, cascode, GP, MP), a pair near sqrt(gm_MP / (Rz C_G C_L)) with little damping; the load's
  current raises gm_MP and the pair's Q.
- Tried (tt, INP 1.5 and 2.75 V, a reduced load set): Rz of 10 kohm gave 6.25 dB, 19 kohm
  1.73 dB, 51 kohm -1.43 dB, 80 kohm -0.80 dB; a smaller Rz also cost the 20 pF case phase
  (46 degrees at ff_cold with 6 kohm). Larger Miller capacitors raised the peak: 22 um -4.8 dB,
  26 um unstable.
- Fix: a 12 x 12 um MIM (about 0.30 pF) across each zero resistor, so the path is capacitive
  again above about 15 MHz. Every load but 50 pF straight on OUT then keeps at least 9.2 dB
  and 49.6 degrees at every corner and level (the loads bench at the five corners, schematic).
  Supply edge, PSRR at 100 kHz, settling and the phase margin row are unchanged within 0.5%
  or better; the enable overshoot at ff_hot fell from 6.19 to 4.57 mV.

## 50 pF straight on OUT: phase margin 25 to 38 degrees (rows load_phase_margin, load_gain_margin)
- Seen: with the bypass above, 50 pF straight on OUT at INP 1.5 V gives 32.5 degrees at tt,
  33.7 ss_cold, 37.8 ss_hot, 25.3 ff_cold, 27.7 ff_hot, and 5.70 dB of gain margin at ff_cold
  with 100 kohm beside it. The loads bench at the five corners, schematic.
- Cause: the output stage's second pole, about gm_out Cc / (C_G C_L) with the idle current's
  gm, falls to 2-3 MHz with 50 pF, next to f_u (2.1 to 2.8 MHz at INP 1.5 V). Their ratio goes
  as Cc^2 gm_out / (Gm1 C_G C_L); Cc is the only term in the compensation.
- Tried:
  1. Miller capacitors of 22 x 22 um (0.98 pF): 60.5 degrees at tt, but 20 x 20 um already
     leaves PSRR at 100 kHz at 29.16 dB (ss_hot) against the 30 dB stretch row.
  2. The zero resistor from 6 to 70 kohm, with the bypass (ff_cold): 27.0, 27.2, 25.3 (35 kohm)
     and 14.9 degrees; the zero does not act where the output stage's loop is under unity gain.
  3. Capacitors from VDD to SNR and from VSS to SPR (18 um), to cancel each rail's path through
     the Miller capacitors so that they could grow: PSRR at 100 kHz did not move (30.95 dB
     against 30.87 dB at ss_hot). Removed.
- Open: the rows miss at every corner. A fix needs a higher second pole outside the
  compensation: more idle current in MP and MN, less gate capacitance, or a larger input Gm
  with larger Miller capacitors.

## Stretch rows: quiescent current and supply rejection at 100 kHz
- Quiescent current (30 uA stretch, tt). Attempt 1: the class-AB driver at 16 and 8 fingers
  (the idle current from 11.1 to 10.3 uA at tt, the replica stacks at 0.5 uA): 29.8 uA at tt
  (`signoff sim ... iq --corner tt`, commit 5ac8d91): met. Per block, whole sign-off run of
  commit 81c6264, at tt: bias 5.87, input stage 13.42, output stage 10.26, DAC 0.25, in all
  29.80 uA, against the plan's recounted 30.0 uA (bias 5.5; input stage 14: the P tail 3, the
  top mirror 2 x 4 and the N tail's 3; output 10; DAC 0.5; design review R21). The bias block
  is 0.37 uA over its share and the input stage 0.58 uA under, with I_L at 3.88 uA.
- Supply rejection at 100 kHz (30 dB stretch, every corner), set by f_u at 1.5 V (design
  review R5). Attempt 1: 22 x 22 um (0.98 pF), no zero resistor: 29.7 dB at tt. Attempt 2:
  20 x 20 um with about 30 kohm: 29.3 dB at ss_cold. Attempt 3: 18 x 18 um (0.66 pF) with
  35 kohm: at least 30.98 dB (VDD, ss_hot) at every corner, whole sign-off run of commit
  81c6264: met. Development runs of the psrr bench, except the third's figures.

## Crossings of the corners
`make crossings` runs blk_bias, blk_input, blk_output, blk_trim, settle and stability at four
crossings the specification's ranges allow (crossings/ensign_drive.crossings.toml, outside
CI): ff 85 C 3.0 V (ff_hot_lowv), ss -40 C 3.6 V (ss_cold_highv), ss -40 C 3.0 V with low-R
and low-C passives (ss_cold_rclow), ff 85 C 3.6 V with high-R and high-C passives
(ff_hot_rchigh).
- Seen (first run, `make crossings` at commit f09c09d, 2026-12-25): input_p_pair_top missed at
  ss_cold_rclow, 1.626 V against 1.65 V; and blk_output printed no figure at ss_cold_highv.
- Cause: low-R passives raise the bias current (RB sets it: the nb diode carries 0.93 uA at
  ss_cold_rclow against 0.65 uA at ss_cold), so the P tail needs more Vsd and the P pair more
  Vsg: the pair turned off earlier. The blk_output case was the bench's: with EN low it held
  OUT at VDD through 1 mohm while its source instance X1 was still a follower asked for 0 V,
  so X1 sank its full current through the hold, and the hold's drop passed the 10 uV check.
- Fix: the P pair at W = 80 L = 2 (from 40): 1.658 V at ss_cold_rclow (W = 120 gave 1.676 V),
  and its offset contribution falls by 1/sqrt(2); the bench sets X1's input to the held level.
- Shows it: the second run, `make crossings CROSS_JOBS=4` at commit 7a5122f (2026-12-25): all
  24 runs passed, every row met. Each row's figure at each crossing:

| row | limit | ff_hot_lowv | ss_cold_highv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|
| input_p_pair_top | at least 1.65 V | 1.849 | 2.27 | 1.658 | 2.49 |
| input_n_pair_bottom | at most 1.35 V | 1.039 | 1.116 | 1.137 | 0.9933 |
| input_n_itail_gm | at least 0.2 V | 0.3473 | 0.211 | 0.2152 | 0.3327 |
| input_p_itail_gm | at least 0.2 V | 0.3709 | 0.2363 | 0.2433 | 0.3533 |
| floating_share | at least 30 % | 37.6 | 37.34 | 35 | 37.44 |
| phase_margin | at least 50 deg | 66.9 | 79.05 | 67.88 | 78.25 |
| settling | at most 5 us | 1.009 | 1.836 | 1.062 | 1.376 |
| dac_supply | at most 0.5 uA | 0.2523 | 0.2562 | 0.2482 | 0.255 |
| bias_zero_state | at most 1 % | 4.62e-06 | 6.102e-06 | 1.231e-06 | 3.987e-06 |
| bias_parks_vfp | at most 50 mV | 0.0008908 | 0.0005012 | 0.0005902 | 0.0007706 |
| bias_parks_vfn | at most 50 mV | 0.0001255 | 7.305e-05 | 8.28e-05 | 0.0001116 |
| replica_headroom | at least 0.1 V | 0.8576 | 0.8999 | 0.2598 | 1.526 |
| output_source_drive | at least 285 uA | 703.6 | 1165 | 907.3 | 875.7 |
| output_sink_drive | at least 285 uA | 894.8 | 1778 | 1410 | 1114 |
- On the drawn core: `make crossings CROSS_JOBS=3` at commit b36a349 (2026-12-25, the
  extracted core with the summing-node clamps): all 24 runs passed, every row met. The rows
  of blk_input and blk_output read the schematic parts and did not move; blk_bias's figures
  moved in the fourth digit or less; stability and settle, which simulate the extracted core:

| row | limit | ff_hot_lowv | ss_cold_highv | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|
| phase_margin | at least 50 deg | 67.97 | 79.83 | 68.27 | 78.86 |
| settling | at most 5 us | 1.09 | 1.909 | 1.121 | 1.513 |

- The startup bench, which `make crossings` does not run, alone at each crossing
  (`signoff sim -j 1 crossings/ensign_drive.crossings.toml startup --corner C`, commit
  b36a349's circuits, extracted core): enable_overshoot 6.09 mV (ff_hot_lowv), 0.61 mV
  (ss_cold_highv), 1.53 mV (ss_cold_rclow), 4.14 mV (ff_hot_rchigh); startup at most 2.44 us;
  enable_rail_excursion at most 141.7 mV.

## The drawn core
layout/draw_core.py draws ed_core (ed_input, ed_lines and ed_output) with klayout.db; `make
layout` writes build/layout/ed_core.gds, which is never committed. The kit's KLayout PCells need
a package that is not installed, so the script draws its own thick-oxide MOS strips, tap rings,
res_high_po segments and MIM capacitors from the kit's layer map and rules. The devices sit in
regions, each in a guard ring of its own (p+ on the substrate, or n+ in the region's n-well),
and the regions sit side by side in eleven bands, from the bottom. The replica stacks of
ed_lines are drawn beside the devices that they copy (design review R24):

| band | regions (ring net) | what is in them |
|---|---|---|
| 0 | drive_n (VSS), out_n (VSSO) | driver NMOS (14), the van replica (four driver fingers over four MN fingers), the parks of vfn and van, the start-up's switch on vfp / MN (10, dummies), MNOFF, MKSNR, the current limit's NMOS (sense copy of MN, threshold device, mirror into GN) |
| 1, 2 | mirror_n, mirror_n2 (VSS) | bottom summing mirror, MBL and MBR as 6 + 6 two-finger units W=10 L=8 in two rows, A B B A A B over B A A B B A (one centre across and up), a dummy at each row's ends; the vfn replica's mirror diode (W=12 L=8) |
| 3 | fold_n (VSS) | N tail (3 units), the replica stacks' nb sinks, NMOS cascodes, floating NMOS half (6) with its vfn replica (4) beside it, summing-node clamps (W=4 L=10) |
| 4 | pair_n (VSS) | N pair, two-finger units A B B A, a dummy at each end |
| 5 | degeneration (VSS), zero (VSSO) | RN1, RN2, RP1, RP2 as 8 x 9.25 um segments each, interleaved / RZP, RZN as 10 x 11 um, the limit's sense resistors RSP (18 x 9 um) and RSN (8 x 10.25 um) |
| 6 | pair_p (tp), float_p (FLT), float_r (xvp) | P pair, units A B B A A B B A in an n-well on tp / floating PMOS half (6) in an n-well on FLT (design review R20) / its vfp replica (4) in an n-well on its own source |
| 7, 8 | mirror_p, mirror_p2 (VDD) | top summing mirror, as the bottom one, and the vfp replica's mirror diode |
| 9 | fold_p (VDD) | P tail, the replica stacks' pb sources, PMOS cascodes |
| 10 | drive_p (VDD), out_p (VDDO) | driver PMOS (6), the vap replica (four driver fingers under eight MP fingers), the parks of vfp and vap / MP (24, dummies), MPOFF, MKSPR, the current limit's PMOS |

The two Miller capacitors (18 x 18 um) stand side by side right of bands 7 and 8, each with
its zero resistor's bypass (12 x 12 um) above it: the bypass's bottom plate meets the Miller
capacitor's top plate through a via3 array between them, and its top plate reaches its summing
node's column by a met4 strap. Every device finger is a unit of its schematic device (parallel
fingers merge in LVS; ratios are in finger counts). The output stage's devices and its
resistors sit on a substrate of their own, VSSO, marked with 81/53 over their rings, so that
extraction keeps VSSO apart from VSS. Routing is regular: each band has a channel of met2
tracks above its devices (drains, sources, resistor tops, the ring) and one below (gates,
resistor bottoms), one track a net; met1 stubs rise or fall from each terminal to its track;
each net that leaves its band has one met3 column, and each port's column runs to the top
edge, where it is labelled. The enable nets' columns (ENI, ENB, ST) keep 3 um from any other.
The output current's nets (OUT, VDDO, VSSO) are sized for the current limit's 5 mA at most
with the kit's average-current limits at a junction temperature of 90 C, from its technology
LEF (met1 and met2 2.8 mA/um, met3 6.8 mA/um, via1 0.29 mA and via2 0.48 mA a cut): 2 um met2
tracks and met3 columns, 0.7 um met1 on each device column (MN's drains carry 1 mA each), 2 x 2
via1 from each column to its track and 3 x 4 via2 to the column. The core is 170.7 x 281.6 um,
48,077 um2 against the 0.05 mm2 budget.

Its own configuration, signoff/ed_core.toml (kind analog, the locked limits of the drawn
core), runs the kit's KLayout deck and Magic's rules, LVS (Magic's extraction matched by
netgen), the extraction with capacitances, the row core_settling at tt, ss_cold and ff_hot
(the settle bench around the extracted core, with ed_bias and ed_trim as schematics), and
the layout fault (tests/faults/pair_finger_on_other_input.patch), which LVS catches. In the
CI run of commit 7ffce5e (the robust core) it ended SIGNOFF PASS: DRC, LVS and extraction
passed, core_settling read 1.37 us at tt, 2.24 us at ss_cold and 0.847 us at ff_hot (at most
5 us), and the fault was caught. The first drawn core (commit b36a349) had read 1.40, 2.23 and
0.876 us.

doc/ed_core_layout.png is the layout, drawn by layout/plot_layout.py (`make layout-picture`)
from the GDS that layout/draw_core.py builds.

## Drawing faults found by DRC and LVS
- LVS counted dummies whose gate sat on a rail and whose sides on a signal (the cascodes',
  the tail's and the pairs' end dummies) as devices the schematic lacks. Fix: every dummy has
  its gate on the net of both its sides, so that it is shorted whole and dropped.
- LVS found the degeneration resistors' far ends open: the script joined two resistor ends
  that lie side by side with a met1 jumper and gave that net no track, and the last segments
  of RN1 and RN2 (both on tn) and of RP1 and RP2 (tp) lie side by side. Fix: jumpers only for
  a resistor's own joints, named RESISTOR_K.
- LVS found SPRZ and SNRZ shorted to OUT: the zero resistors' columns ran up through the
  capacitors' bottom plates. Fix: the capacitors stand above the zero resistors' band.
- Magic's LU.2 (N diffusion within 15 um of a P tap) failed in a band that held the 26 um
  tall zero resistors beside 4 um MOS strips. Fix: the resistors in a band of their own.
- KLayout's m2.2: a 2 x 2 via2 array is wider than a 0.6 um rail track. Fix: arrays sized to
  their track.
- Seen in `signoff run signoff/ed_core.toml --only drc,lvs` while drawing (commit 6ff62f5 is
  the first that passes both); shows it: the CI run of commit b36a349.
- Redrawing the robust core (`signoff run signoff/ed_core.toml --only drc,lvs` while drawing,
  commits b0a8419 to 94fb358):
  - Magic's LU.2 and LU.3 (diffusion within 15 um of a tap) failed in the two bands that held
    the output devices once OUT, VDDO and VSSO had 2 um tracks: every region's ring spans its
    band's channels. Fix: the output devices, the drivers and their replicas in bands of their
    own, at the bottom and the top.
  - m1.2 between a 0.7 um device column and the next strip's column, then nsdm.1, psdm.1 and
    hvntm.2 in the wider gap. Fix: 0.1 um more room beside a wide end column, with the
    implants and hvntm drawn across it.
  - rpm.2 between resistors of different lengths in one region. Fix: resistors beside each
    other at the segments' own gap, so that their rpm and psdm merge.
  - m2.2 notches where a via1 pad and a via2 pad of one net sat 0.05 um apart on a 0.26 um
    track. Fix: tracks as tall as their slot (0.37 um, the via2 pad).
  - The script hung: a column pushed past a clash by exactly the space could, by rounding,
    clash again forever. Fix: past it by a hair more.
  - The core first came out 270.3 x 253.3 um (68,485 um2), its width set by the one-row
    summing mirrors. Fix: each mirror in two mirrored rows, the capacitors beside the bands
    that they overlap, shorter resistor segments: 48,077 um2.

## The parked core's operating point did not converge (blk_output)
- Seen: on the extracted core, the blk_output bench's EN-low operating points failed (gmin
  and source stepping failed at tt) and the bench printed no figure. `signoff sim ...
  blk_output --corner tt` on commit 6ff62f5.
- Cause: with EN low every device of the parked core is off, so its nodes are held only by
  off devices and gmin (1e-15); the schematic had converged, the extracted netlist with its
  extra nodes did not.
- Fix: the bench shunts every node to ground with 1e13 ohm (`.option rshunt`), 0.33 pA a node
  at 3.3 V. Its drive figures at tt then read 877.1 and 1224 uA, as on the schematic (commit
  81c6264, to the four digits the README prints).

## OUT overshot 70 mV at enable on the extracted core (startup case b)
- Seen: on the extracted core, startup case b (VDD up with EN low, EN rises with INP at
  1.5 V and OUT at 0 V) overshot 69.8 mV at ff_hot against the 10 mV row, and 7.0 mV at tt.
  `signoff sim ... startup` at ff_hot and tt on commit 6ff62f5. The schematic without its
  estimated wire loads overshot 24.7 mV at ff_hot (`--schematic`); with them (commit
  81c6264) the worst case was 6.7 mV. The margin was thin, and extraction took it.
- Cause: at EN's rise the P pair's tail comes up with pb, the first line, and with INN (OUT)
  at 0 V it pushes its whole current into SNL before the bottom mirror sinks anything. SNL
  rose to 2.2 V and cut the NMOS cascode MNCL off, so the left branch, which sets both summing
  mirrors' gates, stayed off: FLT stayed high (the top mirror off) and FLB rose. The N pair
  then pulled SPR and GP down with nothing from the top mirror against it, while vfp and vap,
  sunk from nb, the last line up, still held MFP and MDP off: GP fell to 1.98 V, MP turned
  fully on and OUT rose 1.5 V in about 0.1 us, past its level. Waveforms of case b alone
  (the startup deck's case with its nodes written out) at ff_hot.
- Tried (startup at ff_hot, case b; extracted core unless named):
  1. vap joined to pb while ST is high, as pc is: 148.2 mV; vap and vfp joined: 20.8 mV.
  2. The NMOS-side lines held at VSS while ST is high: van 248.3 mV; van and vfn 349.0 mV;
     van, vfn and nc 73.0 mV. The first stage then runs longer with the output stage off
     and drives GP further.
  3. The zero resistor (schematic without wire loads, 35 kohm gave 24.7 mV): 17.5 kohm
     99.8 mV, 3.5 kohm 160.4 mV, 52 kohm 3.6 mV, 70 kohm 57.2 mV; not monotonic, so no
     margin to be had there. Without the parks of SPR and SNR: 1224 mV.
- Fix: vfp alone joined to pb while ST is high (XMSTF, a minimum switch beside XMSTC), so
  the floating source runs on both halves from the start and the left branch carries current
  before the P pair's current can stall it: 7.76 mV at ff_hot, 3.38 mV at tt, 2.71 mV at
  ss_hot, 1.09 mV at ss_cold and 0.82 mV at ff_cold (startup at each corner, extracted core).
- Shows it: row enable_overshoot in the whole sign-off run of commit 733bc22 (CI): 7.76 mV
  worst (ff_hot), against 10 mV. That margin was thin: at a crossing the row failed again
  (next section).

## OUT overshot 66 mV at enable at ff, 85 C, 3.0 V (startup case b, extracted core)
- Seen: with XMSTF, startup case b overshot 66.0 mV at the crossing ff_hot_lowv (ff, 85 C,
  3.0 V) on the extracted core, and 4.6 mV at ff_hot_rchigh. `signoff sim -j 1
  crossings/ensign_drive.crossings.toml startup --corner ff_hot_lowv` on commit 3e542b8; the
  startup bench is not among `make crossings`' benches, so CI and that target had not shown it.
  The schematic without its wire loads overshot 13.3 mV there.
- Cause: as in the section above. At 3.0 V the P tail turns on (pb under VDD less a
  threshold) well before nb is up; SNL rose to 2.3 V, the bottom mirror's gate FLB only rose
  once vfn and the left branch ran, and GP fell to 1.42 V.
- Tried: the output stage and the driver lines held off until the bias is up (ENI and ENB
  made EN and not ST, ST held high while EN is low, the parks of GP, GN, SPR, SNR, van and
  vap on them): 153.2 mV at ff_hot_lowv, 149.8 mV at ff_hot, 18.0 mV at tt. The first stage
  then runs saturated for longer and drives GP further, as holding van did above. Reverted.
- Fix: a diode NMOS (W=1 L=20) from SNL and from SNR to VSS in ed_input (XMCL, XMCR), drawn in
  band 1. In operation SNL and SNR sit at 0.24 to 0.42 V (blk_input, INP 1.5 V, the five
  corners), under the diodes' threshold; at EN's rise
  they take the P pair's current, so SNL no longer stalls the left branch. Case b at
  ff_hot_lowv: 6.09 mV (schematic without wire loads 6.55 mV); ff_hot 6.00 mV, tt 2.77 mV,
  ss_cold 1.10 mV (startup at each, extracted core, commit b36a349's circuits). One diode each
  side, so that their leakage, which adds to the summing branches, matches.
- Shows it: row enable_overshoot in the whole sign-off run of commit b36a349 (CI): 6.00 mV
  worst (ff_hot, case b); startup at the crossings ff_hot_lowv 6.09 mV and ff_hot_rchigh
  4.14 mV. The same clamps took level 1 of the function bench (the enable at INP 0.25 V)
  at ss_cold from 3.64 us (commit 733bc22) to 2.29 us.

## Schematic against extracted core
Each row's figure at tt and at its worst corner on the schematic (the whole sign-off run of
commit 81c6264, with the estimated wire loads) and with ed_core drawn and extracted (the
whole sign-off run of commit b36a349, CI on a clean clone), as doc/extraction_table.py lays
them out from the two runs' values.csv and table.md. Rows of the block benches blk_input
and blk_output read the schematic parts in both runs (design review R17), so they do not
move.

<!-- generated by doc/extraction_table.py: schematic from the sign-off run of commit 81c6264, extracted core from the sign-off run of commit b36a349; ** marks a worst figure moved by more than 10% -->
| row | unit | tt, schematic | tt, extracted | worst, schematic | worst, extracted | change |
|---|---|---|---|---|---|---|
| function_tt | mV | 0.3913 | 0.4007 | 0.3913 (tt) | 0.4007 (tt) | +2.4% |
| function_corners | us | 2.053 | 2.115 | 2.638 (ss_hot) | 2.461 (ss_hot) | -6.7% |
| settling | us | 1.336 | 1.404 | 2.15 (ss_cold) | 2.232 (ss_cold) | +3.8% |
| offset_trimmed | mV | -0.1927 .. 0.2551 (30 samples) | -0.204 .. 0.1963 (30 samples) | 0.2551 (tt sample 18) | -0.204 (tt sample 29) | -180.0% ** |
| offset_untrimmed_sigma | mV | 2.684 (sigma of 30 samples) | 3.172 (sigma of 30 samples) | 2.684 (tt, sigma of 30 samples) | 3.172 (tt, sigma of 30 samples) | +18.2% ** |
| offset_trimmed_cm | mV | -3.706 .. 3.629 (30 samples) | -3.777 .. 3.429 (30 samples) | 3.342 (tt sample 1) | 2.969 (tt sample 1) | -11.2% ** |
| offset_trimmed_temp | mV | -1.02 .. 1.195 (30 samples) | -1.853 .. 1.578 (30 samples) | -0.6344 (tt sample 1) | -1.853 (tt sample 1) | -192.1% ** |
| trim_range | mV | 12.82 | 13.16 | 12.81 (tt) | 13.16 (tt) | +2.7% |
| trim_step | mV | 0.4069 | 0.418 | 0.4069 (tt) | 0.418 (tt) | +2.7% |
| phase_margin | deg | 74.23 | 75.14 | 67.12 (ff_hot) | 68.23 (ff_hot) | +1.6% |
| psrr_vdd_dc | dB | 101.8 | 101.5 | 99.32 (ff_cold) | 99.04 (ff_cold) | -0.3% |
| psrr_vss_dc | dB | 123.1 | 122.1 | 93.43 (ss_hot) | 93.21 (ss_hot) | -0.2% |
| psrr_vdd_100k | dB | 33.08 | 32.69 | 30.98 (ss_hot) | 30.62 (ss_hot) | -1.1% |
| psrr_vss_100k | dB | 33.27 | 32.92 | 31.13 (ss_hot) | 30.81 (ss_hot) | -1.0% |
| swing_high | mV | 50.17 | 50.19 | 61.72 (ss_hot) | 61.76 (ss_hot) | +0.1% |
| swing_low | mV | 35.25 | 35.27 | 46.51 (ss_hot) | 46.53 (ss_hot) | +0.0% |
| quiescent | uA | 29.8 | 29.8 | 29.8 (tt) | 29.8 (tt) | +0.0% |
| startup | us | 2.462 | 2.51 | 3.324 (ss_hot) | 3.403 (ss_hot) | +2.4% |
| model_settling | | - | - | not measured | not measured | - |
| quiescent_stretch | uA | 29.8 | 29.8 | 29.8 (tt) | 29.8 (tt) | +0.0% |
| psrr_vdd_100k_stretch | dB | 33.08 | 32.69 | 30.98 (ss_hot) | 30.62 (ss_hot) | -1.1% |
| psrr_vss_100k_stretch | dB | 33.27 | 32.92 | 31.13 (ss_hot) | 30.81 (ss_hot) | -1.0% |
| output_idle | uA | 10.25 | 10.25 | 6.561 (ss_cold) | 6.561 (ss_cold) | -0.0% |
| tracking_corners | mV | 0.3913 | 0.4007 | 0.4927 (ff_hot) | 0.5035 (ff_hot) | +2.2% |
| disabled_current | uA | 0.0002796 | 0.0004003 | 0.002746 (ff_hot) | 0.002879 (ff_hot) | +4.8% |
| input_p_pair_top | V | 2.073 | 2.073 | 1.69 (ss_cold) | 1.69 (ss_cold) | +0.0% |
| input_n_pair_bottom | V | 1.065 | 1.065 | 1.104 (ss_cold) | 1.104 (ss_cold) | +0.0% |
| input_n_itail_gm | V | 0.2786 | 0.2786 | 0.2047 (ss_cold) | 0.2047 (ss_cold) | +0.0% |
| input_p_itail_gm | V | 0.302 | 0.302 | 0.2293 (ss_cold) | 0.2293 (ss_cold) | +0.0% |
| output_source_drive | uA | 877.1 | 877.1 | 637.8 (ss_hot) | 637.8 (ss_hot) | +0.0% |
| output_sink_drive | uA | 1224 | 1224 | 823.3 (ss_hot) | 823.3 (ss_hot) | +0.0% |
| dac_supply | uA | 0.2505 | 0.2505 | 0.255 (ff_hot) | 0.255 (ff_hot) | +0.0% |
| bias_zero_state | % | 3.142e-06 | 2.695e-06 | 2.847e-05 (ff_hot) | 1.676e-05 (ff_hot) | -41.1% ** |
| bias_parks_vfp | mV | 0.0006995 | 0.0006999 | 0.001122 (ss_hot) | 0.001124 (ss_hot) | +0.2% |
| bias_parks_vfn | mV | 8.182e-05 | 7.662e-05 | 0.0001117 (ff_hot) | 0.0001051 (ff_hot) | -5.9% |
| floating_share | % | 39.1 | 39.1 | 35.94 (ss_cold) | 35.94 (ss_cold) | +0.0% |
| replica_headroom | V | 0.9035 | 0.9035 | 0.3064 (ss_cold) | 0.3064 (ss_cold) | +0.0% |
| psrr_vdd_dc_mismatch | dB | - | - | 71.83 (ss_cold sample 8) | 68.08 (ss_cold sample 27) | -5.2% |
| psrr_vss_dc_mismatch | dB | - | - | 78.91 (ss_cold sample 21) | 80.35 (ss_cold sample 30) | +1.8% |
| output_idle_in025 | uA | 9.323 | 9.323 | 5.955 (ss_cold) | 5.954 (ss_cold) | -0.0% |
| output_idle_in275 | uA | 9.298 | 9.298 | 5.888 (ss_cold) | 5.888 (ss_cold) | +0.0% |
| supply_edge | mV | 54.8 | 54.18 | 54.87 (ss_cold) | 54.89 (ss_hot) | +0.0% |
| supply_edge_recovery | us | 0.5278 | 0.5831 | 0.8161 (ss_hot) | 0.8808 (ss_hot) | +7.9% |
| enable_overshoot | mV | 2.938 | 2.769 | 6.725 (ff_hot) | 5.999 (ff_hot) | -10.8% ** |
| enable_rail_excursion | mV | 181.2 | 124.5 | 206.6 (ff_hot) | 142 (ff_hot) | -31.3% ** |

Where a worst figure moved by more than 10%:
- offset rows: the extracted netlist holds its devices in another order and number (each
  finger its own device, the clamps added), so each sample's mismatch draws differ from the
  schematic's and sample-by-sample figures do not compare. The untrimmed sigma of the 30
  samples reads 3.17 mV against 2.68 mV; over 200 samples (`make offset-200`'s command) it is
  2.69 mV against 2.80 mV on the schematic, and the 30 samples are the first 30 of those
  200. The kit scales each device's threshold mismatch with its own area, so fingers that
  sum to the schematic's width keep its sigma; each resistor segment adds a contact head with
  its own mismatch (6.3% over sqrt(w)), about 40 ohm a head at W = 0.5, against 50 kohm.
- bias_zero_state: the operating point's bias current against the power-up transient's,
  1.7e-5 % at worst, far below the solver's relative tolerance (1e-4); both runs are noise.
- enable_overshoot (-11%) and enable_rail_excursion (-31%): the fixes of the two sections on
  the enable overshoot (vfp joined to pb while ST is high, the summing-node clamps). The bench
  prints the worst excursion of each case, not of each line, so which line fell was not read.
- function_corners did move by more than 10% on the way: in the run of commit 733bc22, before
  the clamps, level 1 at ss_cold took 3.64 us against 1.98 us on the schematic, by the same
  mechanism as startup case b (the schematic without its wire loads took 3.60 us too). With
  the clamps it is 2.29 us, and the row's worst is 2.46 us (ss_hot) against 2.64 us.

The extracted capacitance on the nodes that set the poles, summed over every capacitor of
the extracted netlist with a terminal on the net (layout/net_caps.py on
build/extracted/ed_core.spice, `signoff extract signoff/ed_core.toml ed_core` at commit
b36a349), against the estimated wire loads that the schematic carried until the core was drawn:

| net | estimated wire load on the schematic | extracted, all capacitors on the net | of which |
|---|---|---|---|
| GP | 20 fF (10 in ed_input, 10 in ed_output) | 95.8 fF | |
| GN | 20 fF | 86.1 fF | |
| SPR | 10 fF | 87.7 fF | |
| SNR | 10 fF | 112.0 fF | |
| OUT | 20 fF | 141.7 fF | 56.7 fF to the top plates SPRZ and SNRZ (met4 over met3 outside capm) |
| tp (P pair's well and common source) | 233 fF (229 fF well junction, 4 fF wire) | 191.5 fF | 117.7 fF to VSS |
| FLT (floating half's well, top mirror's gates) | 32 fF (24 fF well junction, 8 fF wire) | 220.4 fF | 108.5 fF to VDD, 37.8 fF to VSS |

The summing nodes and the output gates reach several bands (SPR, for example, the top mirror
in band 5, the N pair in band 2, the zero resistor in band 3 and the PMOS cascode and MKSPR
in band 6), so each carries 85 to 112 fF of tracks and columns where 10 to 20 fF were
estimated; SNR's wiring also reaches its clamp in band 1. On OUT, 56.7 fF is the two MIMs'
met4 top plates over their met3 bottom plates outside capm, which Magic adds to each
capacitor (about 4%). f_u at INP 1.5 V fell by about 5% (1.68 to 2.67 MHz against 1.77 to
2.82 MHz) and the worst phase margin rose by 1.1 deg (68.2 deg at ff_hot against 67.1).

## The model against the transistors (row model_settling)
The model bench (model/bench.py) takes the model's parameters from block runs at the corner
and predicts the settling step's two edges; the transistors' step runs in the same bench.
Figures: `signoff sim signoff/ensign_drive.toml model --corner C` at the five corners, on the
commit named; errors are 100 |model - transistors| / transistors, rising / falling edge, and
the row's figure compares the worse edges (specification, Part 2).
- Attempt 1 (commit 55b4ae6): slew I_tail / C_c in two segments (both tails, then one, the
  crossing where the steered tail is at half), then the two-pole loop from f_c and the phase
  margin at the level OUT is at. Row figure 12.5% (tt), 5.9 (ss_cold), 10.1 (ss_hot), 2.7
  (ff_cold), 3.7 (ff_hot), met, but the edges apart: rising 12.5, 5.9, 10.1, 11.9, 21.6%;
  falling 2.8, 1.4, 3.0, 19.3, 3.7%. The model was fast on every rising edge, slow on the
  falling edge at ff_cold.
- Cause, read from the tt waveforms of the blk_slew deck with the pair, tail and Miller
  currents saved (schematic parts, circuits of commit 3803a8b): on the rising edge the P
  pair's tail node tp follows OUT (tp = OUT + V_sg + I R), and its capacitance takes part of the
  P tail: MP2 passed 1.3 to 1.8 uA of the 2.8 uA tail while OUT rose from 1.3 to 2.0 V, and the
  Miller capacitors carried 4.2 uA, not 5.7. On the falling edge the P pair turns on and tp
  drops from 3.30 V to 1.41 V within the input edge; its charge runs through MP1 into SNR, so
  the first 0.1 us slews at 11.6 V/us (the settle bench's slew_fall_two_vus at tt).
- Attempt 2 (a working state, not committed): the pairs' output currents |I_d1 - I_d2| on a
  slow ramp of INN over C_c plus the capacitance they lose on a 3 V/us ramp (C_x) plus the drawn
  wiring on the tail node, and the tail node's charge at the edge as a head start. Rising edges
  at tt, ff_cold and ff_hot: 2.4, 10.1, 2.2%; falling 6.2, 0.8, 12.2%. But the one-pair rate
  read 0.40 V/us at tt: near the end level the pairs are no longer fully steered, so their
  output current there is the linear region's, counted a second time beside the loop's.
- Attempt 3 (commit 30dd12b, kept): the slew current is the fully steered tails, C_x is held
  over the last 0.4 V of each edge (where the pairs leave full steering). Rising / falling:
  0.5 / 8.2% (tt), 5.0 / 3.4 (ss_cold), 2.3 / 9.2 (ss_hot), 10.1 / 0.6 (ff_cold), 2.7 / 14.2
  (ff_hot); every edge within 15% at every corner, the row's figure 14.2% at worst (ff_hot).
  The whole sign-off run of commit 7a4f6e9 gives the same figures at the five corners.
- What is left: the kick counts all of tp's charge as reaching the Miller capacitors, so the
  falling edge comes out fast (14.2% at ff_hot). At tt on the schematic about 0.3 pC passed
  through the capacitors in the first 0.2 us above the steady slew, against 0.86 pC on the
  node; SNR's own capacitance and its clamp take the rest (SNR rose from 0.32 V to 0.68 V at the
  edge). The rising edge's last millivolts creep for about 1 us at tt (the datasheet's step
  plot); the two-pole loop has no slow doublet for it, and the rising edges still agree within
  10.1%; where that creep comes from was not traced. The model knows nothing of the cascode that turns
  off for under 0.1 us at each edge (design review R4).

## The replica lines in the core (design review R24)
- Seen: over 30 samples at tt the output idle current spread 8.85-11.76 uA (sigma 7.5%); the
  replicas that set it were single W=4 L=1 fingers in ed_bias, far from the devices whose
  ratio they set (design review R24).
- Fix: the four replica stacks move into ed_lines, inside ed_core (ports of ed_bias and ed_core
  as the architecture lists them, plus ST, which ed_lines needs for XMSTF: the switch that joins
  vfp to pb while the start-up runs sits beside vfp in the core, and ST is made in ed_bias).
  Each replica of a unit finger is four unit fingers, two in parallel over two in parallel:
  one finger's W/L and bin, four times its area; the output replica of vap is eight. The
  replica's mirror unit stays W=12 L=8 at 0.5 uA, the density of the summing mirrors' 12
  fingers of W=10; a W=10 finger at 0.5 uA ran 20% denser, raised the branch current and cost
  1.5 uA of quiescent current at tt.
- Cost: the series pairs idle the output stage about 10% higher than the single fingers did
  (11.29 against 10.25 uA at tt), and the quiescent current is 31.18 uA at tt (stretch row
  30 uA missed; 60 uA met). The driver at 14 and 7 fingers would take the idle current back
  to about 10.4 uA and the total to about 30.3 uA; not tried on the whole set of benches.
- Shows it, and what it did not do: row output_idle_mismatch, the iq bench over 30 samples
  (`signoff sim ... iq --corner tt --schematic --samples 30 -j 2`): at tt 10.33-13.34 uA, mean
  11.65, sigma 0.742 uA (6.4%), against 7.5% with single fingers; at ss_cold 6.78-9.30 uA,
  mean 7.83, sigma 0.622 uA (7.9%); every sample within 5-20 uA. Four times the replicas' area
  took little off the spread, so the replicas were not its main source; which devices are was
  not traced (a run with mismatch on one group of devices at a time would tell).

## Degenerated summing mirrors stalled the enable (design review R22, R27)
- Seen: the summing mirrors degenerated by res_high_po to VSS and VDD (W=2 L=113, about
  18.5 kohm, 0.1 V at tt), with pc and nc moved by the same drop (200 kohm under their diodes)
  and the vfn and vfp replica stacks carrying it: startup case b overshot 136 mV at ff_hot
  (row 10 mV), cases c and d 110-112 mV; on the schematic, `signoff sim ... startup --corner
  ff_hot --schematic`.
- Cause: at EN's rise the P pair's tail comes up first and, with OUT at 0 V, pushes its current
  into SNL. The degenerated bottom mirror sinks less at a given gate voltage, so SNL stayed high
  about 50 ns longer, the left cascode stayed off, the floating source charged FLB to 1.4 V
  (0.98 V final), and both mirrors' right sides then pulled GP down while OUT was already
  rising. With every resistor shorted the same deck overshot 2.8 mV; the mirrors' own four
  resistors alone make the difference (case b alone, ff_hot, with the nodes written out).
- Tried: (1) the summing-node clamps 4 times stronger (W=4 L=10): 65 mV; with the drop halved
  to 0.05 V as well, 28 mV. (2) The mirrors' resistors shorted by switches for a time after the
  start-up (ST) falls, released by ramps of their own (a pb unit charging 1 pF for the PMOS
  shorts, a nb unit discharging 1 pF for the NMOS shorts): 43 mV; half-unit ramps into 1.5
  and 2.2 pF: 1.7 mV at ff_hot but 15.2 mV at tt, and OUT back within 1 mV only after 8.6 us.
  (3) Both shorts released at one instant by a chain of three inverters on one ramp (1.5 pF):
  7.1 mV ff_hot, 3.7 mV ff_cold, 11.3 mV tt, 46.7 mV ss_cold, 60.3 mV ss_hot; each release
  kicks OUT by 70-110 mV, and with the 0.05 V drop 7.6 mV at tt. Circuits of these attempts
  are not kept.
- Fix: none that keeps the enable row; the mirrors are not degenerated. Each side is 12
  fingers W=10 L=8 (six two-finger units for a common centroid), today's width and density.
- Shows it: startup at the five corners, enable_overshoot (table below).

## Output noise over the full band (design review R22, R29)
- Seen: the noise bench (.noise at OUT, INP 1.5 V behind 5 kohm, the spec load, code 32,
  1 Hz-100 MHz, ngspice's sparse solver) reads 421.6 uV rms at tt on the schematic of the
  signed-off circuits (423.3 uV with ed_lines and the 12-finger mirrors); 309 uV of it come from the bias legs of the cascode lines pc and nc
  (their sink's and diode's noise on a node of about 0.4 Mohm, which reaches OUT through SPR,
  SNR and the Miller capacitors, rising with frequency), 243 uV from the summing mirrors,
  88 uV from the pairs and their resistors. The design review's split (94 of 125 nV/rtHz in
  the mirrors) missed the lines.
- Tried (tt): (1) mirrors degenerated by 0.1 V and the legs' 200 kohm: 437.6 uV (the legs'
  impedance rose to 0.6 Mohm; mirrors 178 uV). (2) As (1) with 1 pF across each leg's resistor:
  407.1 uV (mirrors 181, bias 322 uV). (3) As (2) with pc and nc filtered (500 kohm into 2 pF
  to their rails): 258.3 uV, met, but the lines then took microseconds to settle at enable and
  OUT overshot 481-493 mV (ff_hot, startup cases c and d), also with the filter shorted while
  ST is high.
- Fix: none; row output_noise is pending with its best figure that keeps every other row.
  The bench takes the total from every device whose contribution is finite and not negative
  (the kit's fully-on nfet_g5v0d10v5 reads negative: the enable inverter XMEN1 and the DAC's
  bit inverters, 7 devices, all checked to be logic), and checks that res_high_po makes noise
  (a 199.6 kohm resistor reads 57.52 nV/rtHz against 4kTR's 57.52 at tt).

Figures of the circuit with ed_lines (12-finger mirrors, undegenerated), on the schematic,
`signoff sim signoff/ensign_drive.toml BENCH --corner C --schematic --samples 0` at each corner:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| quiescent (uA) | 31.18 | 20.35 | 30.30 | 31.07 | 45.62 |
| output idle at 0.25 / 1.5 / 2.75 V (uA) | 10.32 / 11.29 / 10.25 | 6.83 / 7.50 / 6.76 | 9.76 / 10.65 / 9.54 | 10.67 / 11.69 / 10.71 | 15.07 / 16.48 / 15.40 |
| floating share, least (%) | 38.8 | 36.2 | 37.9 | 37.3 | 36.0 |
| XMNCR Vds - Vdsat at 0.25 / 1.5 / 2.75 V (V) | 0.416 / 0.414 / 0.412 | 0.630 / 0.630 / 0.628 | 0.301 / 0.299 / 0.296 | 0.552 / 0.551 / 0.549 | 0.214 / 0.210 / 0.207 |
| XMPCR Vsd - Vsdsat at 0.25 / 1.5 / 2.75 V (V) | 0.597 / 0.756 / 0.878 | 0.923 / 1.069 / 1.207 | 0.455 / 0.636 / 0.854 | 0.777 / 0.913 / 1.011 | 0.274 / 0.443 / 0.564 |
| replica margin, least (V) | 0.892 | 0.297 | 0.708 | 1.049 | 1.437 |
| open-loop gain at 10 Hz, 0.25 / 1.5 / 2.75 V (dB) | 88.5 / 101.8 / 94.9 | 90.2 / 101.5 / 83.4 | 85.9 / 99.8 / 76.0 | 90.6 / 103.5 / 98.1 | 82.6 / 99.2 / 98.0 |
| enable overshoot (mV) | 2.68 | 1.01 | 1.98 | 0.76 | 5.46 |
| noise at OUT, 1 Hz-100 MHz (uV rms) | 423.3 | 412.1 | 444.5 | 409.6 | 443.3 |

The gain at 10 Hz is under the 80 dB budget at ss_hot, 2.75 V (76.0 dB; the signed-off
circuits' schematic reads 76.2 dB there). At ff_hot the stability bench finds no -180 degree
crossing at INP 0.25 V on the schematic, so it prints no gain margin and the run is void; the
signed-off circuits' schematic does the same (the extracted core reads 68.2 degrees).

Offset over 30 samples at tt on the schematic with these circuits (`signoff sim ... offset
--corner tt --schematic --samples 30 -j 2`): untrimmed sigma 3.00 mV (2.68 mV with the ten
W=12 units, commit 81c6264; other devices, other draws), trim range at least 12.82 mV, step
0.407 mV, trimmed -0.217 to +0.189 mV, across INP 0.25-2.75 V -2.61 to +4.67 mV, at -40 and
85 C -1.20 to +1.14 mV. The model bench does not run with --schematic: it reads the drawn
core's devices from ed_core, which on the schematic holds only the instances of its parts.

## vfn kicked 0.34 V below VSS at EN's rise (row enable_rail_excursion, extracted core)
- Seen: with the replica lines drawn in the core, startup case b at tt printed a rail
  excursion of 339.2 mV at vfn (row 300 mV), case c 320.2 mV. `signoff sim
  signoff/ensign_drive.toml startup --corner tt` on the extracted core of commit e23f285.
- Cause: the extraction put 18.3 fF between vfn and ENB: their met3 columns ran side by side
  the core's whole height. ENB falls by VDD at EN's rise, the moment the park on vfn lets go.
- Fix: the enable nets' columns (ENI, ENB, ST) 3 um from any other column; vfn then has
  5.3 fF to ENB. Case b at tt: 211.6 mV (the same run after the change).

## OUT overshot 103 mV at enable at ff_hot with the lines in the core (startup case b)
- Seen: 103.5 mV at ff_hot, case b, on the extracted core (row enable_overshoot, 10 mV),
  where the schematic gave 5.46 mV. `signoff sim ... startup --corner ff_hot` on commit
  e23f285's circuits with the column spacing above.
- Cause: read from case b alone with its nodes written out: at EN's rise the P tail comes on
  before the bottom mirror sinks, and SNL rose to 2.04 V; the summing-node clamps (W=1 L=20)
  held too little of the P pair's current. GP fell to 1.81 V and OUT rose past its level, as
  in the two sections on the enable overshoot above. The lines carry their extracted wiring
  now (49 to 76 fF each, against the 10 fF estimated on the schematic of ed_bias); why the
  schematic stays at 5.46 mV was not traced further.
- Tried (case b at ff_hot, the clamps changed in the extracted netlist): W=2 L=10 5.64 mV,
  W=4 L=4 3.00 mV, W=4 L=10 3.32 mV (SNL at most 1.45 V).
- Fix: clamps W=4 L=10, drawn. Their leakage at the summing nodes' 0.24 to 0.42 V is eight
  times the old clamps' and matched side to side; tracking stays at most 0.55 mV (ff_hot).
- Shows it: startup at the five corners on the extracted core (commit 94fb358's circuits):
  enable_overshoot 0.96 to 3.60 mV, enable_rail_excursion at most 214.3 mV.

## Quiescent current over the 30 uA stretch row with the 2 x 2 replicas
- Seen: 31.18 uA at tt (schematic) and 31.24 uA (extracted core, commit e23f285), the output
  idle 11.3 uA: the series-parallel replica fingers idle the output about 10% higher than the
  single fingers did.
- Tried: drivers of 14 (NMOS) and 7 (PMOS) fingers: 30.26 uA, idle 10.37 uA at tt (iq bench,
  extracted core).
- Fix: drivers of 14 and 6 fingers: 29.82 uA at tt, idle 9.93 uA; at ss_cold 6.62 uA at INP
  1.5 V and 5.97 and 6.01 uA at 0.25 and 2.75 V (iq at tt, ss_cold and ff_hot, extracted
  core, commit 94fb358's circuits). The classab fault now exchanges the NMOS counts alone,
  since the PMOS halves have six fingers each.

## The swing bench's operating point failed at ss_cold
- Seen: with the current limit and the replica lines together, the swing bench at ss_cold
  printed no figure: gmin and source stepping failed, and ngspice's transient fallback found
  every node at 0 V (its supplies' value at time zero), which the bench's power-up check
  refused. Schematic and extracted core alike; each change alone converged.
- Cause: with OUT at a rail the current limit's mirrors idle with no current, so their diode
  nodes (YP, YN) are held only by the 1e-15 S of gmin.
- Fix: the swing bench shunts every node by 1e13 ohm (0.3 pA a node at 3 V), as blk_output
  does: 42.14 and 26.51 mV at ss_cold, 50.22 and 35.28 mV at tt (50.19 and 35.27 before).

## The noise table by contributor on the extracted core
- Seen: on the extracted core every core device fell in no group of the noise bench's table
  (pairs, mirrors and the rest all 0 uV): extraction renumbers the devices.
- Fix: a second deck, benches/noise_parts.sp, builds the IP of its schematic parts (ed_input,
  ed_lines and ed_output under their own names) and prints the table; the noise bench prints
  the total at OUT on the extracted core. At tt: 432.9 uV on the extracted core, 422.6 uV on
  the schematic parts, of which the bias block 301.2 uV (the cascode lines' legs), the summing
  mirrors 250.9 uV, the pairs and their resistors 88.6 uV, the cascodes 68.0 uV, the lines
  63.5 uV, the damping (zero resistors) 54.2 uV (`signoff sim ... noise noise_parts --corner
  tt`, commit 0192ea0).

## The output idle over mismatch: a bench of its own
- Seen: the iq bench runs six transients of two copies of the IP, about 3 minutes a run; 30
  samples at two corners would have cost about 3 hours of CPU in CI.
- Fix: benches/idle.sp, one IP built from its blocks with ammeters on VDDO and VSSO, one 20 us
  transient, about 10 s a run; at tt without mismatch it reads 9.930 uA, as the iq bench
  (9.930 uA). It also serves row output_idle at the five corners, so that the class-AB fault,
  which reruns that row, no longer reruns the iq bench: the first whole CI run of the robust
  core (commit 1e0e0eb) took 180 minutes of CPU time, over the 150 that a 2-core machine
  allows in two hours.

## The Miller capacitance budget
The architecture first budgeted 2 to 3 pF of Miller capacitance in all; the circuit has kept
1.3 pF (2 x 18 x 18 um) since three attempts toward the budget missed rows ("The full-scale
step overshot at ff_hot", "Supply edges": 22 um kicked OUT 60.7 mV on a supply edge, 24 um
took 1.21 us to recover, 26 um 1.43 us with settling at ss_cold 4.19 us), and that miss stood
in the pending list. The architecture now sizes the Miller capacitors by slew, PSRR and
stability with every passive load instead. Slew, PSRR at 100 kHz (the 30 dB stretch rows) and
the phase margin row hold with 1.3 pF; the stability with every load is the loads bench's rows,
where larger capacitors were tried once more ("50 pF straight on OUT"). The pending row of the
old budget is gone.

## The model's settling against the redrawn core (row model_settling)
- Seen: the model bench at the five corners on the extracted core (`signoff sim
  signoff/ensign_drive.toml model --corner C`), for three layouts of the same circuits:
  1. Output devices and drivers in bands at the bottom and the top (commit 94fb358): 16.9% at
     ff_hot (model 0.763 us, transistors 0.919 us, both falling edges), 2.0 to 5.1% elsewhere.
     The falling edge at ff_hot undershot 17.7 mV at 0.6 us and rang back; the schematic of
     the same circuits settles it in 0.839 us. GP and GN carried 143 and 103 fF of wiring
     (96 and 86 fF in the signed-off core): they ran from the bottom band to the top one.
     Taking the clamps, the bypass capacitors, the limit's pulls or 16/8 drivers out of the
     extracted netlist moved the falling edge by under 1%.
  2. The output bands in the middle, beside each other (GP 115 fF, GN 85 fF): falling edge at
     ff_hot 0.893 us, the row 15.2% at ff_hot.
  3. Both drivers in one band beside MP (GP 98 fF, GN 77 fF), kept: falling edge at ff_hot
     0.847 us and the row 11.8% there, 4.5% tt, 6.7% ss_cold, 2.3% ss_hot, but 17.3% at
     ff_cold, where the model's rising edge (1.153 us) is now the worse edge against the
     transistors' falling one (0.983 us; their rising edge 0.901 us).
- Cause, as far as read: the transistors' rising edge is faster than the model's at ff_cold
  (slew with both pairs on 5.3 V/us against the model's 3.7; the tails over the Miller
  capacitors alone would give 4.8 V/us). The model takes the slew current as the fully steered
  tails and loses 0.54 pF of it to the nodes that follow OUT (C_x, from the schematic parts'
  fast ramp); the redrawn core delivers more than the tails into the Miller capacitors while
  OUT rises. Without the bypass capacitors the transistors still slew at 5.4 V/us (settle
  deck at ff_cold, extracted netlist edited). Where the extra current comes from was not
  traced. In the signed-off core the transistors' rising edge took 1.032 us at ff_cold and
  the model's 1.135 us (10%).
- Open: row model_settling is pending at 17.3% (ff_cold); the model's slew needs the current
  that the redrawn core's summing branches add while OUT rises.
