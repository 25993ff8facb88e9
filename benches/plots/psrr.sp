* plot_psrr: the psrr bench's rejection curves, written out for the datasheet
* The conditions and checks of the psrr bench (benches/psrr.sp), with its figures;
* psrr_vdd.dat and psrr_vss.dat hold frequency and the real and imaginary parts of
* V(OUT)/V(supply source) for 1 V AC on that rail's source.
.include ../../circuits/ensign_drive.spice
.include ../../circuits/ed_core.spice
VDDs vdds 0 dc {vdd} ac 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
VSSs vsss 0 dc 0 ac 0
Rss VSS vsss 1
* EN high with the supply; code 32 (T5 high, T4..T0 low), all through 1 kohm
Ven en0 0 dc {vdd} pwl(0 0 10u {vdd})
Ren en0 EN 1k
Rt5 en0 T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k
Vin in0 0 dc 1.5
Rin in0 INP 5k
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ib_op = 1e6*v(x1.xbias.rbs)/70.9k
let out_op = v(out)
set pop = $curplot
tran 20n 60u uic
let n = length(time)
let ib_tr = 1e6*v(x1.xbias.rbs)[n-1]/70.9k
let out_tr = v(out)[n-1]
let ibop_l = {$pop}.ib_op
let dib = 100*abs(ibop_l - ib_tr)/ib_tr
let dout = 1000*abs({$pop}.out_op - out_tr)
echo "ibias_op_ua = $&ibop_l"
echo "ibias_tran_ua = $&ib_tr"
echo "dout_op_tran_mv = $&dout"
let ok = 1
if dib > 1
  echo "plot_psrr: the operating point's bias differs from the power-up transient's"
  let ok = 0
end
if dout > 0.1
  echo "plot_psrr: the operating point's OUT differs from the power-up transient's"
  let ok = 0
end
set ok = $&ok
alter vdds acmag = 1
ac dec 20 1 10meg
* write the VDD rail's transfer
let h_vdd = v(out)/v(vdds)
wrdata psrr_vdd.dat h_vdd
let rej = -db(v(out)/v(vdds))
meas ac vdd_dc find rej at=1
meas ac vdd_100k find rej at=100k
meas ac vdd_1m find rej at=1meg
alter vdds acmag = 0
alter vsss acmag = 1
ac dec 20 1 10meg
* write the VSS rail's transfer
let h_vss = v(out)/v(vsss)
wrdata psrr_vss.dat h_vss
let rej = -db(v(out)/v(vsss))
meas ac vss_dc find rej at=1
meas ac vss_100k find rej at=100k
meas ac vss_1m find rej at=1meg
if $ok = 1
  setplot ac1
  echo "vdd_dc_db = $&vdd_dc"
  echo "vdd_100k_db = $&vdd_100k"
  echo "vdd_1meg_db = $&vdd_1m"
  setplot ac2
  echo "vss_dc_db = $&vss_dc"
  echo "vss_100k_db = $&vss_100k"
  echo "vss_1meg_db = $&vss_1m"
else
  echo "plot_psrr: no figures, the operating point disagreed with its power-up transient"
end
.endc
.end
