* ed_bias: beta-multiplier bias with static start-up, bias legs, replicas, enable logic
*   A constant-gm beta multiplier on res_high_po makes 1 uA (pb and nb are its own gates).
*   Legs make the cascode biases pc and nc, the replica stacks vfn and vfp that close the
*   translinear loop of the class-AB output (replica of one output finger plus a replica of
*   the floating source), and idac for the trim DAC. A static start-up conducts while the
*   loop is off, so the zero state is not an operating point (design review R10).
*   With EN low every line is parked: pb, pc, idac, vfp at VDD; nb, nc, vfn at VSS, so the
*   floating devices and the class-AB driver are off too (R6).
* Ports: VDD VSS EN pb pc nc nb vfp vfn idac ENI ENB
* Junction areas: ad=as=0.29*W um2, pd=ps=2*(W+0.29) um for every finger.
.subckt ed_bias VDD VSS EN pb pc nc nb vfp vfn idac ENI ENB

* ---- enable: two CMOS inverters (ENB = not EN, ENI = EN buffered) -----------------------
XMEN1 ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP1 ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEN2 ENI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP2 ENI ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- beta multiplier: I = f(R, K=4), about 1 uA at tt ----------------------------------
* pb unit: PMOS W=12 L=8 at 1 uA (Vsd,sat ~0.25 V, the unit of the tails and folding sources);
* nb unit: NMOS W=4 L=4 at 1 uA
XMBP1 nb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMBP2 pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMBN1 nb nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4 unit fingers against one: Delta Vgs across RB sets the current
XMBN2a pb nb rbs VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2b pb nb rbs VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2c pb nb rbs VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN2d pb nb rbs VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RB ~ 71 kohm (W=1 L=220, res_high_po): gm of the nb unit ~ 1/RB, constant over corners
XRB rbs VSS VSS sky130_fd_pr__res_high_po W=1 L=220

* ---- static start-up: ST high while nb is low pulls pb down and starts the loop ---------
* weak pull-up, two W=0.42 L=20 in series (the kit's longest L: 20 um), a few hundred nA, against a nb-unit pull-down once running
XMSU1 stp ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU2 stq nb stp VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU3 ST nb stq VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSD ST nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE ST ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST pb ST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- pc: PMOS cascode gate, a long diode (W=2 L=8) at 1 uA ---------------------------------
* puts the folding sources' drains 0.35-0.45 V below VDD: >= 80 mV over their knee at ss_cold,
* and the rest of VDD - GP to the cascodes (tuned over the five corners by operating point)
XMPCB pc pc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCS pc nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- nc: NMOS cascode gate, a long diode (W=1.4 L=10) at 1 uA -----------------------------
* puts the summing nodes SNL, SNR ~0.3 V above VSS: >= 95 mV over the mirror's knee at ss_cold,
* >= 130 mV under the cascodes at ff_hot
XMNCB nc nc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.4 L=10 ad=0.41 as=0.41 pd=3.38 ps=3.38
XMNCS nc pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- vfn: replica stack, 2 uA: one MN finger (W=4 L=0.5) under a replica of the left ----
* floating NMOS (2 x W=4 L=1). The driver MDN (1 finger) carries the right branch at a
* larger Vgs, so MN (5 fingers) idles near 10 uA: Iq ~ 5 * I_r * (I_r/2) / I_dn
XMVN1 vfn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMVN2 vfn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRFN1 vfn vfn xvn VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRFN2 vfn vfn xvn VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRMN xvn xvn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- vfp: replica stack, 2 uA: two MP fingers (W=4 L=0.5) over a replica of the left ----
* floating PMOS (2 x W=4 L=1); MP (12 fingers, 6 x these two) idles near 10 uA
XMRMP1 xvp xvp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRMP2 xvp xvp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRFP1 vfp vfp xvp VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRFP2 vfp vfp xvp VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVP1 vfp nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVP2 vfp nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- idac: the trim DAC's reference diode, 1 uA from a nb unit (follows the tails) -----
* 60 fingers W=0.5 L=10 in parallel, the unit finger of ed_trim (four in series make a unit):
* I_u = 1 uA / (4 x 60) x 0.95 ~ 4.0 nA: step 2 I_u / Gm ~ 0.40 mV with the pairs' Gm of
* ~20 uS at 1.5 V, range ~12.5 mV, so the 10 mV range row keeps 20% for the samples' spread
* of Gm and I_u (design review R9; 72 fingers gave 0.339 mV and only 10.66 mV of range).
* m=60 copies share one mismatch draw; mult=60 makes the kit scale it to the area of all 60
* (its mismatch term divides by sqrt(l*w*mult)). The diode sets the DAC's
* gain (every unit alike), not its DNL.
XMDACD idac idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 m=60 mult=60 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDACS idac nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- parking switches (R6): minimum devices, on only while EN is low --------------------
XMKPB pb ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKPC pc ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKVP vfp ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKID idac ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKNB nb ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKNC nc ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKVN vfn ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads ----------------------------------------------------------------
Cw_pb pb VSS 20f
Cw_nb nb VSS 20f
Cw_pc pc VSS 10f
Cw_nc nc VSS 10f
Cw_vfp vfp VSS 10f
Cw_vfn vfn VSS 10f
Cw_idac idac VSS 10f
.ends ed_bias
