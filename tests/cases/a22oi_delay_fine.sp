* a22oi_1 A1 delay with a fine time step
.lib "{models}" {section}
.option temp={temp}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
* A1 falls, then rises once Y has settled high
va1 a1 0 pwl(0 {vdd} 50p {vdd} {fall_end} 0 1500p 0 {rise_end} {vdd})
va2 a2 0 {vdd}
vb1 b1 0 0
vb2 b2 0 0

{subckt}
xdut a1 a2 b1 b2 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a22oi_1
cload y 0 {load}

.control
set num_threads=1
save v(a1) v(y)
tran 0.1p 3n 0 0.1p
meas tran yrise trig v(a1) val={half} fall=1 targ v(y) val={half} rise=1
meas tran yfall trig v(a1) val={half} rise=1 targ v(y) val={half} fall=1
meas tran low when v(y)={low} rise=1
meas tran high when v(y)={high} rise=1
let slew = high - low
echo "fine $&yrise $&yfall $&slew"
quit
.endc
.end
