* a deck that names a subcircuit nobody defines: loading it must fail the session
V1 in 0 DC 1
X1 in 0 nokit_missing_cell
.end
