* ed_output: common-source class-AB output stage with cascode (Ahuja) Miller compensation
*   MP and MN are driven straight from the input stage's class-AB driver (GP, GN).
*   Cc_P returns OUT to the PMOS-side summing node SPR and Cc_N to the NMOS-side one SNR:
*   no right-half-plane zero, and the non-dominant pole moves well above gm_out/C_load
*   (design review R2). Equal halves, so each rail reaches the loop alike (R5).
*   With EN low, GP is pulled to VDD and GN to VSS; OUT floats.
* Ports: VDD VSS GP GN SPR SNR OUT ENI ENB
* Junction areas: ad=as=0.29*W um2, pd=ps=2*(W+0.29) um for every finger.
.subckt ed_output VDD VSS GP GN SPR SNR OUT ENI ENB

* MP: 12 unit fingers W=4 L=0.5 (W/L 96): sources 285 uA with 150 mV across it at ss_hot,
* 3.0 V, with GP at 0.3 V (swing_high; blk_output: 664 uA there, 720 uA as the loop pulls GP
* to 0.09 V). Six times the two replica fingers in ed_bias: idle current 10 uA tt, >= 5 uA at
* ss_cold (architecture budget, design review R7); the ratio, not the drive, sets the count.
XMP1 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP6 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP7 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP8 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP9 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP10 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP11 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP12 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN: 5 unit fingers W=4 L=0.5 (W/L 40): sinks 285 uA at 150 mV, ss_hot, GN near VDD - 0.4 V
* (blk_output: 842 uA there);
* five times the one replica finger in ed_bias, the same idle current as MP's ratio sets
XMN1 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitors, MIM 22 x 22 um (about 0.98 pF each, 1.96 pF in all): slew I_tail/Cc
* of about 3 V/us with both pairs on; top plate (first terminal) on the summing node
XCCP SPR OUT sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XCCN SNR OUT sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* disable pulls: minimum devices, they only hold the parked gates (no current once parked)
XMPOFF GP ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOFF GN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller-return parking (design review R16): SPR at VDD and SNR at VSS while EN is low, so
* neither follows OUT through its capacitor; minimum devices, no current once parked
XMKSPR SPR ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKSNR SNR ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads (dropped once the core is drawn)
Cw_out OUT VSS 20f
Cw_gp GP VSS 10f
Cw_gn GN VSS 10f
.ends ed_output
