* RC step delay
.include "{load}"

vin in 0 pwl(0 0 100p 0 200p 1)
r1 in out 1k
xload out rc_load

.control
set num_threads=1
tran 1p 1n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
let vend = v(out)[length(v(out)) - 1]
echo "elskew 0 $&delay $&vend"
quit
.endc
.end
