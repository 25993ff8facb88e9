* noise_parts: output noise at OUT by contributor, on the schematic parts
.include ../circuits/ed_bias.spice
.include ../circuits/ed_trim.spice
.include ../circuits/ed_core.spice

* build the IP of its schematic parts, as circuits/ensign_drive.spice and circuits/ed_core.spice
* wire them, so that each device keeps its schematic name (the drawn core's are renumbered)
.subckt parts_core VDD VSS VDDO VSSO INP INN pb pc nc nb SNL SNR OUT ENI ENB ST
xin VDD VSS INP INN pb pc nc nb vfp vfn vap van SNL SNR SPR GP GN ed_input
xlines VDD VSS pb nb vfp vfn vap van ENI ENB ST ed_lines
xout VDDO VSSO GP GN SPR SNR OUT ENI ENB ed_output
.ends parts_core
.subckt parts_drive VDD VSS EN T5 T4 T3 T2 T1 T0 INP INN OUT
xbias VDD VSS EN pb pc nc nb idac ENI ENB ST ed_bias
xcore VDD VSS VDD VSS INP INN pb pc nc nb SNL SNR OUT ENI ENB ST parts_core
xtrim VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim
.ends parts_drive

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
X1 VDD VSS EN T5 T4 T3 T2 T1 T0 INP OUT OUT parts_drive

* load: the specification's, returned to the bench ground
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k

* use ngspice's default sparse solver: KLU breaks .noise
.option sparse

.control
set num_threads=1

* run the operating point
op
let ib_op = 1e6*v(x1.xbias.rbs)/70.9k
let out_op = v(out)
set ib_op = $&ib_op
set out_op = $&out_op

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
