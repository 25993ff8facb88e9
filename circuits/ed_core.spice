* ed_core input stage, floating class-AB driver and output stage
.include ed_input.spice
.include ed_output.spice
.include ed_lines.spice
.subckt ed_core VDD VSS VDDO VSSO INP INN pb pc nc nb SNL SNR OUT ENI ENB ST
xin VDD VSS INP INN pb pc nc nb vfp vfn vap van SNL SNR SPR GP GN ed_input
* the replica lines in the core, beside the devices that they copy (design review R24); ST
* from ed_bias's start-up joins vfp to pb while the bias comes up
xlines VDD VSS pb nb vfp vfn vap van ENI ENB ST ed_lines
* the output stage on supply ports of its own (VDDO, VSSO), tied to VDD and VSS at the top
* level, so that its current is measured at ports that survive extraction
xout VDDO VSSO GP GN SPR SNR OUT ENI ENB ed_output
.ends ed_core
