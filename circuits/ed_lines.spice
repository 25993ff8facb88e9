* ed_lines replica stacks of the floating source and the class-AB driver
.subckt ed_lines VDD VSS pb nb vfp vfn vap van ENI ENB ST

* Each replica stack carries 0.5 uA from a half unit of pb or nb (two unit devices in series:
* the unit's width, half its current; a half-width device ran 17% low at ss_cold). Each replica
* of a unit finger (W=4 L=1) is four such fingers, two in parallel over two in parallel: the
* W/L and the bin of one finger with four times its area. Single fingers spread the output idle
* current 8.85-11.76 uA over 30 samples at tt (sigma 7.5%, design review R24)

* vfn: floating NMOS replica over a bottom-mirror unit (diode), 0.5 uA: the floating NMOS half (6
* fingers) sees its own terminal voltages, ~1.9 uA at tt. The unit is W=12 L=8, the mirror's
* density (its 12 fingers W=10 carry ~5 uA); a W=10 finger at 0.5 uA ran 20% denser and raised
* the branch current, and the quiescent current by 1.5 uA (tt)
XMVN1 vfn pb xsvn VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMVN2 xsvn pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRFN1 vfn vfn xfn VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRFN2 vfn vfn xfn VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRFN3 xfn vfn xvn VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRFN4 xfn vfn xvn VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRBN xvn xvn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vfp: a top-mirror unit (W=12 L=8, diode, the mirror's density) over the floating PMOS replica,
* 0.5 uA; the replica's n-well on its diode node xvp, as the floating half's is on FLT (design
* review R20: with the well at VDD the stack needs 3.02 V at ss_cold)
XMRTP xvp xvp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRFP1 xfp vfp xvp xvp sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRFP2 xfp vfp xvp xvp sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRFP3 vfp vfp xfp xvp sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRFP4 vfp vfp xfp xvp sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVP1 vfp nb xsvp VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVP2 xsvp nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* van: driver NMOS replica over an MN finger replica (diode), each four fingers, 0.5 uA; with
* MDN 14 and MN 10 fingers the loop idles MN near 10 uA
XMVAN1 van pb xsan VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMVAN2 xsan pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=12 L=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRDN1 van van xdn VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDN2 van van xdn VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDN3 xdn van xan VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDN4 xdn van xan VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRON1 xan xan xon VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRON2 xan xan xon VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRON3 xon xan VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRON4 xon xan VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vap: a replica of two MP fingers (eight fingers, four in parallel over four) under the driver
* PMOS replica (four fingers), 0.5 uA; with MDP 6 and MP 24 fingers the loop idles MP near the
* same 10 uA; n-wells at VDD, as MDP's
XMROP1 xop xap VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMROP2 xop xap VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMROP3 xop xap VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMROP4 xop xap VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMROP5 xap xap xop VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMROP6 xap xap xop VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMROP7 xap xap xop VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMROP8 xap xap xop VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDP1 xdp vap xap VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDP2 xdp vap xap VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDP3 vap vap xdp VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRDP4 vap vap xdp VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVAP1 vap nb xsap VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVAP2 xsap nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start: vfp joined to pb while ST (ed_bias's start-up node) is high. With vfp's sink still
* waiting for nb, the floating source ran on its NMOS half alone, the P pair's current held SNL
* at 2.2 V and OUT overshot 70 mV at EN's rise (ff_hot, startup case b, extracted core).
* Minimum switch, off once ST falls; ST is a port because the switch sits beside vfp in the core
XMSTF vfp ST pb VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park while EN is low (design review R6): the floating source and the driver off; minimum
* devices, on only while EN is low
XMKVP vfp ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKAP vap ENI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKVN vfn ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKAN van ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ed_lines
