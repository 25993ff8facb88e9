* plot_step: the settle bench's step, written out for the datasheet
* The circuit, step and analysis of the settle bench (benches/settle.sp), with its figures;
* step.dat holds time, V(INP) and V(OUT) of the whole run.
* include every block, as the settle bench does
.include ../../circuits/ensign_drive.spice
.include ../../circuits/ed_core.spice
.include ../../circuits/ed_bias.spice
.include ../../circuits/ed_trim.spice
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
* the DAC: 20 ns edges behind 5 kohm, up at 35 us, back at 55 us
Vin in0 0 pwl(0 0.25 35u 0.25 35.02u 2.75 55u 2.75 55.02u 0.25)
Rin in0 INP 5k
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive
* spec load, returned to the bench ground
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp)
tran 10n 75.2u 0 10n uic

* write the curves
wrdata step.dat v(inp) v(out)

* measure as the settle bench: tracking at the end of each level
let trk = abs(v(out) - v(inp))
meas tran trk_low_v max trk from=34u to=35u
meas tran trk_high_v max trk from=54u to=55u
meas tran trk_back_v max trk from=74u to=75u
let trk_a = (trk_low_v + trk_high_v + abs(trk_low_v - trk_high_v))/2
let track_err_mv = 1000*(trk_a + trk_back_v + abs(trk_a - trk_back_v))/2

* settling of each edge against the value at the end of its hold
meas tran vf_rise find v(out) at=55u
meas tran vf_fall find v(out) at=75u
let er = abs(v(out) - vf_rise) - 1m
let ef = abs(v(out) - vf_fall) - 1m
meas tran tl_rise when er=0 cross=last from=35u to=55u
meas tran tl_fall when ef=0 cross=last from=55u to=75u
let t_rise_us = (tl_rise - 35.01u)*1e6
let t_fall_us = (tl_fall - 55.01u)*1e6

* print
echo "t_rise_us = $&t_rise_us"
echo "t_fall_us = $&t_fall_us"
echo "track_err_mv = $&track_err_mv"
if track_err_mv > 1
  echo "plot_step: OUT misses INP by more than 1 mV at the end of a level; no settling figure"
else
  let t_settle_us = (t_rise_us + t_fall_us + abs(t_rise_us - t_fall_us))/2
  echo "t_settle_us = $&t_settle_us"
end
.endc
.end
