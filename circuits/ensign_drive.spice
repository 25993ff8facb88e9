* ensign_drive trimmed rail-to-rail class-AB output buffer
.subckt ensign_drive VDD VSS EN T5 T4 T3 T2 T1 T0 INP INN OUT
xbias VDD VSS EN pb pc nc nb idac ENI ENB ST ed_bias
xcore VDD VSS VDD VSS INP INN pb pc nc nb SNL SNR OUT ENI ENB ST ed_core
xtrim VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim
.ends ensign_drive
