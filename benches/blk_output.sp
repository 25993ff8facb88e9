* blk_output: ed_output alone, its gates at the levels the real first stage sets, spec load on OUT
* Serves the output budgets of the architecture at the corner signoff supplies (models,
* temperature, {vdd}): drive within 150 mV of each rail (MP sources and MN sinks 285 uA at
* ss_hot), output idle current (5-20 uA over corners, design review R7), and the EN-low leakage
* of OUT (R6).
* Block under test XO: VDD and VSS pins through 0 V ammeters (VDD-pin current = MP's, VSS-pin
* current = MN's, the disable pulls being off), OUT through a 0 V ammeter to the bench's OUT node,
* which carries the spec load (300 ohm + 50 pF, and 10 kohm) and is held by an ideal source, so
* the figures are the stage's own current at its pin. ENI and ENB come from a real ed_bias (XB),
* EN through 1 kohm. The supply is ideal (no 1 ohm), so "150 mV from the rail" is at the pins.
* Gate drive: GP, GN, SPR, SNR (the Miller capacitors' far plates, open at DC) and OUT of XO are
* ideal copies (VCVS, gain 1) of the same nodes of a whole-IP instance X1 (code 32, INP through
* 5 kohm) in the same operating point, so the gates sit where the real first stage puts them;
* no level is assumed. The copies reach the gates through 1 mohm while enabled: at DC a gate
* draws no current, so the first stage's 0.4-1 Gohm would only turn the off pull's leakage into
* a gate error that the real loop nulls. With EN low they are replaced by sources behind 1 Gohm
* (the first stage's output resistance order), which the pulls have to hold against.
* Operating points (X1's OUT held through 1 mohm by a source where it says "held"):
*   idle: X1 a follower at INP = 1.5 V with the 10 kohm returned to 1.5 V (no DC load current,
*     as the iq bench); imp_idle_ua, imn_idle_ua and their mean iout_idle_ua (the iq bench's
*     iout_ua, taken at the block's pins); gp_idle_v, gn_idle_v;
*   source: X1 with INP = VDD and OUT (= INN) held at VDD - 0.15 V: the loop asks for all the
*     current it can give, so GP sits at its lowest reachable level (gp_src_v; GN with it,
*     gn_src_v); isrc_ua = current out of XO's OUT at VDD - 0.15 V;
*   isrc_gp030_ua: the same with GP = 0.3 V and GN = 0, the level ed_output's MP was sized for;
*   sink: X1 with INP = 0 and OUT held at 0.15 V: GN at its highest reachable level (gn_snk_v;
*     gp_snk_v); isnk_ua = current into XO's OUT at 0.15 V;
*   isnk_gnm040_ua: the same with GN = VDD - 0.40 V and GP = VDD, the level MN was sized for;
*   EN low (ENI low, ENB high): GP's source at 0 V and GN's at VDD behind 1 Gohm (turned against
*     the pulls, a harder case than the parked first stage); ileak_out_high_na and
*     ileak_out_low_na = |current| into OUT held at VDD and at VSS, ileak_out_na the larger.
* Liveness (design review R10): X1's bias current at the idle, source and sink points, and its
* idle OUT, GP and GN, are compared with a power-up transient of the idle case (1 %, 0.1 mV,
* 1 mV); OUT must sit within 10 uV of where it is held. If any check fails, no figure is printed.
* Bias current = V(x1.xbias.rbs) / 70.9 kohm (RB at tt; only the ratio is judged).
* Not covered: mismatch, transient drive (slewing into 50 pF, the 300 ohm's share), the gate
* levels at other trim codes, leakage with OUT between the rails, EN-low leakage of the input
* pairs' gates on INN (not part of this block).
.include ../circuits/ensign_drive.spice
.include ../circuits/ed_core.spice
* a 1e13 ohm shunt from every node to ground: with EN low every device of the parked core is
* off, and the operating point of the extracted core did not converge without it (gmin and
* source stepping failed at tt); 0.33 pA a node at 3.3 V: the EN-low leakage printed with OUT
* high (18 pA at tt) carries one such shunt, with OUT low (0.08 pA) none, as OUT is then at 0 V
.option rshunt=1e13

* ---- supply: ideal, DC for the operating points, a 10 us ramp for the power-up transient ---
VDDs VDD 0 dc {vdd} pwl(0 0 10u {vdd})
Ven en0 0 dc {vdd} pwl(0 0 10u {vdd})

* ---- X1: the whole IP, the source of the gate levels ---------------------------------------
Ren1 en0 EN1 1k
Rt51 en0 T51 1k
Rt41 0 T41 1k
Rt31 0 T31 1k
Rt21 0 T21 1k
Rt11 0 T11 1k
Rt01 0 T01 1k
Vin1 in1 0 dc 1.5
Rin1 in1 INP1 5k
X1 VDD 0 EN1 T51 T41 T31 T21 T11 T01 INP1 OUT1 OUT1 ensign_drive
Rls1 OUT1 ol1 300
Cl1 ol1 0 50p
Vmid1 mid1 0 dc 1.5
Rl1 OUT1 mid1 10k
* the holding source, connected through 1 mohm or left open through 1 Tohm
Vh1 h1 0 dc 1.5
Rh1 h1 OUT1 1t

* ---- block under test ----------------------------------------------------------------------
* ENI/ENB from a real ed_bias; EN high through 1 kohm (low for the leakage points)
Venb enb0 0 dc {vdd}
Renb enb0 ENX 1k
XB VDD 0 ENX pb pc nc nb idac ENI ENB ST ed_bias
* gates: gain-1 copies of X1's plus an offset source, through 1 mohm (1 Gohm when EN is low)
Egp egp 0 x1.xcore.gp 0 1
Vgp gps egp dc 0
Rgp gps GP 1m
Egn egn 0 x1.xcore.gn 0 1
Vgn gns egn dc 0
Rgn gns GN 1m
* Miller capacitors' far plates: copies of X1's
Espr SPR 0 x1.xcore.spr 0 1
Esnr SNR 0 x1.snr 0 1
* ammeters: VDD pin (MP), VSS pin (MN), OUT pin (positive = current out of the stage)
Vimp VDD VDDO dc 0
Vimn VSSO 0 dc 0
Viout OUTO OUT dc 0
XO VDDO VSSO GP GN SPR SNR OUTO ENI ENB ed_output
* spec load; OUT held at X1's OUT (a copy plus an offset source)
Rls OUT ol 300
Cl ol 0 50p
Rl OUT 0 10k
Efo efo 0 OUT1 0 1
Vfo OUT efo dc 0

.control
set num_threads=1
save v(vdd) v(out1) v(x1.xcore.gp) v(x1.xcore.gn) v(x1.xbias.rbs) v(eni) v(enb) v(gp) v(gn) v(out)
+ i(vimp) i(vimn) i(viout)
* scalars are kept as variables ($name), since each analysis makes a new current plot
set ok = 1
* ---- idle: X1 a follower at 1.5 V ----------------------------------------------------------
op
let x = v(vdd)
set vdd_v = $&x
let x = v(x1.xcore.gp)
set gp_idle = $&x
let x = v(x1.xcore.gn)
set gn_idle = $&x
let x = v(out1)
set out_idle = $&x
let x = 1e6*v(x1.xbias.rbs)/70.9k
set ib_idle = $&x
let x = 1e6*i(vimp)
set imp_idle = $&x
let x = 1e6*i(vimn)
set imn_idle = $&x
* ---- liveness: the idle case from a power-up transient -------------------------------------
tran 20n 30u uic
let n = length(time)
let x = 1e6*v(x1.xbias.rbs)[n-1]/70.9k
set ib_tr = $&x
if 100*abs($ib_idle - $ib_tr)/$ib_tr > 1
  set ok = 0
end
if 1000*abs($out_idle - v(out1)[n-1]) > 0.1
  set ok = 0
end
if 1000*abs($gp_idle - v(x1.xcore.gp)[n-1]) > 1
  set ok = 0
end
if 1000*abs($gn_idle - v(x1.xcore.gn)[n-1]) > 1
  set ok = 0
end
if $ok = 0
  echo "blk_output: the idle operating point differs from the power-up transient's"
end
* ---- source: INP = VDD, X1's OUT held at VDD - 0.15 V ---------------------------------------
alter vin1 dc = $vdd_v
let x = $vdd_v - 0.15
alter vh1 dc = $&x
alter rh1 = 1m
op
let x = 1e6*v(x1.xbias.rbs)/70.9k
set ib_src = $&x
let x = v(x1.xcore.gp)
set gp_src = $&x
let x = v(x1.xcore.gn)
set gn_src = $&x
let x = v(out)
set out_src = $&x
let x = 1e6*i(viout)
set isrc = $&x
* the sizing level: GP = 0.3 V, GN = 0 (copies off, offsets on)
alter egp gain = 0
alter egn gain = 0
alter vgp dc = 0.3
alter vgn dc = 0
op
let x = 1e6*i(viout)
set isrc_a = $&x
alter egp gain = 1
alter egn gain = 1
alter vgp dc = 0
* ---- sink: INP = 0, X1's OUT held at 0.15 V --------------------------------------------------
alter vin1 dc = 0
alter vh1 dc = 0.15
op
let x = 1e6*v(x1.xbias.rbs)/70.9k
set ib_snk = $&x
let x = v(x1.xcore.gp)
set gp_snk = $&x
let x = v(x1.xcore.gn)
set gn_snk = $&x
let x = v(out)
set out_snk = $&x
let x = -1e6*i(viout)
set isnk = $&x
* the sizing level: GN = VDD - 0.4 V, GP = VDD (copies off, offsets on)
alter egp gain = 0
alter egn gain = 0
alter vgp dc = $vdd_v
let x = $vdd_v - 0.4
alter vgn dc = $&x
op
let x = -1e6*i(viout)
set isnk_a = $&x
if 100*abs($ib_src - $ib_tr)/$ib_tr > 1 or 100*abs($ib_snk - $ib_tr)/$ib_tr > 1
  echo "blk_output: a drive operating point's bias current differs from the power-up transient's"
  set ok = 0
end
if 1000*abs($out_src - ($vdd_v - 0.15)) > 0.01 or 1000*abs($out_snk - 0.15) > 0.01
  echo "blk_output: OUT was not held at 150 mV from the rail"
  set ok = 0
end
* ---- EN low: gates through 1 Gohm from sources turned against the pulls ---------------------
alter venb dc = 0
alter egp gain = 0
alter egn gain = 0
alter vgp dc = 0
alter vgn dc = $vdd_v
alter rgp = 1g
alter rgn = 1g
* X1's input at the held level: a follower asked for 0 V against OUT held at VDD sinks its full
* current through the 1 mohm hold, and at ss, -40 C, 3.6 V the hold's drop passed the 10 uV check
alter vin1 dc = $vdd_v
alter vh1 dc = $vdd_v
op
let x = 1e9*abs(i(viout))
set ilk_h = $&x
if v(eni) > 0.1 or v(enb) < $vdd_v - 0.1
  echo "blk_output: EN low did not set ENI low and ENB high"
  set ok = 0
end
if 1000*abs(v(out) - $vdd_v) > 0.01
  echo "blk_output: OUT was not held at VDD"
  set ok = 0
end
alter vin1 dc = 0
alter vh1 dc = 0
op
let x = 1e9*abs(i(viout))
set ilk_l = $&x
if 1000*abs(v(out)) > 0.01
  echo "blk_output: OUT was not held at VSS"
  set ok = 0
end
* ---- figures, only if every check held ----------------------------------------------------
echo "ibias_op_ua = $ib_idle"
echo "ibias_tran_ua = $ib_tr"
if $ok = 1
  echo "gp_idle_v = $gp_idle"
  echo "gn_idle_v = $gn_idle"
  echo "gp_src_v = $gp_src"
  echo "gn_src_v = $gn_src"
  echo "gp_snk_v = $gp_snk"
  echo "gn_snk_v = $gn_snk"
  echo "isrc_ua = $isrc"
  echo "isrc_gp030_ua = $isrc_a"
  echo "isnk_ua = $isnk"
  echo "isnk_gnm040_ua = $isnk_a"
  echo "imp_idle_ua = $imp_idle"
  echo "imn_idle_ua = $imn_idle"
  let x = ($imp_idle + $imn_idle)/2
  echo "iout_idle_ua = $&x"
  echo "ileak_out_high_na = $ilk_h"
  echo "ileak_out_low_na = $ilk_l"
  let x = ($ilk_h + $ilk_l + abs($ilk_h - $ilk_l))/2
  echo "ileak_out_na = $&x"
else
  echo "blk_output: no figures, a check failed"
end
.endc
.end
