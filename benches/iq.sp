* iq: quiescent current (rows quiescent, quiescent_stretch)
* From all nodes at 0 V (uic): VDD ramps in 10 us with EN following it, INP = 1.5 V, code 32,
* the 10 kohm returned to a 1.5 V source so no DC load current flows (300 ohm + 50 pF stay).
* iq_ua = VDD source current averaged over the last 1 us of a 30 us transient, every block
* included. Also printed: the same with the 10 kohm to ground (iq_gnd_ua), with EN held low
* (iq_off_ua, design review R6), and the output stage's idle current (iout_ua, R7: the mean of
* MP's and MN's drain currents, summed over their fingers; these device probes read the
* schematic's names and have to move to a port-level measure once the core is extracted).
* Not covered: mismatch, the current while slewing.
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice
VDDs vdds 0 pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1
Ven en0 0 pwl(0 0 10u {vdd})
Ren en0 EN 1k
Vt5 t5 0 pwl(0 0 10u {vdd})
Rt5 t5 T5 1k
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
Vmid mid 0 dc 1.5
Rl OUT mid 10k
.control
set num_threads=1
save vdds#branch v(out) @m.x1.xcore.xout.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp6.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp7.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp10.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x1.xcore.xout.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xcore.xout.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xcore.xout.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xcore.xout.xmn4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.x1.xcore.xout.xmn5.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20n 30u uic
let idd = -vdds#branch
meas tran iq_a avg idd from=29u to=30u
let iq_ua = 1e6*iq_a
let imp = @m.x1.xcore.xout.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp4.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp5.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp6.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp7.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp8.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp9.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp10.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
let imn = @m.x1.xcore.xout.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmn4.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.x1.xcore.xout.xmn5.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran imp_a avg imp from=29u to=30u
meas tran imn_a avg imn from=29u to=30u
let iout_ua = 0.5e6*(abs(imp_a) + abs(imn_a))
echo "iq_ua = $&iq_ua"
echo "iout_ua = $&iout_ua"
alter vmid dc = 0
tran 20n 30u uic
let idd = -vdds#branch
meas tran iqg_a avg idd from=29u to=30u
let iq_gnd_ua = 1e6*iqg_a
echo "iq_gnd_ua = $&iq_gnd_ua"
alter vmid dc = 1.5
alter @ven[pwl] = [ 0 0 10u 0 ]
tran 20n 30u uic
let idd = -vdds#branch
meas tran iqo_a avg idd from=29u to=30u
let iq_off_ua = 1e6*iqo_a
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
