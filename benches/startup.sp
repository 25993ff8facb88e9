* startup: start-up of the self-biased IP (row startup; design review R10, R11)
* Four cases, each a transient from all nodes at 0 V (uic), spec load, code 32 (T5 through
* 1 kohm to the supply), EN through 1 kohm with 10 ns edges:
*   a1  EN tied to the supply, VDD ramps 0 -> vdd in 10 us, INP = 1.5 V; timed from 10 us
*   a2  the same with a 1 ms ramp; timed from 1 ms
*   b   VDD ramps in 10 us with EN low, EN rises at 30 us (20 us after the ramp), INP = 1.5 V;
*       timed from the EN edge's midpoint
*   c   INP = 2.75 V, powered (10 us ramp) and enabled; EN falls at 30 us and rises at 50 us;
*       timed from the last EN edge's midpoint
*   d   as c, but EN rises at 32 us (low for 2 us); timed from the EN rise (design review R16)
* t = the later of: the last instant the bias current is outside 10% of its final value,
* and the last instant OUT is outside 1 mV of its final value (finals: 50 us after the
* reference), less the reference, and not below 0. The bias current is V(rbs) / RB in the
* beta multiplier (RB's value at tt, 70.9 kohm; only ratios are judged).
* t_start_us = the worst of a1, a2, b and c (the specification's four). A case whose bias ends
* under 0.3 uA (never started) prints no value, and then no t_start_us is printed (the row fails).
* overshoot_mv = the worst case (d included) of OUT beyond its final value after the reference,
* on the far side from OUT at the reference (0 if none). rail_excursion_mv = the worst of
* V(node) - V(VDD) and V(VSS) - V(node) over ed_bias's lines (list biasnodes) during b, c and d
* (0 if none; rows enable_overshoot and enable_rail_excursion). A failed measure or a case that
* never started voids both.
* Not covered: supply glitches, EN low for less than 2 us, mismatch.
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice
* case parameters (set by alterparam): supply ramp, EN level during the ramp (ea), after the
* edge at t1 = ramp + 20 us (eb) and after the edge at t2 = t1 + tlow (ec), input level
.param ramp=10u ea=1 eb=1 ec=1 tlow=20u vin=1.5
VDDs vdds 0 pwl(0 0 {ramp} {vdd})
Rdd vdds VDD 1
Rss VSS 0 1
Ven en0 0 pwl(0 0 {ramp} {ea*vdd} {ramp+20u} {ea*vdd} {ramp+20.01u} {eb*vdd} {ramp+20u+tlow} {eb*vdd} {ramp+20.01u+tlow} {ec*vdd})
Ren en0 EN 1k
Rt5 vdds T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k
Vin in0 0 dc {vin}
Rin in0 INP 5k
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k
.control
set num_threads=1
* the bias lines of ed_bias that rail_excursion_mv watches (ports as x1's nets)
set biasnodes = ( x1.pb x1.pc x1.nc x1.nb x1.xcore.vfp x1.xcore.vfn x1.xcore.vap x1.xcore.van x1.idac x1.xbias.rbs )
save v(out) v(vdd) v(vss)
foreach n $biasnodes
  save v($n)
end
let ok = 1
let t_worst = 0
let ok_edge = 1
let os_worst = 0
let rail_worst = 0
* case 1 = a1, 2 = a2, 3 = b, 4 = c, 5 = d
foreach k 1 2 3 4 5
  if $k = 1
    set case = a1
    alterparam ramp=10u
    alterparam ea=1
    alterparam eb=1
    alterparam ec=1
    alterparam tlow=20u
    alterparam vin=1.5
    let tref = 10e-6
  end
  if $k = 2
    set case = a2
    alterparam ramp=1m
    alterparam ea=1
    alterparam eb=1
    alterparam ec=1
    alterparam tlow=20u
    alterparam vin=1.5
    let tref = 1e-3
  end
  if $k = 3
    set case = b
    alterparam ramp=10u
    alterparam ea=0
    alterparam eb=1
    alterparam ec=1
    alterparam tlow=20u
    alterparam vin=1.5
    let tref = 30.005e-6
  end
  if $k = 4
    set case = c
    alterparam ramp=10u
    alterparam ea=1
    alterparam eb=0
    alterparam ec=1
    alterparam tlow=20u
    alterparam vin=2.75
    let tref = 50.005e-6
  end
  if $k = 5
    set case = d
    alterparam ramp=10u
    alterparam ea=1
    alterparam eb=0
    alterparam ec=1
    alterparam tlow=2u
    alterparam vin=2.75
    let tref = 32.005e-6
  end
  reset
  let tend = tref + 50e-6
  let tstop = tend + 0.2e-6
  if $k = 2
    tran 20n $&tstop 0 100n uic
  else
    tran 10n $&tstop 0 20n uic
  end
  let ib = 1e6*v(x1.xbias.rbs)/70.9e3
  meas tran ib_f find ib at=$&const.tend
  meas tran vo_f find v(out) at=$&const.tend
  let eb = abs(ib - ib_f) - 0.1*ib_f
  let eo = abs(v(out) - vo_f) - 1e-3
  meas tran tl_b when eb=0 cross=last to=$&const.tend
  meas tran tl_o when eo=0 cross=last to=$&const.tend
  let t_b = 1e6*(tl_b - const.tref)
  let t_o = 1e6*(tl_o - const.tref)
  let t_case = 0
  if t_b > t_case
    let t_case = t_b
  end
  if t_o > t_case
    let t_case = t_o
  end
  echo "ibias_final_ua_$case = $&ib_f"
  echo "t_bias_us_$case = $&t_b"
  echo "t_out_us_$case = $&t_o"
  if ib_f < 0.3
    echo "startup: case $case: the bias never started; no value"
    if $k < 5
      let const.ok = 0
    end
    let const.ok_edge = 0
  else
    echo "t_start_us_$case = $&t_case"
    if $k < 5 and t_case > const.t_worst
      let const.t_worst = t_case
    end
  end

  * overshoot: OUT beyond its final value, on the far side from OUT at the reference
  let vo_ref = 1e9
  let os_max = 1e9
  meas tran vo_ref find v(out) at=$&const.tref
  let beyond = (1 - 2*(vo_ref gt vo_f))*(v(out) - vo_f)
  meas tran os_max max beyond from=$&const.tref to=$&const.tend
  if vo_ref > 1e8 or os_max > 1e8
    echo "startup: case $case: an overshoot measure failed"
    let const.ok_edge = 0
  else
    let os = 0
    if os_max > 0
      let os = 1000*os_max
    end
    echo "overshoot_mv_$case = $&os"
    if os > const.os_worst
      let const.os_worst = os
    end
  end

  * rail excursion of the bias lines, in the cases with EN edges
  if $k > 2
    let rail = 0
    let rail_ok = 1
    set rail_node = none
    foreach n $biasnodes
      let above = v($n) - v(vdd)
      let below = v(vss) - v($n)
      let m_above = 1e9
      let m_below = 1e9
      meas tran m_above max above
      meas tran m_below max below
      if m_above > 1e8 or m_below > 1e8
        echo "startup: case $case: a rail measure failed at $n"
        let rail_ok = 0
        let const.ok_edge = 0
      end
      if m_above > rail
        let rail = m_above
        set rail_node = $n
      end
      if m_below > rail
        let rail = m_below
        set rail_node = $n
      end
    end
    if rail_ok = 1
      let rail = 1000*rail
      echo "rail_excursion_mv_$case = $&rail"
      echo "startup: case $case: the worst rail excursion is at node $rail_node"
      if rail > const.rail_worst
        let const.rail_worst = rail
      end
    end
  end
  setplot const
  destroy all
end
setplot const
if ok = 1
  echo "t_start_us = $&t_worst"
else
  echo "startup: a case did not start; no t_start_us"
end
if ok_edge = 1
  echo "overshoot_mv = $&os_worst"
  echo "rail_excursion_mv = $&rail_worst"
else
  echo "startup: a case did not start or a measure failed; no overshoot_mv, no rail_excursion_mv"
end
.endc
.end
