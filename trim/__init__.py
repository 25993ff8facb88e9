"""ENSIGN-DRIVE offset trim: the two-code trim procedure and its ngspice bench.

procedure    the trim as pure functions over a measure(code) -> offset_mv callable,
             and the trim figures (balanced-point offset, range, step)
spice        one ngspice session in pipe mode, and the reading of its output
offset_bench the sign-off command bench: one session a mismatch sample
"""
