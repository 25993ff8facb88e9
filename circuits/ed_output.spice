* ed_output class-AB output stage with cascode Miller compensation
.subckt ed_output VDD VSS GP GN SPR SNR OUT ENI ENB

* drive the pin
* MP: 24 unit fingers W=4 L=1 (W/L 96): sources 285 uA with 150 mV across it at ss_hot, 3.0 V
* (swing_high). L = 1 um, not 0.5: the short finger's drain-induced threshold shift moved
* the output idle current by -35% from OUT = 1.5 V to 0.25 V; twelve times the two replica
* fingers of vap in ed_bias, idle ~10 uA tt (design review R7, R14)
XMP1 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP6 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP7 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP8 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP9 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP10 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP11 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP12 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP13 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP14 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP15 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP16 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP17 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP18 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP19 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP20 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP21 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP22 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP23 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP24 OUT GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN: 10 unit fingers W=4 L=1 (W/L 40): sinks 285 uA at 150 mV, ss_hot (swing_low); ten
* times the one replica finger of van
XMN1 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN7 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN8 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN9 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN10 OUT GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* limit the output current (design review R23, R32): MP 3.2 to 4.1 mA, MN 3.0 to 3.9 mA over the
* corners (short bench), over 3x their peaks on the spec load's edges (0.92 mA at ff_hot)
* sense MP: four W=1 L=1 fingers in series (W/L 1/4, about 1/384 of MP's 96), gate on GP; its
* copy of MP's current returns to OUT through RSP, so the copy sees MP's own drain level in
* saturation and in triode alike (no false limit near the top rail). 1/384 keeps its idle
* share near 0.03 uA and its gate area (4 um2) a twenty-fourth of MP's on GP
XMPS1 xps1 GP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS2 xps2 GP xps1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS3 xps3 GP xps2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS4 XP GP xps3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RSP about 105 kohm (res_high_po W=0.5 L=162): MLP on at 0.93 V across it, 9 uA of copy and
* 3.6 mA of MP at tt; its rise at the slow corners offsets the threshold's, so the limit spans
* only 3.2 (ss_hot) to 4.1 mA (ff_cold)
XRSP XP OUT VSS sky130_fd_pr__res_high_po W=0.5 L=162
* MLP: one NMOS unit finger, source on OUT; off (its gate a few mV over OUT) until the copy's
* drop nears its threshold, so the limit draws nothing below it. The body at VSS raises its
* threshold as OUT rises, so the limit only loosens away from a short to VSS
XMLP YP XP OUT VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MLPD/MLPM: unit PMOS fingers, 1:1, turn MLP's current round into GP; a few uA outweigh the
* first stage's pull on GP, so MP is held where its copy meets the threshold
XMLPD YP YP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLPM GP YP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense MN: four W=1 L=1 NMOS fingers in series (W/L 1/4, 1/160 of MN's 40), gate on GN, its
* copy drawn from OUT through RSN; idle share near 0.06 uA
XMNS1 xns1 GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS2 xns2 GN xns1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS3 xns3 GN xns2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS4 XN GN xns3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* RSN about 53 kohm (res_high_po W=0.5 L=82): MLN on at 1.2 V across it, 23 uA of copy and
* 3.4 mA of MN at tt; 3.0 (ss_hot) to 3.9 mA (ff_cold)
XRSN OUT XN VSS sky130_fd_pr__res_high_po W=0.5 L=82
* MLN: one PMOS unit finger, source on OUT, n-well at VDD (no body effect with OUT shorted to
* VDD; the limit loosens as OUT falls); MLND/MLNM, 1:1 NMOS unit fingers, pull GN down
XMLN YN XN OUT VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLND YN YN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLNM GN YN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensate: Miller capacitors from OUT to the summing nodes (the folded cascodes' sources, as
* Ahuja), each through a zero resistor
* MIM 18 x 18 um, about 0.66 pF each: f_u about 2 MHz at 1.5 V (tt), and slew I_tail/Cc near
* 4 V/us with both pairs on; top plate (first terminal) on the summing node's side.
* 22 x 22 um (0.98 pF) left PSRR at 100 kHz at 29.3 dB at ss_cold; 24 and 26 um slowed settling
* at ss_cold to 4.2 us and the supply-edge recovery past 1 us
XCCP SPRZ OUT sky130_fd_pr__cap_mim_m3_1 W=18 L=18
XCCN SNRZ OUT sky130_fd_pr__cap_mim_m3_1 W=18 L=18
* zero resistor about 35 kohm (res_high_po W=1 L=110), a zero near 7 MHz: without it the
* full-scale step overshot 15.7 mV at ff_hot, and EN's rise moved OUT past its level by as much
XRZP SPR SPRZ VSS sky130_fd_pr__res_high_po W=1 L=110
XRZN SNR SNRZ VSS sky130_fd_pr__res_high_po W=1 L=110
* bypass each zero resistor: MIM 12 x 12 um, about 0.30 pF, so that above 1/(2 pi Rz Cb), about
* 15 MHz, the Miller path is capacitive again (Cc in series with Cb, 0.20 pF). Without it a light
* load straight on OUT (5 pF with 5 kohm at INP 1.5 V) left the loop gain at +1.3 dB (tt) and
* +5.3 dB (ss_cold) at its -180 degree crossing near 25 MHz, where Rz made the path resistive and
* the gate and load capacitances formed a pair of high Q (design review R25); the zero moves from
* near 7 to 4.8 MHz, and the full-scale overshoot, the supply edge and PSRR do not move
XCBP SPR SPRZ sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCBN SNR SNRZ sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* disable pulls: minimum devices, they only hold the parked gates (no current once parked)
XMPOFF GP ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOFF GN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller-return parking (design review R16): SPR at VDD and SNR at VSS while EN is low, so
* neither follows OUT through its capacitor; minimum devices, no current once parked
XMKSPR SPR ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKSNR SNR ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ed_output
