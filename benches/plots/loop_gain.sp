* plot_loop_gain: the stability bench's loop gain, written out for the datasheet
* The probe, load, levels and checks of the stability bench (benches/stability.sp), with its
* figures; loop_gain_inLEV.dat holds frequency and the real and imaginary parts of T at each
* level (025, 150, 275: INP in centivolts).
.include ../../circuits/ensign_drive.spice
.include ../../circuits/ed_core.spice
.param vin=1.5
* supplies: DC value for the operating point, a 10 us ramp from zero for the transient
VDDs vdds 0 dc {vdd} pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1
* EN high with the supply; code 32 (T5 high, T4..T0 low), all through 1 kohm
Ven en0 0 dc {vdd} pwl(0 0 10u {vdd})
Ren en0 EN 1k
Rt5 en0 T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k
* the DAC modelled as a source behind 5 kohm
Vin in0 0 dc {vin}
Rin in0 INP 5k
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP INN OUT ensign_drive
* loop-gain probe at the INN pin: zero DC, one injection active a run
Vinj INN OUT dc 0 ac 1
Iinj 0 OUT dc 0 ac 0
* spec load, returned to the bench ground
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* worst figures kept in the const plot; ok stays 1 only if every level's checks hold
let pmw = 1000
let fuw = 1e12
let gmw = 1000
let ok = 1
* levels named in centivolts: 025 = 0.25 V
foreach lev 025 150 275
  let vlev = $lev/100
  alter vin dc = $&vlev
  alter vinj acmag = 1
  alter iinj acmag = 0
  op
  let ib_op = 1e6*v(x1.xbias.rbs)/70.9k
  let out_op = v(out)
  set pop = $curplot
  ac dec 40 10 1g
  let tv = -v(out)/v(inn)
  set p1 = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 10 1g
  let iinn = -vinj#branch
  let ti = (1 - iinn)/iinn
  let t = ({$p1}.tv*ti - 1)/({$p1}.tv + ti + 2)
  let mag = db(t)
  let ph = 180/pi*cph(t)
  * write the loop gain of the level
  wrdata loop_gain_in{$lev}.dat t
  meas ac fu when mag=0 fall=1
  meas ac phu find ph at=fu
  meas ac a10 find mag at=10
  meas ac f180 when ph=-180 fall=1
  meas ac mag180 find mag at=f180
  let pm = 180 + phu
  let gm = -mag180
  let fu_mhz = fu/1e6
  set pac = $curplot
  tran 20n 60u uic
  let n = length(time)
  let ib_tr = 1e6*v(x1.xbias.rbs)[n-1]/70.9k
  let out_tr = v(out)[n-1]
  let dib = 100*abs({$pop}.ib_op - ib_tr)/ib_tr
  let dout = 1000*abs({$pop}.out_op - out_tr)
  let pm_l = {$pac}.pm
  let fu_l = {$pac}.fu_mhz
  let gm_l = {$pac}.gm
  let a10_l = {$pac}.a10
  let ibop_l = {$pop}.ib_op
  echo "pm_deg_in$lev = $&pm_l"
  echo "fu_mhz_in$lev = $&fu_l"
  echo "gm_db_in$lev = $&gm_l"
  echo "a10_db_in$lev = $&a10_l"
  echo "ibias_op_ua_in$lev = $&ibop_l"
  echo "ibias_tran_ua_in$lev = $&ib_tr"
  echo "dout_op_tran_mv_in$lev = $&dout"
  if dib > 1
    echo "plot_loop_gain: at level in$lev the operating point's bias differs from the power-up transient's"
    let const.ok = 0
  end
  if dout > 0.1
    echo "plot_loop_gain: at level in$lev the operating point's OUT differs from the power-up transient's"
    let const.ok = 0
  end
  if pm_l < const.pmw
    let const.pmw = pm_l
  end
  if fu_l < const.fuw
    let const.fuw = fu_l
  end
  if gm_l < const.gmw
    let const.gmw = gm_l
  end
end
setplot const
echo "fu_min_mhz = $&fuw"
echo "gm_min_db = $&gmw"
if ok = 1
  echo "pm_deg = $&pmw"
else
  echo "plot_loop_gain: no pm_deg, an operating point disagreed with its power-up transient"
end
.endc
.end
