* memory
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option temp=25 reltol=1e-3
.param slew=0.1n load=1f

vvpwr vpwr 0 1.8
vvgnd vgnd 0 0
va1 a1 0 pwl(0 0 50p 0 '50p + slew / 0.6' 1.8)
va2 a2 0 1.8
vb1 b1 0 0
vb2 b2 0 0
.subckt sky130_fd_sc_hd__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
X0 a_109_47# B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_109_297# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VPWR A1 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_381_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VGND B2 a_109_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y B2 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y A1 a_381_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 a_109_297# B1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends



xdut a1 a2 b1 b2 vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a22oi_1
cload y 0 'load'

.control
set num_threads=1
compose slews values 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10 5.000000e-11 1.500000e-10 2.500000e-10 3.500000e-10 4.500000e-10
compose loads values 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15 9.000000e-15 1.100000e-14 1.300000e-14 1.000000e-15 3.000000e-15 5.000000e-15 7.000000e-15
let k = 0
while k < 200
  let s = slews[k]
  let c = loads[k]
  alterparam slew = $&s
  alterparam load = $&c
  reset
  save v(a1) v(y)
  tran 1p 1n
  meas tran delay trig v(a1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
  echo "elskew $&k $&delay"
  destroy all
  let k = k + 1
end
quit
.endc
.end
