* short: OUT shorted to either rail and released (rows short_source, short_sink, short_recovery)
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice

* supply through 1 ohm, ramped from zero in 10 us
VDDs vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1

* enable and code 32 (T5 high), each through 1 kohm
Ren vdds EN 1k
Rt5 vdds T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k

* input: 2.75 V, then 0.25 V from 45 us (20 ns edge), behind 5 kohm
Vin in0 0 pwl(0 2.75 45u 2.75 45.02u 0.25)
Rin in0 INP 5k

* the IP, a follower
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive

* spec load behind one ammeter (current out of OUT positive)
Vaload OUT outl 0
Rls outl ol 300
Cl ol 0 50p
Rl outl 0 10k

* Not covered: a short held past 5 us (heating), mismatch, shorts at other input levels.

* shorts: 1 ohm to the bench ground (VSS's source node) from 20 to 25 us, and to VDD's source
* node from 60 to 65 us; switches that turn over in 5 ns (log-linear in the control)
Vcdn cdn 0 pwl(0 0 20u 0 20.005u 1 25u 1 25.005u 0)
Vcup cup 0 pwl(0 0 60u 0 60.005u 1 65u 1 65.005u 0)
Aswdn cdn (OUT sdn) swshort
Aswup cup (OUT sup) swshort
.model swshort aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=1 log=TRUE)
* ammeters: current from OUT into each short positive
Vadn sdn 0 0
Vaup sup vdds 0

.control
set num_threads=1
save v(out) v(inp) vaload#branch vadn#branch vaup#branch
tran 10n 85u 0 10n uic

* ---- tracking at the end of each level: before each short and at the end of each hold
let trk = abs(v(out) - v(inp))
meas tran trk_a max trk from=19u to=20u
meas tran trk_b max trk from=44u to=45u
meas tran trk_c max trk from=59u to=60u
meas tran trk_d max trk from=84u to=85u
let trk_ab = (trk_a + trk_b + abs(trk_a - trk_b))/2
let trk_cd = (trk_c + trk_d + abs(trk_c - trk_d))/2
let track_err_mv = 1000*(trk_ab + trk_cd + abs(trk_ab - trk_cd))/2

* ---- current at the pin over the last 1 us of each short: the short's plus the load's
let ipin_dn = vadn#branch + vaload#branch
let ipin_up = -(vaup#branch + vaload#branch)
meas tran isrc_a avg ipin_dn from=24u to=25u
meas tran isnk_a avg ipin_up from=64u to=65u
meas tran isrc_pk_a max ipin_dn from=20u to=25u
meas tran isnk_pk_a max ipin_up from=60u to=65u
let source_ma = 1000*isrc_a
let sink_ma = 1000*isnk_a
let source_peak_ma = 1000*isrc_pk_a
let sink_peak_ma = 1000*isnk_pk_a

* ---- recovery of each release against OUT at the end of its hold
meas tran vf_up find v(out) at=45u
meas tran vf_dn find v(out) at=85u
let eu = abs(v(out) - vf_up) - 1m
let ed = abs(v(out) - vf_dn) - 1m
meas tran tl_up when eu=0 cross=last from=25u to=45u
meas tran tl_dn when ed=0 cross=last from=65u to=85u
let recovery_vss_us = (tl_up - 25.0025u)*1e6
let recovery_vdd_us = (tl_dn - 65.0025u)*1e6

* ---- print
echo "source_ma = $&source_ma"
echo "sink_ma = $&sink_ma"
echo "source_peak_ma = $&source_peak_ma"
echo "sink_peak_ma = $&sink_peak_ma"
echo "track_err_mv = $&track_err_mv"
echo "recovery_vss_us = $&recovery_vss_us"
echo "recovery_vdd_us = $&recovery_vdd_us"
if track_err_mv > 1
  echo "short: OUT misses INP by more than 1 mV at the end of a level; no recovery figure"
else
  let recovery_us = (recovery_vss_us + recovery_vdd_us + abs(recovery_vss_us - recovery_vdd_us))/2
  echo "recovery_us = $&recovery_us"
end
.endc
.end
