* resistor divider with a temperature coefficient: a known answer for the pipe-mode session
* V(mid) = V1 R2 / (R1 (1 + tc1 (T - 27)) + R2): 1.0 V at 27 C, 2/3 V at 127 C; 1.5 V at 27 C with V1 = 3 V
V1 in 0 DC 2
R1 in mid 1k tc1=0.01
R2 mid 0 1k
.end
