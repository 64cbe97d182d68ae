* a22oi_1 A1 fall over a loop of slews and loads
.lib "{models}" tt
.option temp=25
.param slew=0.1n load=1f

vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va1 a1 0 pwl(0 1.8 50p 1.8 '50p + slew / 0.6' 0)
va2 a2 0 1.8
vb1 b1 0 0
vb2 b2 0 0

{subckt}
xdut a1 a2 b1 b2 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a22oi_1
cload y 0 'load'

.control
set num_threads=1
{vectors}
let k = 0
while k < {count}
  let s = slews[k]
  let c = loads[k]
  alterparam slew = $&s
  alterparam load = $&c
  reset
  * keep every vector, so that a plot left behind is large enough to show in the resident size
  save all
  tran 1p 1n
  meas tran delay trig v(a1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
  echo "elskew $&k $&delay"
  {destroy}
  let k = k + 1
end
quit
.endc
.end
