* Rise slew of xor2_x1 from B with A low, at the slews 0.0531329 and 0.0878035 ns and 0.5 fF,
* with a tenth of the characterisation's step
* Render with {models} set to the kit's combined model file and {netlist} to cells/xor2_x1.sp
* Run in a folder whose .spiceinit is templates/spiceinit
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options reltol=1e-4

Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0
VA a 0 0
* B rises from 0.05 ns over slew / 0.6, at first 0.0531329 ns
VB b 0 pwl(0 0 0.05n 0 0.138554833333n 1.8)
Xdut a b vgnd vgnd vpwr vpwr x xor2_x1
Cload x 0 0.5f

.control
set num_threads=1
tran 0.0197139p 0.572555n 0 0.0197139p
meas tran slew_earlier trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
echo result xor2_x1 rise_transition earlier $&slew_earlier
destroy all

alter @vb[pwl] = [ 0 0 0.05n 0 0.196339166667n 1.8 ]
tran 0.0211585p 0.630339n 0 0.0211585p
meas tran slew_later trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
echo result xor2_x1 rise_transition later $&slew_later
.endc
.end
