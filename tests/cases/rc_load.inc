* RC load: a resistor to the capacitor of rc_cap.inc
.include "rc_cap.inc"
.subckt rc_load out
r2 out mid 100
xcap mid rc_cap
.ends
