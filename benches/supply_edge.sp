* supply_edge: OUT's kick from 100 mV edges on either rail (rows supply_edge, supply_edge_recovery)
* The settled follower at INP = 0.25, 1.5 and 2.75 V; each rail's source steps up 100 mV in
* 20 ns and back 5 us later. Not covered: mismatch, edges while OUT slews, the EN and code pins.
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice

* first edge and input level (set by alterparam); edges at te, te+5u (VDD), te+10u, te+15u (VSS)
.param te=30u vin=1.5

* supply: ramped from zero in 10 us, then the edges, each source behind 1 ohm
VDDs vdds 0 pwl(0 0 10u {vdd} {te} {vdd} {te+20n} {vdd+0.1} {te+5u} {vdd+0.1} {te+5.02u} {vdd})
Rdd vdds VDD 1
VSSs vsss 0 pwl(0 0 {te+10u} 0 {te+10.02u} 0.1 {te+15u} 0.1 {te+15.02u} 0)
Rss VSS vsss 1

* enable with the supply; code 32; pins driven to the sources' rails through 1 kohm
Ren vdds EN 1k
Rt5 vdds T5 1k
Rt4 vsss T4 1k
Rt3 vsss T3 1k
Rt2 vsss T2 1k
Rt1 vsss T1 1k
Rt0 vsss T0 1k

* input: the DAC's level behind 5 kohm
Vin in0 0 dc {vin}
Rin in0 INP 5k
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive

* spec load, returned to the bench ground
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k

.control
set num_threads=1
save v(out) v(inp)
* te as in the netlist; figures are kept by level and edge (j) and printed only if all held
let te = 30e-6
let tstop = te + 20.2e-6
let ok = 1
let track_mv = vector(3)
let kick_mv = vector(12)
let recovery_us = vector(12)
let edge_vdd_mv = 0
let edge_vss_mv = 0
let edge_recovery_us = 0
let j = 0
foreach k 0 1 2
  if $k = 0
    set vin = 0.25
  end
  if $k = 1
    set vin = 1.5
  end
  if $k = 2
    set vin = 2.75
  end
  alterparam vin=$vin
  reset
  tran 10n $&const.tstop 0 10n uic

  * check that the follower tracks INP and has settled before the first edge
  let t_before = const.te - 2e-6
  let err = v(out) - v(inp)
  let trk = 1e9
  let vo_before = 1e9
  let vo_first = 1e9
  meas tran trk find err at=$&const.te
  meas tran vo_before find v(out) at=$&t_before
  meas tran vo_first find v(out) at=$&const.te
  let const.track_mv[$k] = 1000*trk
  if abs(trk) > 5e-3 or abs(vo_first - vo_before) > 1e-3
    echo "supply_edge: INP $vin V: a measure failed, or OUT is not settled at INP"
    let const.ok = 0
  end

  * each edge: kick from the value just before it, recovery into +-1 mV of the window's end
  let w = 0
  foreach e vdd_up vdd_down vss_up vss_down
    let t0 = const.te + 5e-6*w
    let t1 = t0 + 5e-6
    let vb = 1e9
    let vf = 1e9
    let vhi = 1e9
    let vlo = 1e9
    let devmax = 1e9
    meas tran vb find v(out) at=$&t0
    meas tran vf find v(out) at=$&t1
    meas tran vhi max v(out) from=$&t0 to=$&t1
    meas tran vlo min v(out) from=$&t0 to=$&t1
    let dev = abs(v(out) - vf) - 1m
    meas tran devmax max dev from=$&t0 to=$&t1
    let tl = t0
    if devmax > 0 and devmax < 1e8
      let tl = 1e9
      meas tran tl when dev=0 cross=last from=$&t0 to=$&t1
    end
    if vb > 1e8 or vf > 1e8 or vhi > 1e8 or vlo > 1e8 or devmax > 1e8 or tl > 1e8
      echo "supply_edge: INP $vin V, edge $e: a measure failed"
      let const.ok = 0
    end
    let kick = 1000*(vhi - vb)
    if vb - vlo > vhi - vb
      let kick = 1000*(vlo - vb)
    end
    let rec = 1e6*(tl - t0 - 10e-9)
    if rec < 0
      let rec = 0
    end
    let const.kick_mv[const.j] = kick
    let const.recovery_us[const.j] = rec
    if w < 2 and abs(kick) > const.edge_vdd_mv
      let const.edge_vdd_mv = abs(kick)
    end
    if w > 1 and abs(kick) > const.edge_vss_mv
      let const.edge_vss_mv = abs(kick)
    end
    if rec > const.edge_recovery_us
      let const.edge_recovery_us = rec
    end
    let w = w + 1
    let const.j = const.j + 1
  end
  setplot const
  destroy all
end

* print each level and edge, then the worst (kick signed: + is OUT up)
setplot const
if ok = 1
  let j = 0
  foreach lvl cm025 cm150 cm275
    let val = track_mv[j/4]
    echo "track_mv_$lvl = $&val"
    foreach e vdd_up vdd_down vss_up vss_down
      let val = kick_mv[j]
      echo "kick_mv_{$e}_$lvl = $&val"
      let val = recovery_us[j]
      echo "recovery_us_{$e}_$lvl = $&val"
      let j = j + 1
    end
  end
  let edge_mv = (edge_vdd_mv + edge_vss_mv + abs(edge_vdd_mv - edge_vss_mv))/2
  echo "edge_mv = $&edge_mv"
  echo "edge_vdd_mv = $&edge_vdd_mv"
  echo "edge_vss_mv = $&edge_vss_mv"
  echo "edge_recovery_us = $&edge_recovery_us"
else
  echo "supply_edge: a measure failed or OUT was not settled; no figures"
end
.endc
.end
