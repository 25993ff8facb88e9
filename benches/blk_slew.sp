* blk_slew: summing-branch cascodes while slewing the full-scale step
* The settle bench's step on the leaf blocks, wired as ed_core.spice and ensign_drive.spice
* wire them, with the cascodes XMPCL, XMPCR, XMNCL, XMNCR of ed_input read by name (design
* review R4): each one's least current over each edge and while slewing, and how long it stays
* under 0.1 uA after each edge (icas_off_us, the recovery R4 warns of). Printed, not gated.
* Not covered: mismatch, other step sizes, the drawn core (this bench stays on the schematic).

* ---- supply through 1 ohm, ramped from zero in 10 us
VDDs vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1

* ---- EN high with the supply; code 32 (T5 high, T4..T0 low), all through 1 kohm
Ren vdds EN 1k
Rt5 vdds T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k

* ---- input: 0.25 -> 2.75 V at 35 us and back at 55 us, 20 ns edges behind 5 kohm
Vin in0 0 pwl(0 0.25 35u 0.25 35.02u 2.75 55u 2.75 55.02u 0.25)
Rin in0 INP 5k

* ---- the leaf blocks (INN tied to OUT: the follower)
* the schematic parts of ed_core, to read their devices by name (design review R17)
.include ../circuits/ed_input.spice
.include ../circuits/ed_output.spice
.include ../circuits/ed_lines.spice
xbias VDD VSS EN pb pc nc nb idac ENI ENB ST ed_bias
xlines VDD VSS pb nb vfp vfn vap van ENI ENB ST ed_lines
xin VDD VSS INP OUT pb pc nc nb vfp vfn vap van SNL SNR SPR GP GN ed_input
xout VDD VSS GP GN SPR SNR OUT ENI ENB ed_output
xtrim VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim

* ---- spec load, returned to the bench ground
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k

.control
set num_threads=1
save v(out) v(inp) @m.xin.xmpcl.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmpcr.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmncl.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xin.xmncr.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 10n 75.2u 0 10n uic

* ---- tracking at the end of each level: the step must have been followed
let trk = abs(v(out) - v(inp))
meas tran trk_low_v max trk from=34u to=35u
meas tran trk_high_v max trk from=54u to=55u
meas tran trk_back_v max trk from=74u to=75u
let trk_a = (trk_low_v + trk_high_v + abs(trk_low_v - trk_high_v))/2
let track_err_mv = 1000*(trk_a + trk_back_v + abs(trk_a - trk_back_v))/2
echo "track_err_mv = $&track_err_mv"

* ---- lowest current of each cascode over each edge, in uA
* signed, > 0 drain to source for the NMOS and source to drain for the PMOS, as ngspice
* reports both; while slewing (50 ns after the edge to 10 us) and over the input edge
* itself, where the turning-off input device's Cgs couples the edge into its tail for ~20 ns
let pl = 1e6*@m.xin.xmpcl.msky130_fd_pr__pfet_g5v0d10v5[id]
let pr = 1e6*@m.xin.xmpcr.msky130_fd_pr__pfet_g5v0d10v5[id]
let nl = 1e6*@m.xin.xmncl.msky130_fd_pr__nfet_g5v0d10v5[id]
let nr = 1e6*@m.xin.xmncr.msky130_fd_pr__nfet_g5v0d10v5[id]
let icas_min_ua = 1e9
let icas_edge_min_ua = 1e9
* how long each cascode stays under 0.1 uA after each edge (us): the recovery that design review
* R4 warns of, edge and slewing together; icas_off_us = the longest
let icas_off_us = 0
foreach c pl pr nl nr
  let below = $c lt 0.1
  meas tran o1 integ below from=35u to=45u
  meas tran o2 integ below from=55u to=65u
  let off_$c = 1e6*(o1 + o2 + abs(o1 - o2))/2
  if off_$c > icas_off_us
    let icas_off_us = off_$c
  end
  meas tran m1 min $c from=35.05u to=45u
  meas tran m2 min $c from=55.05u to=65u
  meas tran e1 min $c from=35u to=35.05u
  meas tran e2 min $c from=55u to=55.05u
  let rise_$c = m1
  let fall_$c = m2
  foreach w m1 m2
    if $w < icas_min_ua
      let icas_min_ua = $w
    end
  end
  foreach w e1 e2
    if $w < icas_edge_min_ua
      let icas_edge_min_ua = $w
    end
  end
end

* ---- print, only where the buffer followed the step
if track_err_mv > 1
  echo "blk_slew: OUT misses INP by more than 1 mV at the end of a level; no cascode figure"
else
  foreach c pl pr nl nr
    let x = rise_$c
    echo "icas_rise_ua_$c = $&x"
    let x = fall_$c
    echo "icas_fall_ua_$c = $&x"
  end
  echo "icas_min_ua = $&icas_min_ua"
  echo "icas_edge_min_ua = $&icas_edge_min_ua"
  foreach c pl pr nl nr
    let x = off_$c
    echo "icas_off_us_$c = $&x"
  end
  echo "icas_off_us = $&icas_off_us"
end
.endc
.end
