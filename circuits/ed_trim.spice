* ed_trim: 6-bit binary PMOS current DAC that trims the offset by steering units to SNL or SNR
*   63 unit sources of I_u in groups of 32,16,8,4,2,1 (group k: bit Tk). A PMOS pair steers
*   group k to SNL when Tk is high and to SNR when Tk is low, so a code c moves the offset by
*   (2c - 63) I_u / Gm. Each unit is four fingers W=0.5 L=10 in series (L = 40 um in all) on
*   the gate line idac. idac is the gate of a diode of 60 parallel fingers W=0.5 L=10 in
*   ed_bias carrying 1 uA, so I_u = 1 uA / (4 x 60) x 0.95 = 4.0 nA at tt, 27 C (the 0.95 is
*   the stack's loss against the ideal ratio), and I_u follows the tail over corners.
*   To rescale I_u: change the diode's finger count N_p in ed_bias (I_u ~ 0.95 uA / (4 N_p));
*   the DAC itself does not change.
*   Disabled (ENI low): ed_bias parks idac at VDD, which cuts every unit off (Vsg = 0); the
*   bit inverters draw leakage only. No ENI-gated device is needed, so ENI is not connected
*   inside (kept as a port for the top level's wiring).
* Ports: VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI
* Junction areas: ad=as=0.29*W um2, pd=ps=2*(W+0.29) um for every finger.
.subckt ed_trim VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI

* ---- bit inverters: TkB = not Tk (gate of the SNL switch), TkI = Tk (gate of the SNR switch) --
* minimum L, static inputs: leakage only; 2:1 P:N for a mid-rail threshold on a 1 kohm pin drive
XMBN5 T5B T5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP5 T5B T5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN5 T5I T5B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP5 T5I T5B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN4 T4B T4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP4 T4B T4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN4 T4I T4B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP4 T4I T4B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN3 T3B T3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP3 T3B T3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN3 T3I T3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP3 T3I T3B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN2 T2B T2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 T2B T2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN2 T2I T2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP2 T2I T2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1 T1B T1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP1 T1B T1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN1 T1I T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP1 T1I T1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN0 T0B T0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP0 T0B T0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN0 T0I T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP0 T0I T0B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- steering pairs: gate low = on, acting as a cascode over the group (source ~1 V above SN) --
* W=2 L=0.5: Vsg at 32 I_u stays below 1.3 V, so the units keep > 0.5 V of Vsd at SN = 1.0 V,
* VDD = 3.0 V; the off device has Vsg < 0 and leaks nothing into SNL/SNR
XMSL5 SNL T5B g5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR5 SNR T5I g5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL4 SNL T4B g4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR4 SNR T4I g4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL3 SNL T3B g3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR3 SNR T3I g3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL2 SNL T2B g2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR2 SNR T2I g2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL1 SNL T1B g1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR1 SNR T1I g1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL0 SNL T0B g0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR0 SNR T0I g0 VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- unit sources: 63 units, each four fingers W=0.5 L=10 in series (gate area 20 um2 a unit) --
* sigma(Vth) = 12 mV um / sqrt(20 um2) = 2.7 mV at gm/Id ~ 11 /V: sigma(I_u) ~ 3% (budget 5%,
* DNL < 0.5 LSB at the MSB); same finger as the idac diode, so the ratio holds over corners;
* L = 40 um in all puts the unit in moderate inversion (Vsg ~ 1.05 V at tt), saturated from
* Vsd ~ 0.2 V. Separate instances: each finger has its own mismatch draw.
* generated by circuits/ed_trim_units.py
* group 5: 32 units (bit T5)
XMU5_01_1 u5_01_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_01_2 u5_01_2 idac u5_01_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_01_3 u5_01_3 idac u5_01_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_01_4 g5 idac u5_01_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_02_1 u5_02_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_02_2 u5_02_2 idac u5_02_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_02_3 u5_02_3 idac u5_02_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_02_4 g5 idac u5_02_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_03_1 u5_03_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_03_2 u5_03_2 idac u5_03_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_03_3 u5_03_3 idac u5_03_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_03_4 g5 idac u5_03_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_04_1 u5_04_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_04_2 u5_04_2 idac u5_04_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_04_3 u5_04_3 idac u5_04_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_04_4 g5 idac u5_04_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_05_1 u5_05_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_05_2 u5_05_2 idac u5_05_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_05_3 u5_05_3 idac u5_05_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_05_4 g5 idac u5_05_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_06_1 u5_06_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_06_2 u5_06_2 idac u5_06_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_06_3 u5_06_3 idac u5_06_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_06_4 g5 idac u5_06_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_07_1 u5_07_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_07_2 u5_07_2 idac u5_07_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_07_3 u5_07_3 idac u5_07_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_07_4 g5 idac u5_07_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_08_1 u5_08_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_08_2 u5_08_2 idac u5_08_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_08_3 u5_08_3 idac u5_08_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_08_4 g5 idac u5_08_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_09_1 u5_09_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_09_2 u5_09_2 idac u5_09_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_09_3 u5_09_3 idac u5_09_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_09_4 g5 idac u5_09_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_10_1 u5_10_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_10_2 u5_10_2 idac u5_10_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_10_3 u5_10_3 idac u5_10_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_10_4 g5 idac u5_10_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_11_1 u5_11_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_11_2 u5_11_2 idac u5_11_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_11_3 u5_11_3 idac u5_11_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_11_4 g5 idac u5_11_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_12_1 u5_12_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_12_2 u5_12_2 idac u5_12_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_12_3 u5_12_3 idac u5_12_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_12_4 g5 idac u5_12_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_13_1 u5_13_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_13_2 u5_13_2 idac u5_13_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_13_3 u5_13_3 idac u5_13_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_13_4 g5 idac u5_13_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_14_1 u5_14_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_14_2 u5_14_2 idac u5_14_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_14_3 u5_14_3 idac u5_14_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_14_4 g5 idac u5_14_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_15_1 u5_15_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_15_2 u5_15_2 idac u5_15_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_15_3 u5_15_3 idac u5_15_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_15_4 g5 idac u5_15_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_16_1 u5_16_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_16_2 u5_16_2 idac u5_16_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_16_3 u5_16_3 idac u5_16_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_16_4 g5 idac u5_16_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_17_1 u5_17_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_17_2 u5_17_2 idac u5_17_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_17_3 u5_17_3 idac u5_17_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_17_4 g5 idac u5_17_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_18_1 u5_18_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_18_2 u5_18_2 idac u5_18_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_18_3 u5_18_3 idac u5_18_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_18_4 g5 idac u5_18_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_19_1 u5_19_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_19_2 u5_19_2 idac u5_19_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_19_3 u5_19_3 idac u5_19_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_19_4 g5 idac u5_19_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_20_1 u5_20_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_20_2 u5_20_2 idac u5_20_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_20_3 u5_20_3 idac u5_20_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_20_4 g5 idac u5_20_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_21_1 u5_21_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_21_2 u5_21_2 idac u5_21_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_21_3 u5_21_3 idac u5_21_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_21_4 g5 idac u5_21_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_22_1 u5_22_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_22_2 u5_22_2 idac u5_22_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_22_3 u5_22_3 idac u5_22_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_22_4 g5 idac u5_22_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_23_1 u5_23_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_23_2 u5_23_2 idac u5_23_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_23_3 u5_23_3 idac u5_23_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_23_4 g5 idac u5_23_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_24_1 u5_24_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_24_2 u5_24_2 idac u5_24_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_24_3 u5_24_3 idac u5_24_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_24_4 g5 idac u5_24_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_25_1 u5_25_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_25_2 u5_25_2 idac u5_25_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_25_3 u5_25_3 idac u5_25_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_25_4 g5 idac u5_25_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_26_1 u5_26_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_26_2 u5_26_2 idac u5_26_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_26_3 u5_26_3 idac u5_26_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_26_4 g5 idac u5_26_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_27_1 u5_27_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_27_2 u5_27_2 idac u5_27_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_27_3 u5_27_3 idac u5_27_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_27_4 g5 idac u5_27_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_28_1 u5_28_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_28_2 u5_28_2 idac u5_28_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_28_3 u5_28_3 idac u5_28_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_28_4 g5 idac u5_28_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_29_1 u5_29_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_29_2 u5_29_2 idac u5_29_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_29_3 u5_29_3 idac u5_29_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_29_4 g5 idac u5_29_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_30_1 u5_30_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_30_2 u5_30_2 idac u5_30_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_30_3 u5_30_3 idac u5_30_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_30_4 g5 idac u5_30_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_31_1 u5_31_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_31_2 u5_31_2 idac u5_31_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_31_3 u5_31_3 idac u5_31_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_31_4 g5 idac u5_31_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_32_1 u5_32_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_32_2 u5_32_2 idac u5_32_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_32_3 u5_32_3 idac u5_32_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_32_4 g5 idac u5_32_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* group 4: 16 units (bit T4)
XMU4_01_1 u4_01_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_01_2 u4_01_2 idac u4_01_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_01_3 u4_01_3 idac u4_01_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_01_4 g4 idac u4_01_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_02_1 u4_02_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_02_2 u4_02_2 idac u4_02_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_02_3 u4_02_3 idac u4_02_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_02_4 g4 idac u4_02_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_03_1 u4_03_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_03_2 u4_03_2 idac u4_03_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_03_3 u4_03_3 idac u4_03_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_03_4 g4 idac u4_03_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_04_1 u4_04_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_04_2 u4_04_2 idac u4_04_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_04_3 u4_04_3 idac u4_04_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_04_4 g4 idac u4_04_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_05_1 u4_05_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_05_2 u4_05_2 idac u4_05_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_05_3 u4_05_3 idac u4_05_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_05_4 g4 idac u4_05_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_06_1 u4_06_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_06_2 u4_06_2 idac u4_06_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_06_3 u4_06_3 idac u4_06_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_06_4 g4 idac u4_06_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_07_1 u4_07_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_07_2 u4_07_2 idac u4_07_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_07_3 u4_07_3 idac u4_07_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_07_4 g4 idac u4_07_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_08_1 u4_08_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_08_2 u4_08_2 idac u4_08_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_08_3 u4_08_3 idac u4_08_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_08_4 g4 idac u4_08_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_09_1 u4_09_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_09_2 u4_09_2 idac u4_09_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_09_3 u4_09_3 idac u4_09_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_09_4 g4 idac u4_09_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_10_1 u4_10_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_10_2 u4_10_2 idac u4_10_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_10_3 u4_10_3 idac u4_10_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_10_4 g4 idac u4_10_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_11_1 u4_11_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_11_2 u4_11_2 idac u4_11_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_11_3 u4_11_3 idac u4_11_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_11_4 g4 idac u4_11_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_12_1 u4_12_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_12_2 u4_12_2 idac u4_12_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_12_3 u4_12_3 idac u4_12_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_12_4 g4 idac u4_12_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_13_1 u4_13_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_13_2 u4_13_2 idac u4_13_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_13_3 u4_13_3 idac u4_13_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_13_4 g4 idac u4_13_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_14_1 u4_14_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_14_2 u4_14_2 idac u4_14_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_14_3 u4_14_3 idac u4_14_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_14_4 g4 idac u4_14_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_15_1 u4_15_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_15_2 u4_15_2 idac u4_15_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_15_3 u4_15_3 idac u4_15_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_15_4 g4 idac u4_15_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_16_1 u4_16_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_16_2 u4_16_2 idac u4_16_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_16_3 u4_16_3 idac u4_16_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_16_4 g4 idac u4_16_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* group 3: 8 units (bit T3)
XMU3_01_1 u3_01_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_01_2 u3_01_2 idac u3_01_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_01_3 u3_01_3 idac u3_01_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_01_4 g3 idac u3_01_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_02_1 u3_02_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_02_2 u3_02_2 idac u3_02_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_02_3 u3_02_3 idac u3_02_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_02_4 g3 idac u3_02_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_03_1 u3_03_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_03_2 u3_03_2 idac u3_03_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_03_3 u3_03_3 idac u3_03_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_03_4 g3 idac u3_03_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_04_1 u3_04_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_04_2 u3_04_2 idac u3_04_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_04_3 u3_04_3 idac u3_04_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_04_4 g3 idac u3_04_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_05_1 u3_05_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_05_2 u3_05_2 idac u3_05_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_05_3 u3_05_3 idac u3_05_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_05_4 g3 idac u3_05_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_06_1 u3_06_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_06_2 u3_06_2 idac u3_06_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_06_3 u3_06_3 idac u3_06_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_06_4 g3 idac u3_06_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_07_1 u3_07_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_07_2 u3_07_2 idac u3_07_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_07_3 u3_07_3 idac u3_07_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_07_4 g3 idac u3_07_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_08_1 u3_08_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_08_2 u3_08_2 idac u3_08_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_08_3 u3_08_3 idac u3_08_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_08_4 g3 idac u3_08_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* group 2: 4 units (bit T2)
XMU2_01_1 u2_01_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_01_2 u2_01_2 idac u2_01_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_01_3 u2_01_3 idac u2_01_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_01_4 g2 idac u2_01_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_02_1 u2_02_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_02_2 u2_02_2 idac u2_02_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_02_3 u2_02_3 idac u2_02_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_02_4 g2 idac u2_02_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_03_1 u2_03_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_03_2 u2_03_2 idac u2_03_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_03_3 u2_03_3 idac u2_03_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_03_4 g2 idac u2_03_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_04_1 u2_04_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_04_2 u2_04_2 idac u2_04_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_04_3 u2_04_3 idac u2_04_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_04_4 g2 idac u2_04_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* group 1: 2 units (bit T1)
XMU1_01_1 u1_01_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_01_2 u1_01_2 idac u1_01_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_01_3 u1_01_3 idac u1_01_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_01_4 g1 idac u1_01_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_02_1 u1_02_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_02_2 u1_02_2 idac u1_02_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_02_3 u1_02_3 idac u1_02_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_02_4 g1 idac u1_02_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* group 0: 1 unit (bit T0)
XMU0_01_1 u0_01_1 idac VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU0_01_2 u0_01_2 idac u0_01_1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU0_01_3 u0_01_3 idac u0_01_2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU0_01_4 g0 idac u0_01_3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
* end of generated lines

* ---- estimated wire load (dropped once drawn) ------------------------------------------------
* idac runs along the whole array; group nets g5, g4 span their units; bit lines cross the array
Cw_idac idac VSS 20f
Cw_g5 g5 VSS 10f
Cw_g4 g4 VSS 6f
Cw_g3 g3 VSS 3f
Cw_g2 g2 VSS 2f
Cw_g1 g1 VSS 2f
Cw_g0 g0 VSS 2f
Cw_T5B T5B VSS 3f
Cw_T5I T5I VSS 3f
Cw_T4B T4B VSS 3f
Cw_T4I T4I VSS 3f
Cw_T3B T3B VSS 3f
Cw_T3I T3I VSS 3f
Cw_T2B T2B VSS 3f
Cw_T2I T2I VSS 3f
Cw_T1B T1B VSS 3f
Cw_T1I T1I VSS 3f
Cw_T0B T0B VSS 3f
Cw_T0I T0I VSS 3f
.ends ed_trim
