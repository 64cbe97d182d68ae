* a22oi_1 A1 input capacitance from a constant current and from small-signal analysis
.lib "{models}" {section}
.option temp={temp}

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
* each resistor holds its pin at the start level for the operating point and draws under 2 pA later
rrise arise 0 1e12
irise 0 arise pwl(0 0 100p 0 110p {current})
rfall afall vpwr 1e12
ifall afall 0 pwl(0 0 100p 0 110p {current})
vac aac 0 dc 0 ac 1

{subckt}
xrise arise vpwr {side} vgnd vgnd vpwr vpwr yrise sky130_fd_sc_hd__a22oi_1
xfall afall vpwr {side} vgnd vgnd vpwr vpwr yfall sky130_fd_sc_hd__a22oi_1
xac aac vpwr {side} vgnd vgnd vpwr vpwr yac sky130_fd_sc_hd__a22oi_1
crise yrise 0 5f
cfall yfall 0 5f
cac yac 0 5f

.control
set num_threads=1

* time the swing from 20 % to 80 % of the supply
save v(arise) v(afall)
tran {step} {stop}
meas tran r20 when v(arise)={low} rise=1
meas tran r80 when v(arise)={high} rise=1
meas tran f80 when v(afall)={high} fall=1
meas tran f20 when v(afall)={low} fall=1
let rspan = r80 - r20
let fspan = f20 - f80
echo "span $&rspan $&fspan"
destroy all

* sweep the bias of the third copy and take its capacitance at each point
save i(vac)
let k = 0
while k <= {biases}
  let bias = {vdd} * k / {biases}
  alter vac dc = $&bias
  ac lin 1 {frequency} {frequency}
  let cin = -imag(i(vac)) / (2 * pi * {frequency})
  echo "bias $&bias $&cin"
  destroy all
  let k = k + 1
end
quit
.endc
.end
