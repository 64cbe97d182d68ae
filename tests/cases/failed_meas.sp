* RC step whose second meas looks for a level the output never reaches

vin in 0 pwl(0 0 100p 0 200p 1)
r1 in out 1k
c1 out 0 100f

.control
set num_threads=1
tran 1p 1n
meas tran tgood when v(out)=0.5 rise=1
meas tran tbad when v(out)=2 rise=1
echo "elskew 0 $&tgood $&tbad 1.5"
quit
.endc
.end
