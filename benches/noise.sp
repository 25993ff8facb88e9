* noise: output noise of the follower at OUT, 1 Hz to 100 MHz
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice

* supply: DC value for the operating point, a 10 us ramp from zero for the transient
VDDs vdds 0 dc {vdd} pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1

* enable and code 32 (T5 high), each pin through 1 kohm
Ven en0 0 dc {vdd} pwl(0 0 10u {vdd})
Ren en0 EN 1k
Rt5 en0 T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k

* input: 1.5 V behind the DAC's 5 kohm; the follower closed at the pin
Vin in0 0 dc 1.5 ac 1
Rin in0 INP 5k
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT ensign_drive

* load: the specification's, returned to the bench ground
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k

* check the kit's poly resistor: ~200 kohm alone on a current source, its noise against 4kTR
Irc 0 rc dc 1n ac 1
XRC rc 0 0 sky130_fd_pr__res_high_po W=0.5 L=298
Btk tk 0 V=temper+273.15
Rtk tk 0 1

* use ngspice's default sparse solver: KLU breaks .noise
.option sparse

.control
set num_threads=1

* run the operating point
op
let ib_op = 1e6*v(x1.xbias.rbs)/70.9k
let out_op = v(out)
let r_check = v(rc)/1e-9
let x = v(rc)/1e-6
set res_kohm = $&x
let t_kelvin = v(tk)
set ib_op = $&ib_op
set out_op = $&out_op
set r_check = $&r_check
set t_kelvin = $&t_kelvin

* run the poly resistor's noise
noise v(rc) irc dec 1 1k 10k
setplot noise1
let r_density = onoise_spectrum[0]
let r_expected = sqrt(4*1.380649e-23*$t_kelvin*$r_check)
let r_ratio = r_density/r_expected
let x = 1e9*r_density
set res_density = $&x
let x = 1e9*r_expected
set res_expected = $&x
set res_ratio = $&r_ratio
destroy all

* run the noise at OUT, each device's contribution kept (one summary a point)
noise v(out) vin dec 20 1 100meg 1
setplot noise1
write noise_spectra.raw
setplot noise2
write noise_totals.raw
let x = 1e6*onoise_total
echo "noise_ngspice_total_uv = $&x"
destroy all

* power up, and compare the bias and OUT with the operating point's (design review R10)
save v(out) v(x1.xbias.rbs)
tran 20n 60u uic
let n = length(time)
let ib_tr = 1e6*v(x1.xbias.rbs)[n-1]/70.9k
let out_tr = v(out)[n-1]
let dib = 100*abs($ib_op - ib_tr)/ib_tr
let dout = 1000*abs($out_op - out_tr)

* print
echo "ibias_op_ua = $ib_op"
echo "ibias_tran_ua = $&ib_tr"
echo "dout_op_tran_mv = $&dout"
echo "res_check_kohm = $res_kohm"
echo "res_density_nv = $res_density"
echo "res_4ktr_nv = $res_expected"
echo "res_noise_ratio = $res_ratio"
if dib > 1
  echo "noise: the operating point's bias differs from the power-up transient's; no noise figure"
else
  if dout > 0.1
    echo "noise: the operating point's OUT differs from the power-up transient's; no noise figure"
  else
    echo "noise_operating_point_held"
  end
end
.endc
.end
