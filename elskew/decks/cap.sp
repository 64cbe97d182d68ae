* elskew cap {cell} {pin} {state}
.lib "{models}" {section}
.option temp={temp} {options}

{subckt}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
{sources}
xdut {ports} {cell}
cload {output} 0 {load}

.control
set num_threads=1
save i(v{pin}) v({output})
tran {tstep} {tstop}
let vend = v({output})[length(v({output})) - 1]
* charge drawn from the pin's source over each edge, as a positive number
meas tran qrise integ i(v{pin}) from={rise_from} to={rise_to}
meas tran qfall integ i(v{pin}) from={fall_from} to={fall_to}
let qr = -qrise
echo "{tag} 0 $&qr $&qfall $&vend"
quit
.endc
.end
