* ed_core: the drawn core of ENSIGN-DRIVE: input stage with the floating class-AB driver,
*   and the output stage. GP, GN and SPR stay inside; SNL and SNR are brought out for the
*   trim DAC.
* Ports: VDD VSS VDDO VSSO INP INN pb pc nc nb vfp vfn SNL SNR OUT ENI ENB
.subckt ed_core VDD VSS VDDO VSSO INP INN pb pc nc nb vfp vfn SNL SNR OUT ENI ENB
xin VDD VSS INP INN pb pc nc nb vfp vfn SNL SNR SPR GP GN ed_input
xout VDDO VSSO GP GN SPR SNR OUT ENI ENB ed_output
.ends ed_core
