* idle: output stage idle current, one sample of mismatch a run (rows output_idle, output_idle_mismatch)
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice
.include ../circuits/ed_bias.spice
.include ../circuits/ed_trim.spice

* supply through 1 ohm, ramped from zero in 10 us
VDDs vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1

* enable and code 32 (T5 high), each through 1 kohm
Ren vdds EN 1k
Rt5 vdds T5 1k
Rt4 0 T4 1k
Rt3 0 T3 1k
Rt2 0 T2 1k
Rt1 0 T1 1k
Rt0 0 T0 1k

* input: 1.5 V behind the DAC's 5 kohm
Vin in0 0 dc 1.5
Rin in0 INP 5k

* the IP from its blocks, wired as circuits/ensign_drive.spice wires them, with the output stage's
* supply ports VDDO and VSSO on 0 V ammeters (current into VDDO and out of VSSO positive)
Vaddo VDD vddo 0
Vavsso vsso VSS 0
xbias VDD VSS EN pb pc nc nb idac ENI ENB ST ed_bias
xcore VDD VSS vddo vsso INP OUT pb pc nc nb SNL SNR OUT ENI ENB ST ed_core
xtrim VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim

* load: the specification's, its 10 kohm returned to the input level (no DC load current)
Rls OUT ol 300
Cl ol 0 50p
Rl OUT mid 10k
Vmid mid 0 dc 1.5

.control
set num_threads=1
save v(out) vaddo#branch vavsso#branch v(xbias.rbs)

* power up and settle
tran 20n 20u uic

* measure over the last 1 us: the mean of the output stage's two port currents
meas tran ivddo_a avg vaddo#branch from=19u to=20u
meas tran ivsso_a avg vavsso#branch from=19u to=20u
meas tran vout_a avg v(out) from=19u to=20u
meas tran rbs_a avg v(xbias.rbs) from=19u to=20u
let iout_ua = 0.5e6*(ivddo_a + ivsso_a)
let ibias_ua = 1e6*rbs_a/70.9k
let track_mv = 1000*abs(vout_a - 1.5)

* print; no figure for a bias that did not start or an OUT off its level
echo "ibias_ua = $&ibias_ua"
echo "track_mv = $&track_mv"
if ibias_ua < 0.3
  echo "idle: the bias did not start; no iout_ua"
else
  if track_mv > 10
    echo "idle: OUT is not at its level; no iout_ua"
  else
    echo "iout_ua = $&iout_ua"
  end
end
.endc
.end
