* elskew sis {cell} {pin} {edge} {state}
.lib "{models}" {section}
.option temp={temp} {options}
.param slew=0.1n load=1f

{subckt}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
{sources}
xdut {ports} {cell}
cload {output} 0 'load'

.control
set num_threads=1
{vectors}
let k = 0
while k < {count}
  let s = slews[k]
  let c = loads[k]
  let tstop = stops[k]
  let tstep = steps[k]
  alterparam slew = $&s
  alterparam load = $&c
  reset
  save v({pin}) v({output})
  * extend the stop time until the output is past 90 % of its swing
  let tries = 0
  let done = 0
  while done = 0
    tran $&tstep $&tstop
    let vend = v({output})[length(v({output})) - 1]
    if {settled}
      let done = 1
    else
      let tries = tries + 1
      let tstop = 2 * tstop
      if tries >= {retries}
        let done = 1
      end
    end
  end
  meas tran delay trig v({pin}) val={half} {in_edge}=1 targ v({output}) val={half} {out_edge}=1
  meas tran tlow when v({output})={low} {out_edge}=1
  meas tran thigh when v({output})={high} {out_edge}=1
  echo "{tag} $&k $&delay $&tlow $&thigh $&vend"
  destroy all
  let k = k + 1
end
quit
.endc
.end
