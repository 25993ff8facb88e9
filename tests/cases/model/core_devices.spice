* model bench test input: a cut-down drawn core, device lines as the extraction writes them
.subckt ed_core VDD VSS INP INN SNL SNR OUT
X1 spr INP xin_sn1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=2
X2 xin_sn1 INP spr VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=2
X3 xin_spl INN xin_sn2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=20 l=2
X4 net_1 xin_sn1 VSS sky130_fd_pr__res_high_po w=0.5 l=18.5
X5 net_1 net_2 VSS sky130_fd_pr__res_high_po w=0.5 l=18.5
X6 xin_tn net_2 VSS sky130_fd_pr__res_high_po w=0.5 l=20
X7 xout_sprz OUT sky130_fd_pr__cap_mim_m3_1 l=18 w=18
X8 xout_snrz OUT sky130_fd_pr__cap_mim_m3_1 l=18
+ w=17
X9 xout_spr xout_sprz sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X10 xout_snr xout_snrz sky130_fd_pr__cap_mim_m3_1 l=12 w=11
C1 OUT VSS 1f
.ends ed_core
