* swing: output swing against each rail while driving 10 kohm (rows swing_high, swing_low)
* Two copies of the IP, each with its own supplies (code 32, EN high):
*   XH: INP = VDD (through 5 kohm), 10 kohm from OUT to VSS: high_mv = vdd - V(OUT)
*   XL: INP = VSS (through 5 kohm), 10 kohm from OUT to VDD: low_mv = V(OUT) - 0
* Both taken against the supply source and the bench ground, not the pins (1 ohm away), so
* the figure is not flattered by the supply resistors. 300 ohm + 50 pF to ground stay on OUT.
* Figures from the operating point, which is compared with a power-up transient (bias
* current within 1 %, OUT within 0.1 mV), or no figure is printed (design review R10).
* Not covered: swing under the 300 ohm transient load, mismatch.
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice
* --- high side
VDDh vddh 0 dc {vdd} pwl(0 0 10u {vdd})
Rddh vddh VDDH 1
Rssh VSSH 0 1
Renh vddh ENH 1k
Rt5h vddh T5H 1k
Rt4h 0 T4H 1k
Rt3h 0 T3H 1k
Rt2h 0 T2H 1k
Rt1h 0 T1H 1k
Rt0h 0 T0H 1k
Rinh vddh INPH 5k
XH VDDH VSSH ENH T5H T4H T3H T2H T1H T0H INPH OUTH OUTH ensign_drive
Rlh OUTH VSSH 10k
Rlsh OUTH olh 300
Clh olh 0 50p
* --- low side
VDDl vddl 0 dc {vdd} pwl(0 0 10u {vdd})
Rddl vddl VDDL 1
Rssl VSSL 0 1
Renl vddl ENL 1k
Rt5l vddl T5L 1k
Rt4l 0 T4L 1k
Rt3l 0 T3L 1k
Rt2l 0 T2L 1k
Rt1l 0 T1L 1k
Rt0l 0 T0L 1k
Rinl 0 INPL 5k
XL VDDL VSSL ENL T5L T4L T3L T2L T1L T0L INPL OUTL OUTL ensign_drive
Rll OUTL VDDL 10k
Rlsl OUTL oll 300
Cll oll 0 50p
* a 1e13 ohm shunt from every node to ground: with OUT at a rail the current limit's mirrors
* (ed_output) idle with no current, their diode nodes held only by gmin, and the operating point
* at ss_cold did not converge (gmin and source stepping failed); 0.3 pA a node at 3.0 V
.option rshunt=1e13
.control
set num_threads=1
op
let high_mv = 1000*(v(vddh) - v(outh))
let low_mv = 1000*v(outl)
let ibh_op = 1e6*v(xh.xbias.rbs)/70.9k
let ibl_op = 1e6*v(xl.xbias.rbs)/70.9k
let oh_op = v(outh)
let ol_op = v(outl)
set pop = $curplot
tran 20n 60u uic
let n = length(time)
let ibh_tr = 1e6*v(xh.xbias.rbs)[n-1]/70.9k
let ibl_tr = 1e6*v(xl.xbias.rbs)[n-1]/70.9k
let ibh_l = {$pop}.ibh_op
let ibl_l = {$pop}.ibl_op
let doh = 1000*abs({$pop}.oh_op - v(outh)[n-1])
let dol = 1000*abs({$pop}.ol_op - v(outl)[n-1])
let dibh = 100*abs(ibh_l - ibh_tr)/ibh_tr
let dibl = 100*abs(ibl_l - ibl_tr)/ibl_tr
echo "ibias_op_high_ua = $&ibh_l"
echo "ibias_tran_high_ua = $&ibh_tr"
echo "ibias_op_low_ua = $&ibl_l"
echo "ibias_tran_low_ua = $&ibl_tr"
echo "dout_op_tran_high_mv = $&doh"
echo "dout_op_tran_low_mv = $&dol"
let ok = 1
if dibh > 1
  let ok = 0
end
if dibl > 1
  let ok = 0
end
if doh > 0.1
  let ok = 0
end
if dol > 0.1
  let ok = 0
end
set ok = $&ok
setplot $pop
if $ok = 1
  echo "high_mv = $&high_mv"
  echo "low_mv = $&low_mv"
else
  echo "swing: no figures, an operating point disagreed with its power-up transient"
end
.endc
.end
