* settle: settling of the full-scale step, 0.25 -> 2.75 V and back (row settling)
* From all nodes at 0 V (uic): VDD ramps in 10 us with EN following it through 1 kohm, code 32,
* INP = 0.25 V from the start. INP steps to 2.75 V at 35 us (20 ns edge behind 5 kohm),
* holds 20 us, steps back at 55 us and holds 20 us.
* Each edge: t = last instant OUT is outside +-1 mV of its value at the end of the hold,
* less the input edge's midpoint; t_settle_us = the worse edge.
* The step is judged only where the buffer does its job: when |OUT - INP| exceeds 1 mV in
* the last 1 us of any level (before the step, end of each hold), no t_settle_us is printed
* and the row fails (a fast edge to a wrong level is not settling).
* Also printed: t_rise_us, t_fall_us, the tracking error of each level, and the slew rate of
* each segment (both pairs on: 0.75 -> 1.25 V rising, 2.25 -> 1.75 V falling; one pair on:
* 2.2 -> 2.6 V rising, 0.9 -> 0.5 V falling; design review R1), and the peak current of MP and
* of MN on each edge, read at the output stage's supply ports VDDO and VSSO (R32: the current
* limit must not act on this load). The deck reads no device by name; the summing-branch
* cascodes' currents over the same step (R4) are the block bench blk_slew's.
* Not covered: mismatch, other step sizes.
* include every block, so that the deck also serves the drawn core's own configuration, which lists
* ed_core alone (the sign-off tool replaces the listed blocks with its own netlists)
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice
.include ../circuits/ed_bias.spice
.include ../circuits/ed_trim.spice
* supply through 1 ohm, ramped from zero in 10 us
VDDs vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1
* EN high with the supply; code 32 (T5 high, T4..T0 low), all through 1 kohm
Ren vdds EN 1k
Rt5 vdds T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k
* the DAC: 20 ns edges behind 5 kohm
Vin in0 0 pwl(0 0.25 35u 0.25 35.02u 2.75 55u 2.75 55.02u 0.25)
Rin in0 INP 5k
* the IP from its blocks, wired as circuits/ensign_drive.spice wires them, with the output stage's
* supply ports VDDO and VSSO on 0 V ammeters (MP's and MN's currents, read at ports that survive
* extraction; current into VDDO and out of VSSO positive)
Vaddo VDD vddo 0
Vavsso vsso VSS 0
xbias VDD VSS EN pb pc nc nb idac ENI ENB ST ed_bias
xcore VDD VSS vddo vsso INP OUT pb pc nc nb SNL SNR OUT ENI ENB ST ed_core
xtrim VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim
* spec load, returned to the bench ground
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k
.control
set num_threads=1
save v(out) v(inp) vaddo#branch vavsso#branch
tran 10n 75.2u 0 10n uic
* ---- tracking at the end of each level: before the step, end of each hold
let trk = abs(v(out) - v(inp))
meas tran trk_low_v max trk from=34u to=35u
meas tran trk_high_v max trk from=54u to=55u
meas tran trk_back_v max trk from=74u to=75u
* (ngspice has no two-argument max: max(a,b) = (a + b + |a - b|)/2, min with -|a - b|)
let trk_a = (trk_low_v + trk_high_v + abs(trk_low_v - trk_high_v))/2
let track_err_mv = 1000*(trk_a + trk_back_v + abs(trk_a - trk_back_v))/2
* ---- settling of each edge against the value at the end of its hold
meas tran vf_rise find v(out) at=55u
meas tran vf_fall find v(out) at=75u
let er = abs(v(out) - vf_rise) - 1m
let ef = abs(v(out) - vf_fall) - 1m
meas tran tl_rise when er=0 cross=last from=35u to=55u
meas tran tl_fall when ef=0 cross=last from=55u to=75u
let t_rise_us = (tl_rise - 35.01u)*1e6
let t_fall_us = (tl_fall - 55.01u)*1e6
* ---- slew of each segment (V/us)
meas tran tr1 when v(out)=0.75 rise=1 from=35u
meas tran tr2 when v(out)=1.25 rise=1 from=35u
meas tran tr3 when v(out)=2.2 rise=1 from=35u
meas tran tr4 when v(out)=2.6 rise=1 from=35u
meas tran tf1 when v(out)=2.25 fall=1 from=55u
meas tran tf2 when v(out)=1.75 fall=1 from=55u
meas tran tf3 when v(out)=0.9 fall=1 from=55u
meas tran tf4 when v(out)=0.5 fall=1 from=55u
let slew_rise_two_vus = 0.5/(tr2 - tr1)/1e6
let slew_rise_one_vus = 0.4/(tr4 - tr3)/1e6
let slew_fall_two_vus = 0.5/(tf2 - tf1)/1e6
let slew_fall_one_vus = 0.4/(tf4 - tf3)/1e6
* ---- peak current of MP and of MN on each edge (the current limit must not act, R32)
meas tran ipr_a max vaddo#branch from=35u to=55u
meas tran inr_a max vavsso#branch from=35u to=55u
meas tran ipf_a max vaddo#branch from=55u to=75u
meas tran inf_a max vavsso#branch from=55u to=75u
let ip_peak_rise_ma = 1000*ipr_a
let in_peak_rise_ma = 1000*inr_a
let ip_peak_fall_ma = 1000*ipf_a
let in_peak_fall_ma = 1000*inf_a
echo "t_rise_us = $&t_rise_us"
echo "t_fall_us = $&t_fall_us"
echo "track_err_mv = $&track_err_mv"
echo "slew_rise_two_vus = $&slew_rise_two_vus"
echo "slew_rise_one_vus = $&slew_rise_one_vus"
echo "slew_fall_two_vus = $&slew_fall_two_vus"
echo "slew_fall_one_vus = $&slew_fall_one_vus"
echo "ip_peak_rise_ma = $&ip_peak_rise_ma"
echo "in_peak_rise_ma = $&in_peak_rise_ma"
echo "ip_peak_fall_ma = $&ip_peak_fall_ma"
echo "in_peak_fall_ma = $&in_peak_fall_ma"
if track_err_mv > 1
  echo "settle: OUT misses INP by more than 1 mV at the end of a level; no settling figure"
else
  let t_settle_us = (t_rise_us + t_fall_us + abs(t_rise_us - t_fall_us))/2
  echo "t_settle_us = $&t_settle_us"
end
.endc
.end
