* function: the whole IP from power-up follows a full-scale staircase (rows function_tt,
* function_corners)
* From all nodes at 0 V (uic): VDD ramps in 10 us; INP sits at 0.25 V from the start; EN
* rises at 20 us (10 ns edge through 1 kohm); code 32 (T5 through 1 kohm to the supply).
* Level 1 (0.25 V) runs from the EN edge to 35 us; then INP walks 0.75, 1.25, 1.75, 2.25,
* 2.75 V and back down to 0.25 V, 15 us a level (11 levels, 20 ns edges behind 5 kohm).
* track_err_mv = worst |V(OUT) - V(INP)| in the last 1 us of every level.
* settle_us = worst time for a level to stay within 1 mV of its own final value (V(OUT) at
* the level's end), timed from the EN edge's midpoint for level 1 and from the input edge's
* midpoint for the others. The staircase is judged only where the buffer does its job: when
* track_err_mv exceeds 1 mV no settle_us is printed, and function_corners fails with it.
* Each level's settling time and tracking error are printed too (settle_us_lvN, track_mv_lvN).
* Not covered: mismatch (offset bench), code changes while running.
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice
* supply through 1 ohm, ramped from zero in 10 us
VDDs vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1
* EN: low until 20 us, 10 ns edge, through 1 kohm
Ven en0 0 pwl(0 0 20u 0 20.01u {vdd})
Ren en0 EN 1k
* code 32: T5 high with the supply, T4..T0 low, each through 1 kohm
Rt5 vdds T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k
* the DAC: the staircase with 20 ns edges behind 5 kohm; level n (n >= 2) starts at 5 + 15n us
Vin in0 0 pwl(0 0.25 35u 0.25 35.02u 0.75 50u 0.75 50.02u 1.25 65u 1.25 65.02u 1.75
+ 80u 1.75 80.02u 2.25 95u 2.25 95.02u 2.75 110u 2.75 110.02u 2.25 125u 2.25 125.02u 1.75
+ 140u 1.75 140.02u 1.25 155u 1.25 155.02u 0.75 170u 0.75 170.02u 0.25)
Rin in0 INP 5k
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive
* spec load, returned to the bench ground
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k
.control
set num_threads=1
save v(out) v(inp)
tran 10n 185.2u 0 20n uic
let trk = abs(v(out) - v(inp))
let track_err_mv = 0
let settle_worst_us = 0
* level n ends at 20 + 15n us; its start (the timing reference) is the EN edge's midpoint for
* level 1 and the input edge's midpoint for the others
let n = 1
while n <= 11
  let tend = (20 + 15*n)*1e-6
  let tbeg = tend - 1e-6
  if n = 1
    let tref = 20.005e-6
  else
    let tref = tend - 15e-6 + 10e-9
  end
  meas tran trk_lv max trk from=$&tbeg to=$&tend
  meas tran vf_lv find v(out) at=$&tend
  let err = abs(v(out) - vf_lv) - 1m
  meas tran tl_lv when err=0 cross=last from=$&tref to=$&tend
  let trk_mv = 1000*trk_lv
  let st_us = 1e6*(tl_lv - tref)
  set lv = $&n
  echo "track_mv_lv$lv = $&trk_mv"
  echo "settle_us_lv$lv = $&st_us"
  if trk_mv > track_err_mv
    let track_err_mv = trk_mv
  end
  if st_us > settle_worst_us
    let settle_worst_us = st_us
  end
  let n = n + 1
end
echo "track_err_mv = $&track_err_mv"
if track_err_mv > 1
  echo "function: OUT misses INP by more than 1 mV at the end of a level; no settling figure"
else
  echo "settle_us = $&settle_worst_us"
end
.endc
.end
