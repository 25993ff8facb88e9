* ensign_drive: trimmed rail-to-rail class-AB output buffer for a DAC pin (top level)
*   ed_bias makes every bias line and the enable, ed_core is the amplifier, ed_trim the
*   6-bit offset-trim DAC injecting into the NMOS-side summing nodes.
*   Decks .include this file and ed_core.spice; the leaf blocks come from the sign-off tool.
* Ports: VDD VSS EN T5 T4 T3 T2 T1 T0 INP INN OUT
.subckt ensign_drive VDD VSS EN T5 T4 T3 T2 T1 T0 INP INN OUT
xbias VDD VSS EN pb pc nc nb vfp vfn idac ENI ENB ed_bias
xcore VDD VSS VDD VSS INP INN pb pc nc nb vfp vfn SNL SNR OUT ENI ENB ed_core
xtrim VDD VSS T5 T4 T3 T2 T1 T0 idac SNL SNR ENI ed_trim
.ends ensign_drive
