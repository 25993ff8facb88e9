* ed_input rail-to-rail folded-cascode input stage with floating class-AB driver
.subckt ed_input VDD VSS INP INN pb pc nc nb vfp vfn vap van SNL SNR SPR GP GN

* N pair: INP side folds into SPR, INN side into SPL
* W=40 L=2 (80 um2): weak inversion for gm/I, sigma(Vth) 0.9 mV a device (8.2 mV um)
XMN1 SPR INP sn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMN2 SPL INN sn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* degeneration ~48 kohm: I_d R_s ~72 mV, I_tail/Gm ~0.23 V (design review R1)
XRN1 sn1 tn VSS sky130_fd_pr__res_high_po W=0.5 L=74
XRN2 sn2 tn VSS sky130_fd_pr__res_high_po W=0.5 L=74
* N tail 3 uA: three nb units (W=4 L=4, 1 uA each in ed_bias)
XMNT1 tn nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT2 tn nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT3 tn nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P pair: INP side folds into SNR, INN side into SNL
* W=80 L=2: sigma(Vth) 0.95 mV a device (12 mV um); a lower Vsg keeps the pair on to 1.66 V
* at ss, -40 C, 3.0 V with low-R passives (W=40: 1.626 V, under the 1.65 V of design review R3);
* well on the common source tp, no body effect
XMP1 SNR INP sp1 tp sky130_fd_pr__pfet_g5v0d10v5 W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMP2 SNL INN sp2 tp sky130_fd_pr__pfet_g5v0d10v5 W=80 L=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XRP1 tp sp1 VSS sky130_fd_pr__res_high_po W=0.5 L=74
XRP2 tp sp2 VSS sky130_fd_pr__res_high_po W=0.5 L=74
* P tail 3 uA: three pb units (W=12 L=8, 1 uA each; Vsd,sat ~0.25 V keeps the pair on to
* ~1.65 V at ss_cold, 3.0 V: design review R3)
XMPT1 tp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPT2 tp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPT3 tp pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* top summing mirror, low-voltage cascode, input in the left branch (gates at FLT)
* 12 fingers W=10 L=8 a side, drawn as six two-finger units ABBAABBAABBA (a true common
* centroid): the ten W=12 units' 120 um and density (~0.45 uA a finger at I_L + I_N/2, the vfp
* replica's W=12 unit at 0.5 uA), so the headroom under SPR holds; 960 um2 a side, sigma(Vth)
* 0.39 mV. Not degenerated: a 0.1 V drop (design review R22, R27) made the mirrors start too
* slowly at EN's rise, and OUT overshot 136 mV (ff_hot, startup case b; design notes)
XMTL1 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL2 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL3 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL4 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL5 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL6 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL7 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL8 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL9 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL10 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL11 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTL12 SPL FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR1 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR2 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR3 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR4 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR5 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR6 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR7 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR8 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR9 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR10 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR11 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTR12 SPR FLT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS cascodes (pc): W/L 24, Vsd,sat ~0.14 V, room under GP at ff_hot (VDD - 0.75 V)
XMPCL FLT pc SPL VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMPCR GP pc SPR VDD sky130_fd_pr__pfet_g5v0d10v5 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* left: floating current source, both halves on, sets the branch current I_L
* NMOS half: 6 unit fingers W=4 L=1 against its vfn replica (the W/L of one finger at 0.5 uA);
* the loop through the bottom mirror gives it ~1.9 uA at tt
XMFN1 FLT vfn FLB VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN2 FLT vfn FLB VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN3 FLT vfn FLB VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN4 FLT vfn FLB VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN5 FLT vfn FLB VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFN6 FLT vfn FLB VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS half: 6 fingers against its vfp replica, the same ~1.9 uA; each half keeps >= 30% of I_L
* at every corner and input level (blk_input); n-well on its source FLT, so no body effect
* (design review R20)
XMFP1 FLB vfp FLT FLT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP2 FLB vfp FLT FLT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP3 FLB vfp FLT FLT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP4 FLB vfp FLT FLT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP5 FLB vfp FLT FLT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP6 FLB vfp FLT FLT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* right: class-AB driver on its own lines van, vap, carries I_L and places GP and GN
* MDN: 14 unit fingers (W=4 L=1) at ~2 uA against its van replica (the W/L of one finger at
* 0.5 uA, in ed_lines): the translinear loop MN-MDN then idles MN (10 fingers) near 10 uA (unit
* fingers, ratios in finger count: design review R7). 16 with the 2 x 2 replicas idled it at
* 11.3 uA and the IP drew 31.2 uA at tt, over the 30 uA stretch row
XMDN1 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN2 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN3 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN4 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN5 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN6 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN7 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN8 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN9 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN10 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN11 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN12 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN13 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN14 GP van GN VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MDP: 6 fingers at ~2 uA against its vap replica (one finger's W/L at 0.5 uA): the loop MP-MDP
* idles MP (24 fingers) near the same 10 uA (9.9 uA and 29.8 uA in all at tt; 7 fingers gave
* 10.4 and 30.3 uA); n-well at VDD, as its replica's
XMDP1 GN vap GP VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP2 GN vap GP VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP3 GN vap GP VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP4 GN vap GP VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP5 GN vap GP VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP6 GN vap GP VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes (nc): W/L 24, room over SN at ff_hot, where GN sits near 0.63 V
XMNCL FLB nc SNL VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNCR GN nc SNR VSS sky130_fd_pr__nfet_g5v0d10v5 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* bottom summing mirror, low-voltage cascode, input in the left branch (gates at FLB)
* 12 fingers W=10 L=8 a side, six two-finger units ABBAABBAABBA: the ten W=12 units' width and
* density (~0.45 uA a finger at I_L + I_P/2, the vfn replica's W=12 unit at 0.5 uA); 960 um2
* a side, sigma(Vth) 0.26 mV
XMBL1 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL2 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL3 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL4 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL5 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL6 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL7 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL8 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL9 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL10 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL11 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBL12 SNL FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR1 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR2 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR3 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR4 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR5 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR6 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR7 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR8 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR9 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR10 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR11 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBR12 SNR FLB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* summing-node clamps: a diode NMOS from SNL and from SNR to VSS, W=4 L=10; off in operation
* (the nodes sit at 0.24 to 0.42 V, under the diode's threshold). At EN's rise they take the
* P pair's current, which charged SNL to 2.2 V before the bottom mirror ran and stalled the
* left branch: OUT overshot 66 mV at ff, 85 C, 3.0 V (startup case b, extracted core). W=1
* L=20 held SNL only to 2.04 V once the replica lines moved into the core, and OUT overshot
* 103 mV at ff_hot (case b, extracted core); W=4 L=10 holds it to 1.45 V. One each side, so
* that their leakage matches
XMCL SNL SNL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCR SNR SNR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ed_input
