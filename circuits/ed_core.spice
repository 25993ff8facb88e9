* ed_core input stage, floating class-AB driver and output stage
.include ed_input.spice
.include ed_output.spice
.subckt ed_core VDD VSS VDDO VSSO INP INN pb pc nc nb vfp vfn vap van SNL SNR OUT ENI ENB
xin VDD VSS INP INN pb pc nc nb vfp vfn vap van SNL SNR SPR GP GN ed_input
* the output stage on supply ports of its own (VDDO, VSSO), tied to VDD and VSS at the top
* level, so that its current is measured at ports that survive extraction
xout VDDO VSSO GP GN SPR SNR OUT ENI ENB ed_output
.ends ed_core
