* ed_bias beta-multiplier bias, cascode lines and enable
.subckt ed_bias VDD VSS EN pb pc nc nb idac ENI ENB ST

* enable: ENB = not EN, ENI = EN buffered
XMEN1 ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP1 ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEN2 ENI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEP2 ENI ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, about 1 uA a branch at tt
* pb unit: PMOS W=12 L=8 at 1 uA (Vsd,sat ~0.25 V, the unit of the P tail); nb unit: NMOS
* W=4 L=4 at 1 uA (the unit of the N tail)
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

* static start-up: ST high while nb is low pulls pb down and starts the loop
* weak pull-up, two W=0.42 L=20 in series (the kit's longest L), against a nb unit once running
XMSU1 stp ENB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU2 stq nb stp VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSU3 ST nb stq VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSD ST nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSE ST ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pull on pb: W=0.42 L=20, a few uA at most; W=1 L=1 pulled pb to 0.8 V and the bias
* overshot to 6.7 times its final value, and OUT 17 mV past its level, at each EN rise (tt)
XMST pb ST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pc joined to pb while ST is high: pc's sink waits for nb, the last line up, so the NMOS side
* ran while the PMOS cascodes were still off, GP fell to 0.6 V and OUT overshot 267 mV at
* ff_cold (startup case d); tied to pb, pc comes down with it and stops near its own level
* (a pull to VSS overshot it, and OUT 50 mV at ff_hot, case b). Minimum switch, off once ST falls
XMSTC pc ST pb VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ST is a port: ed_lines, in the core, joins vfp to pb while it is high (XMSTF there)

* half units: two unit devices in series carry half a unit's current (0.5 uA) with the unit's
* own width; a half-width device gave 17% less at ss_cold (narrow-width effect)

* pc: PMOS cascode gate, a long diode at 0.5 uA over a half nb unit
* W=0.7 L=10: SPL and SPR 0.35-0.45 V below VDD, over the summing mirrors' Vsd,sat at ss_cold
XMPCB pc pc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.7 L=10 ad=0.2 as=0.2 pd=1.98 ps=1.98
XMPCS1 pc nb xpcs VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCS2 xpcs nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nc: NMOS cascode gate, a long diode at 0.5 uA under a half pb unit
* W=0.6 L=12: SNL and SNR ~0.3 V above VSS, over the summing mirrors' Vds,sat at ss_cold
XMNCB nc nc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.6 L=12 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMNCS1 nc pb xncs VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNCS2 xncs pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* the replica lines vfn, vfp, van and vap are made in the core, beside the devices that they
* copy (ed_lines; design review R24)

* idac: the trim DAC's reference diode, 1 uA from a nb unit (follows the tails)
* 60 fingers W=0.5 L=10, the unit finger of ed_trim (four in series make a unit):
* I_u = 1 uA / (4 x 60) x 0.95 ~ 4.0 nA, step 2 I_u / Gm ~ 0.40 mV at Gm ~20 uS (design
* review R9). mult=60 beside m=60: the kit scales mismatch by mult, not by m
XMDACD idac idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 m=60 mult=60 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDACS idac nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* parking switches (design review R6): minimum devices, on only while EN is low
XMKPB pb ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKPC pc ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKID idac ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKNB nb ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKNC nc ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RB's node held at VSS too: the nb edge at EN's fall coupled it 0.35 V below VSS
XMKRB rbs ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_pb pb VSS 20f
Cw_nb nb VSS 20f
Cw_pc pc VSS 10f
Cw_nc nc VSS 10f
Cw_idac idac VSS 10f
.ends ed_bias
