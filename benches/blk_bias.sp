* blk_bias: ed_bias alone, its lines loaded by the real ed_core and ed_trim (design review R6, R10)
* Figures that explain the rows startup and iq and the bias budget, at the corner signoff supplies.
* Load: what hangs on the lines in the product. ed_core is a follower (INN = OUT) at INP = 1.5 V
* with the spec load, ed_trim at code 32 (T5 high). ed_bias alone is fed through the ammeter Vam.
* EN through 1 kohm with 10 ns edges. One transient from all nodes at 0 V (uic):
*   0..10 us  VDD ramps 0 -> vdd, EN follows it (high)
*   59.9 us   enabled values, read just before EN falls at 60 us
*   100 us    parked values; the EN-low supply current is averaged over 90..100 us
* Figures (enabled unless named):
*   ib_ua          bias current from a device: the drain current of XMBN1, the nb diode, which
*                  every nb unit copies
*   ib_rb_ua       V(rbs) / 70.9 kohm, RB's value at tt (at ss and ff it is off by RB's corner)
*   pb_v pc_v nc_v nb_v vfp_v vfn_v idac_v   the lines; st_v the start-up node ST (low = off)
*   i_on_ua        ed_bias's supply current, averaged over 55..59.9 us
*   vfp_rail_v vap_rail_v vfn_rail_v van_rail_v   R20: each replica line's distance from the
*                  rail of its feeding device (vfp, vap from VSS; vfn, van from VDD; op), probed
*                  at ed_core's level (the lines are made in its ed_lines)
*   ib_op_ua       ib_ua of an operating point (op) with VDD and EN at their DC values; R10:
*                  ib_op_dev_pct, its deviation from ib_ua, is printed only within 1%
*   t_bias90_us    from the start of the ramp until ib_ua last crosses 90% of its 59.9 us value;
*                  vdd_bias90_v the supply then; neither if the bias ends under 0.3 uA
*   i_off_na       ed_bias's supply current with EN low
*   *_park_mv      R6: each line's distance from the rail it parks on, EN low (pb, pc, idac, vfp
*                  below VDD; nb, nc, vfn above VSS); a line more than 50 mV away prints none
* rbs and XMBN1 are read by their schematic names; they move to port-level measures if ed_bias
* is drawn.
* Not covered: an op started from the zero state (a .nodeset would also seed the uic transient;
* the startup bench's EN-after-power-up case starts the IP from it), the slow (1 ms) ramp and
* re-enable (startup bench), supply steps and noise, mismatch, EN toggling faster than the
* bias settles.
.include ../circuits/ed_core.spice
* supply: DC value for the op, a 10 us ramp for the transient; Vam is ed_bias's ammeter
Vsup VDD 0 dc {vdd} pwl(0 0 10u {vdd})
Vam VDD VDDB dc 0
* EN: high with the supply, falls at 60 us (10 ns edge), through 1 kohm as from a chip pin
Ven en0 0 dc {vdd} pwl(0 0 10u {vdd} 60u {vdd} 60.01u 0)
Ren en0 EN 1k
* code 32 through 1 kohm pins
Rt5 VDD T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k
Vin INP 0 dc 1.5
XB VDDB 0 EN pb pc nc nb idac ENI ENB ST ed_bias
XC VDD 0 VDD 0 INP OUT pb pc nc nb SNL SNR OUT ENI ENB ST ed_core
XT VDD 0 T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k
.control
set num_threads=1
* ---- operating point (R10) --------------------------------------------------------------
op
let ib_op_ua = 1e6*@m.xb.xmbn1.msky130_fd_pr__nfet_g5v0d10v5[id]
set pop = $curplot
* replica lines (design review R20), made in the core (ed_lines) and probed at ed_core's level:
* each line's distance from the rail its stack hangs on (their sinks' and sources' saturation
* margins are blk_input's, which holds ed_lines as a schematic part)
let vdd_op = v(vdd)
let vfp_rail_v = v(xc.vfp)
let vap_rail_v = v(xc.vap)
let vfn_rail_v = vdd_op - v(xc.vfn)
let van_rail_v = vdd_op - v(xc.van)
echo "vfp_rail_v = $&vfp_rail_v"
echo "vap_rail_v = $&vap_rail_v"
echo "vfn_rail_v = $&vfn_rail_v"
echo "van_rail_v = $&van_rail_v"
* ---- power-up, enabled, then EN low --------------------------------------------------------
save v(vdd) v(pb) v(pc) v(nc) v(nb) v(xc.vfp) v(xc.vfn) v(xc.vap) v(xc.van) v(idac) v(xb.rbs) v(st) i(vam) @m.xb.xmbn1.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20n 100u 0 200n uic
let n = length(time)
if time[n - 1] < 99.9e-6
  echo "blk_bias: the transient stopped early; no transient figures"
else
  let ib = 1e6*@m.xb.xmbn1.msky130_fd_pr__nfet_g5v0d10v5[id]
  let ibrb = 1e6*v(xb.rbs)/70.9e3
  let idd_ua = 1e6*i(vam)
  let tus = 1e6*time
  * enabled, 50 us after the ramp
  meas tran ib_ua find ib at=59.9u
  meas tran ib_rb_ua find ibrb at=59.9u
  meas tran pb_v find v(pb) at=59.9u
  meas tran pc_v find v(pc) at=59.9u
  meas tran nc_v find v(nc) at=59.9u
  meas tran nb_v find v(nb) at=59.9u
  meas tran vfp_v find v(xc.vfp) at=59.9u
  meas tran vfn_v find v(xc.vfn) at=59.9u
  meas tran vap_v find v(xc.vap) at=59.9u
  meas tran van_v find v(xc.van) at=59.9u
  meas tran idac_v find v(idac) at=59.9u
  meas tran st_v find v(st) at=59.9u
  meas tran i_on_ua avg idd_ua from=55u to=59.9u
  let ibop = {$pop}.ib_op_ua
  echo "ib_op_ua = $&ibop"
  * EN low, 40 us after the edge
  let idd_na = 1000*idd_ua
  meas tran i_off_na avg idd_na from=90u to=100u
  * ---- R10 and start-up, if the bias started -----------------------------------------
  if ib_ua < 0.3
    echo "blk_bias: the bias never started (under 0.3 uA at 59.9 us); no R10 comparison, no start-up time"
  else
    * the op against the power-up transient
    let dop = 100*abs(ibop - ib_ua)/ib_ua
    if dop <= 1
      echo "ib_op_dev_pct = $&dop"
    else
      echo "blk_bias: R10 fails: the operating point's bias ($&ibop uA) is not the power-up transient's ($&ib_ua uA)"
    end
    * 90% of the enabled bias, timed from the start of the ramp
    let ib90 = 0.9*ib_ua
    meas tran t_bias90_us find tus when ib=$&ib90 cross=last to=59.9u
    meas tran vdd_bias90_v find v(vdd) when ib=$&ib90 cross=last to=59.9u
  end
  * ---- R6: each line's distance from the rail it parks on, EN low, at 100 us -----------
  let vd = v(vdd)[n - 1]
  let park = vector(9)
  let park[0] = 1000*(vd - v(pb)[n - 1])
  let park[1] = 1000*(vd - v(pc)[n - 1])
  let park[2] = 1000*(vd - v(idac)[n - 1])
  let park[3] = 1000*(vd - v(xc.vfp)[n - 1])
  let park[4] = 1000*v(nb)[n - 1]
  let park[5] = 1000*v(nc)[n - 1]
  let park[6] = 1000*v(xc.vfn)[n - 1]
  let park[7] = 1000*(vd - v(xc.vap)[n - 1])
  let park[8] = 1000*v(xc.van)[n - 1]
  let k = 0
  foreach ln pb pc idac vfp nb nc vfn vap van
    * the distance either way (a parked line can sit a few uV past its rail)
    let pk = abs(park[k])
    if pk <= 50
      echo "{$ln}_park_mv = $&pk"
    else
      echo "blk_bias: R6 fails: {$ln} parks $&pk mV from its rail (more than 50 mV); no figure"
    end
    let k = k + 1
  end
end
.endc
.end
