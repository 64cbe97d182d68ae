* RC load capacitor
.subckt rc_cap top
c1 top 0 100f
.ends
