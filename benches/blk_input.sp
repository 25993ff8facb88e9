* blk_input: ed_input alone in the follower, biased by ed_bias, loaded by ed_output and the spec load
* Serves the model's table of Gm against common mode, design review R1 (I_tail/Gm >= 0.2 V) and
* R3 (ss_cold, 3.0 V: P pair on to >= 1.65 V, N pair on from <= 1.35 V), at the corner signoff
* supplies (models, temperature, {vdd}).
* Circuit: ed_bias (EN high through 1 kohm) makes the bias lines and ENI/ENB, ed_lines the replica
* lines; ed_input drives its real next stage ed_output (GP, GN, SPR, SNR); the spec load (300 ohm + 50 pF, and 10 kohm to
* ground; returned at 1.5 V for the idle operating point) on OUT; INN tied to OUT (follower);
* INP from an ideal source. Supply through 1 ohm.
* SNL and SNR carry no trim DAC (code 32 would add about 0.12 uA to each and move Vd by one
* trim unit, about 0.2 mV).
* Gm of each pair, with the follower closed: a floating bench source Istep takes DI out of SNR and
* puts it into SNL, as the trim DAC does, and the loop answers with a differential input
* Vd = V(INP) - V(INN). At INP = 0.25, 0.75, 1.5, 2.25 and 2.75 V, a three-point DC sweep of DI
* (-0.05, 0, +0.05 uA; Vd spans 10-21 mV) gives, by central difference,
*   Gm_N = D(Id(XMN1) - Id(XMN2)) / D(Vd),   Gm_P = D(|Id(XMP2)| - |Id(XMP1)|) / D(Vd),
* drain currents read from the devices (a DC measure: no AC device currents needed). Against
* DI = +-0.15 uA the figures moved by < 0.4 % at tt, so the step's own error is < 0.1 %.
* I_tail/Gm is printed where the pair is on (N: 1.5-2.75 V, P: 0.25-1.5 V).
* Tail currents: the sum of the three tail fingers' drain currents, from a DC sweep of INP from
* 0 to VDD (at the pin) in 10 mV with DI = 0; "full" is the largest over the sweep.
* n_pair_bottom_v: the INP where the N tail first reaches 90 % of full (rising);
* p_pair_top_v: the INP where the P tail first falls below 90 % of full;
* itail_p_slope_uav_cm150: the P tail's loss per volt of INP at 1.5 V (+-50 mV), about its gain
* per volt of VDD there, since its Vsd is VDD - INP - Vsg - I R (R3's failing case: 10 uA/V);
* itail_n_slope_uav_cm150: the N tail's gain per volt of INP there.
* The x axis is INP; OUT (= INN) follows it, so Vd stays small, except near the rails.
* Floating source (design review R14): at INP = 0.25, 1.5 and 2.75 V, DI = 0, the branch current
* I_L (both halves' drain currents) and each half's share of it; floating_share_pct = the least.
* The class-AB loops at idle (an operating point at INP = 1.5 V with the 10 kohm returned at
* 1.5 V, so no load current): the driver's two currents, MN's idle current, and gm/Id (1/V) of
* one finger of MDN, MDP, MN and MP, and (gm + gmbs)/Id of MDN and MDP.
* Right-branch cascodes XMNCR and XMPCR: Vds - Vdsat at INP = 0.25, 1.5 and 2.75 V, DI = 0
* (casc_*_margin_v_cm*, casc_margin_v the least; design review R27). Replica lines (design
* review R20), made by ed_lines, a schematic part here: the saturation margin of the upper device
* that feeds each line, at the operating point of step 1 (replica_margin_v the least of four).
* Node voltages of the first stage at INP = 1.5 V, DI = 0 (headroom): GP, GN, SPR, SNR, SPL, SNL,
* FLT, FLB, the tail drains tn, tp; and Vd there (vd_mv_cm150, the untrimmed systematic offset).
* Liveness (design review R10): the operating point at 1.5 V is compared with a power-up transient
* (bias current within 1 %, OUT within 0.1 mV); the bias current at every point of every sweep,
* and the sweep's OUT at 1.5 V, with the transient's. If any check fails, no figure is printed.
* Bias current = V(xbias.rbs) / 70.9 kohm (RB at tt; only the ratio is judged).
* Not covered: mismatch, the trim DAC's load on SNL/SNR, Gm against frequency, the input range
* while slewing, supply other than the corner's.
* The device probes read the schematic's names (XMN1, XMN2, XMP1, XMP2, XMNT1-3, XMPT1-3,
* XMFN1-6, XMFP1-6, XMDN1, XMDP1, and ed_output's XMN1, XMP1): probes of a schematic block
* bench, which design review R17 allows.

* ---- supply through 1 ohm: DC value for the sweeps, a 10 us ramp from zero for the transient
VDDs vdds 0 dc {vdd} pwl(0 0 10u {vdd})
Rdd vdds VDD 1
Rss VSS 0 1
* EN high with the supply, through 1 kohm
Ven en0 0 dc {vdd} pwl(0 0 10u {vdd})
Ren en0 EN 1k
* INP: the common mode, ideal (swept)
Vin INP 0 dc 1.5
* the differential stimulus: DI out of SNR into SNL (bench part, zero for the liveness check)
Istep SNR SNL dc 0

* the schematic parts of ed_core, to read their devices by name (design review R17)
.include ../circuits/ed_input.spice
.include ../circuits/ed_output.spice
.include ../circuits/ed_lines.spice
xbias VDD VSS EN pb pc nc nb idac ENI ENB ST ed_bias
xlines VDD VSS pb nb vfp vfn vap van ENI ENB ST ed_lines
xin VDD VSS INP OUT pb pc nc nb vfp vfn vap van SNL SNR SPR GP GN ed_input
xout VDD VSS GP GN SPR SNR OUT ENI ENB ed_output
* spec load, returned to the bench ground
Rls OUT ol 300
Cl ol 0 50p
Rl OUT rlr 10k
* the 10 kohm's return: ground, but 1.5 V for the idle operating point of step 4
Vrl rlr 0 dc 0

.control
set num_threads=1
save v(out) v(inp) v(vdd) v(xbias.rbs) v(gp) v(gn) v(spr) v(snr) v(snl) v(xin.spl) v(xin.flt) v(xin.flb) v(xin.tn) v(xin.tp)
+ @m.xin.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xin.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xin.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xin.xmnt1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xin.xmnt2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xin.xmnt3.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xin.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xin.xmpt3.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xin.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xin.xmfn2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xin.xmfn3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xin.xmfn4.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xin.xmfn5.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xin.xmfn6.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xin.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmfp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmfp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmfp4.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmfp5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmfp6.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xin.xmdn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xin.xmdn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xin.xmdp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xin.xmdp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
+ @m.xin.xmdn1.msky130_fd_pr__nfet_g5v0d10v5[gmbs] @m.xin.xmdp1.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
+ @m.xin.xmncr.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xin.xmpcr.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ v(vfp) v(vap) v(vfn) v(van) v(xlines.xsvp) v(xlines.xsap) v(xlines.xsvn) v(xlines.xsan)
+ @m.xlines.xmvp1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlines.xmvap1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xlines.xmvn1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xlines.xmvan1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xout.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xout.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xout.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xout.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
* scalars are kept as variables ($name), since each analysis makes a new current plot
* ---- 1. liveness: the operating point at INP = 1.5 V against a power-up transient ---------
op
let ib_op = 1e6*v(xbias.rbs)/70.9k
let out_op = v(out)
let vtop = v(vdd)
* replica lines (design review R20): the saturation margin (Vds - Vdsat) of the upper of the two
* series devices that feed each line in ed_lines (the lower one is the other half of one long
* device and sits in triode by design)
let x = v(vfp) - v(xlines.xsvp) - @m.xlines.xmvp1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
set vfp_sink_margin = $&x
let x = v(vap) - v(xlines.xsap) - @m.xlines.xmvap1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
set vap_sink_margin = $&x
let x = v(xlines.xsvn) - v(vfn) - abs(@m.xlines.xmvn1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
set vfn_source_margin = $&x
let x = v(xlines.xsan) - v(van) - abs(@m.xlines.xmvan1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
set van_source_margin = $&x
set ib_op = $&ib_op
set out_op = $&out_op
set vstop = $&vtop
tran 20n 60u uic
let n = length(time)
let ib_tr = 1e6*v(xbias.rbs)[n-1]/70.9k
let out_tr = v(out)[n-1]
set ib_tr = $&ib_tr
set out_tr = $&out_tr
set ok = 1
if 100*abs($ib_op - $ib_tr)/$ib_tr > 1
  echo "blk_input: the operating point's bias current differs from the power-up transient's"
  set ok = 0
end
if 1000*abs($out_op - $out_tr) > 0.1
  echo "blk_input: the operating point's OUT differs from the power-up transient's"
  set ok = 0
end
* ---- 2. INP swept 0 to VDD (at the pin) in 10 mV, DI = 0: the tail currents ---------------
dc vin 0 $vstop 10m
set psw = $curplot
let dib = 100*vecmax(abs(1e6*v(xbias.rbs)/70.9k - $ib_tr))/$ib_tr
if dib > 1
  echo "blk_input: a point of the sweep has a bias current off the power-up transient's by over 1 %"
  set ok = 0
end
let outsw = v(out)
let vinsw = v(inp)
let ksw = 150
* the 10 mV grid puts INP = 1.5 V at index 150
if abs(vinsw[ksw] - 1.5) > 1u
  echo "blk_input: the sweep's grid misses INP = 1.5 V"
  set ok = 0
end
if 1000*abs(outsw[ksw] - $out_tr) > 0.1
  echo "blk_input: the sweep's OUT at 1.5 V differs from the power-up transient's"
  set ok = 0
end
let itn = @m.xin.xmnt1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xin.xmnt2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xin.xmnt3.msky130_fd_pr__nfet_g5v0d10v5[id]
let itp = abs(@m.xin.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xin.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xin.xmpt3.msky130_fd_pr__pfet_g5v0d10v5[id])
let itn_full = vecmax(itn)
let itp_full = vecmax(itp)
let itn_rel = itn/itn_full
let itp_rel = itp/itp_full
* slope of each tail against INP at 1.5 V (uA/V, +-50 mV): the P tail loses what it would gain
* per volt of VDD there (its Vsd is VDD - INP - Vsg - I R), the supply path of design review R3
let itp_slope = 1e6*(itp[ksw-5] - itp[ksw+5])/(vinsw[ksw+5] - vinsw[ksw-5])
let itn_slope = 1e6*(itn[ksw+5] - itn[ksw-5])/(vinsw[ksw+5] - vinsw[ksw-5])
* ---- 3. Gm at five common modes: at each, DI = -0.05, 0, +0.05 uA (three DC points) -------
* results in vectors of the const plot, index k: 0.25, 0.75, 1.5, 2.25, 2.75 V
setplot const
let gmnv = vector(5)*0
let gmpv = vector(5)*0
let itnv = vector(5)*0
let itpv = vector(5)*0
let dvdv = vector(5)*0
* each half of the floating source as a share of the branch current (%), and the branch current
* (uA), DI = 0
let shnv = vector(5)*0
let brv = vector(5)*0
let shpv = vector(5)*0
* node voltages at 1.5 V, DI = 0: GP GN SPR SNR SPL SNL FLT FLB tn tp, and Vd (mV)
let nodev = vector(11)*0
* saturation margin (Vds - Vdsat, V) of the right-branch cascodes XMNCR (under GN) and XMPCR (over
* GP), DI = 0, at 0.25, 1.5 and 2.75 V (design review R27: the degeneration's drop comes out of it)
let cnv = vector(5)*0
let cpv = vector(5)*0
let k = 0
foreach lev 025 075 150 225 275
  let vlev = $lev/100
  alter vin dc = $&vlev
  dc istep -0.05u 0.05u 0.05u
  let dib = 100*vecmax(abs(1e6*v(xbias.rbs)/70.9k - $ib_tr))/$ib_tr
  if dib > 1
    echo "blk_input: at INP = $&vlev V a bias current is off the power-up transient's by over 1 %"
    set ok = 0
  end
  let vd = v(inp) - v(out)
  let idn = @m.xin.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xin.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
  let idp = abs(@m.xin.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]) - abs(@m.xin.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])
  let dvd = vd[2] - vd[0]
  let const.gmnv[const.k] = 1e6*(idn[2] - idn[0])/dvd
  let const.gmpv[const.k] = 1e6*(idp[2] - idp[0])/dvd
  let const.itnv[const.k] = 1e6*(@m.xin.xmnt1.msky130_fd_pr__nfet_g5v0d10v5[id][1] + @m.xin.xmnt2.msky130_fd_pr__nfet_g5v0d10v5[id][1] + @m.xin.xmnt3.msky130_fd_pr__nfet_g5v0d10v5[id][1])
  let const.itpv[const.k] = 1e6*(abs(@m.xin.xmpt1.msky130_fd_pr__pfet_g5v0d10v5[id][1]) + abs(@m.xin.xmpt2.msky130_fd_pr__pfet_g5v0d10v5[id][1]) + abs(@m.xin.xmpt3.msky130_fd_pr__pfet_g5v0d10v5[id][1]))
  let const.dvdv[const.k] = 1000*abs(dvd)
  let ifn = @m.xin.xmfn1.msky130_fd_pr__nfet_g5v0d10v5[id][1]+@m.xin.xmfn2.msky130_fd_pr__nfet_g5v0d10v5[id][1]+@m.xin.xmfn3.msky130_fd_pr__nfet_g5v0d10v5[id][1]+@m.xin.xmfn4.msky130_fd_pr__nfet_g5v0d10v5[id][1]+@m.xin.xmfn5.msky130_fd_pr__nfet_g5v0d10v5[id][1]+@m.xin.xmfn6.msky130_fd_pr__nfet_g5v0d10v5[id][1]
  let ifp = abs(@m.xin.xmfp1.msky130_fd_pr__pfet_g5v0d10v5[id][1])+abs(@m.xin.xmfp2.msky130_fd_pr__pfet_g5v0d10v5[id][1])+abs(@m.xin.xmfp3.msky130_fd_pr__pfet_g5v0d10v5[id][1])+abs(@m.xin.xmfp4.msky130_fd_pr__pfet_g5v0d10v5[id][1])+abs(@m.xin.xmfp5.msky130_fd_pr__pfet_g5v0d10v5[id][1])+abs(@m.xin.xmfp6.msky130_fd_pr__pfet_g5v0d10v5[id][1])
  let const.shnv[const.k] = 100*ifn/(ifn + ifp)
  let const.shpv[const.k] = 100*ifp/(ifn + ifp)
  let const.brv[const.k] = 1e6*(ifn + ifp)
  let const.cnv[const.k] = v(gn)[1] - v(snr)[1] - @m.xin.xmncr.msky130_fd_pr__nfet_g5v0d10v5[vdsat][1]
  let const.cpv[const.k] = v(spr)[1] - v(gp)[1] - abs(@m.xin.xmpcr.msky130_fd_pr__pfet_g5v0d10v5[vdsat][1])
  if $lev = 150
    let const.nodev[0] = v(gp)[1]
    let const.nodev[1] = v(gn)[1]
    let const.nodev[2] = v(spr)[1]
    let const.nodev[3] = v(snr)[1]
    let const.nodev[4] = v(xin.spl)[1]
    let const.nodev[5] = v(snl)[1]
    let const.nodev[6] = v(xin.flt)[1]
    let const.nodev[7] = v(xin.flb)[1]
    let const.nodev[8] = v(xin.tn)[1]
    let const.nodev[9] = v(xin.tp)[1]
    let const.nodev[10] = 1000*vd[1]
  end
  let const.k = const.k + 1
end
* ---- 4. the class-AB loops at idle: INP = 1.5 V, DI = 0, the 10 kohm returned at 1.5 V -------
* driver currents (16 MDN, 8 MDP fingers), the idle current through MN (10 fingers), and gm/Id of
* one finger of each (design notes: the loop's exponent)
alter vin dc = 1.5
alter istep dc = 0
alter vrl dc = 1.5
op
let idn_op = 16e6*@m.xin.xmdn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let idp_op = 8e6*abs(@m.xin.xmdp1.msky130_fd_pr__pfet_g5v0d10v5[id])
let iq_op = 10e6*@m.xout.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_dn = @m.xin.xmdn1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xin.xmdn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_dp = abs(@m.xin.xmdp1.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xin.xmdp1.msky130_fd_pr__pfet_g5v0d10v5[id])
let gmid_n = @m.xout.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gm]/@m.xout.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmid_p = abs(@m.xout.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gm]/@m.xout.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id])
set idn_op = $&idn_op
set idp_op = $&idp_op
set iq_op = $&iq_op
set gmid_dn = $&gmid_dn
set gmid_dp = $&gmid_dp
set gmid_n = $&gmid_n
set gmid_p = $&gmid_p
* the drivers' sources are GN and GP, which move with the idle current: (gm + gmbs)/Id
let gmsid_dn = (@m.xin.xmdn1.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xin.xmdn1.msky130_fd_pr__nfet_g5v0d10v5[gmbs])/@m.xin.xmdn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmsid_dp = abs((@m.xin.xmdp1.msky130_fd_pr__pfet_g5v0d10v5[gm] + @m.xin.xmdp1.msky130_fd_pr__pfet_g5v0d10v5[gmbs])/@m.xin.xmdp1.msky130_fd_pr__pfet_g5v0d10v5[id])
set gmsid_dn = $&gmsid_dn
set gmsid_dp = $&gmsid_dp
* ---- 5. figures, only if every check held -------------------------------------------------
echo "ibias_op_ua = $ib_op"
echo "ibias_tran_ua = $ib_tr"
if $ok = 1
  setplot $psw
  meas dc n_pair_bottom_v when itn_rel=0.9 rise=1
  meas dc p_pair_top_v when itp_rel=0.9 fall=1
  let x = 1e6*itn_full
  echo "itail_n_full_ua = $&x"
  let x = 1e6*itp_full
  echo "itail_p_full_ua = $&x"
  echo "itail_p_slope_uav_cm150 = $&itp_slope"
  echo "itail_n_slope_uav_cm150 = $&itn_slope"
  setplot const
  let k = 0
  foreach lev 025 075 150 225 275
    let gn_ = gmnv[k]
    let gp_ = gmpv[k]
    let gt_ = gmnv[k] + gmpv[k]
    let in_ = itnv[k]
    let ip_ = itpv[k]
    let dv_ = dvdv[k]
    echo "gm_n_us_cm$lev = $&gn_"
    echo "gm_p_us_cm$lev = $&gp_"
    echo "gm_total_us_cm$lev = $&gt_"
    echo "itail_n_ua_cm$lev = $&in_"
    echo "itail_p_ua_cm$lev = $&ip_"
    echo "vd_span_mv_cm$lev = $&dv_"
    * I_tail/Gm (V) where the pair is on: N from 1.5 V up, P from 1.5 V down
    if k >= 2
      let r_ = in_/gn_
      echo "itail_gm_n_v_cm$lev = $&r_"
    end
    if k <= 2
      let r_ = ip_/gp_
      echo "itail_gm_p_v_cm$lev = $&r_"
    end
    let k = k + 1
  end
  let x = nodev[10]
  echo "vd_mv_cm150 = $&x"
  * design review R14: both halves of the floating source on at 0.25, 1.5 and 2.75 V
  let share_min = 100
  let k = 0
  foreach lev 025 150 275
    let x = shnv[k]
    let y = shpv[k]
    let z = brv[k]
    let k = k + 2
    echo "floating_share_n_pct_cm$lev = $&x"
    echo "floating_share_p_pct_cm$lev = $&y"
    echo "branch_ua_cm$lev = $&z"
    if x < share_min
      let share_min = x
    end
    if y < share_min
      let share_min = y
    end
  end
  echo "floating_share_pct = $&share_min"
  let cmin = 10
  let k = 0
  foreach lev 025 150 275
    let x = cnv[k]
    let y = cpv[k]
    let k = k + 2
    echo "casc_ncr_margin_v_cm$lev = $&x"
    echo "casc_pcr_margin_v_cm$lev = $&y"
    if x < cmin
      let cmin = x
    end
    if y < cmin
      let cmin = y
    end
  end
  echo "casc_margin_v = $&cmin"
  echo "vfp_sink_margin_v = $vfp_sink_margin"
  echo "vap_sink_margin_v = $vap_sink_margin"
  echo "vfn_source_margin_v = $vfn_source_margin"
  echo "van_source_margin_v = $van_source_margin"
  let ma = ($vfp_sink_margin + $vap_sink_margin - abs($vfp_sink_margin - $vap_sink_margin))/2
  let mb = ($vfn_source_margin + $van_source_margin - abs($vfn_source_margin - $van_source_margin))/2
  let mr = (ma + mb - abs(ma - mb))/2
  echo "replica_margin_v = $&mr"
  echo "driver_n_ua_cm150 = $idn_op"
  echo "driver_p_ua_cm150 = $idp_op"
  echo "idle_mn_ua_cm150 = $iq_op"
  echo "gmid_mdn_cm150 = $gmid_dn"
  echo "gmid_mdp_cm150 = $gmid_dp"
  echo "gmid_mn_cm150 = $gmid_n"
  echo "gmid_mp_cm150 = $gmid_p"
  echo "gmsid_mdn_cm150 = $gmsid_dn"
  echo "gmsid_mdp_cm150 = $gmsid_dp"
  let k = 0
  foreach nd gp gn spr snr spl snl flt flb tn tp
    let x = nodev[k]
    echo "v_{$nd}_cm150 = $&x"
    let k = k + 1
  end
else
  echo "blk_input: no figures, a check of the operating point failed"
end
.endc
.end
