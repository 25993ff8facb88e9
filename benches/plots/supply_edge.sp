* plot_supply_edge: the supply_edge bench at INP 1.5 V, written out for the datasheet
* The circuit, edges and measures of the supply_edge bench (benches/supply_edge.sp) at its
* middle level only; supply_edge.dat holds time and V(OUT). Not run here: INP 0.25 and 2.75 V.
.include ../../circuits/ensign_drive.spice
.include ../../circuits/ed_core.spice

* first edge and input level; edges at te, te+5u (VDD), te+10u, te+15u (VSS)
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
set wr_singlescale
set wr_vecnames
save v(out) v(inp)
* te + 20.2 us, te = 30 us as in the netlist
tran 10n 50.2u 0 10n uic

* write the curve
wrdata supply_edge.dat v(out)

* figures are kept by edge and printed only if every measure held
let te = 30e-6
let ok = 1
let kick_mv = vector(4)
let recovery_us = vector(4)

* check that the follower tracks INP and has settled before the first edge
let t_before = te - 2e-6
let err = v(out) - v(inp)
let trk = 1e9
let vo_before = 1e9
let vo_first = 1e9
meas tran trk find err at=$&te
meas tran vo_before find v(out) at=$&t_before
meas tran vo_first find v(out) at=$&te
let track_mv = 1000*trk
if abs(trk) > 5e-3 or abs(vo_first - vo_before) > 1e-3
  echo "plot_supply_edge: a measure failed, or OUT is not settled at INP"
  let ok = 0
end

* each edge: kick from the value just before it, recovery into +-1 mV of the window's end
let w = 0
foreach e vdd_up vdd_down vss_up vss_down
  let t0 = te + 5e-6*w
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
    echo "plot_supply_edge: edge $e: a measure failed"
    let ok = 0
  end
  let kick = 1000*(vhi - vb)
  if vb - vlo > vhi - vb
    let kick = 1000*(vlo - vb)
  end
  let rec = 1e6*(tl - t0 - 10e-9)
  if rec < 0
    let rec = 0
  end
  let kick_mv[w] = kick
  let recovery_us[w] = rec
  let w = w + 1
end

* print each edge (kick signed: + is OUT up)
if ok = 1
  echo "track_mv_cm150 = $&track_mv"
  let w = 0
  foreach e vdd_up vdd_down vss_up vss_down
    let val = kick_mv[w]
    echo "kick_mv_{$e}_cm150 = $&val"
    let val = recovery_us[w]
    echo "recovery_us_{$e}_cm150 = $&val"
    let w = w + 1
  end
else
  echo "plot_supply_edge: a measure failed or OUT was not settled; no figures"
end
.endc
.end
