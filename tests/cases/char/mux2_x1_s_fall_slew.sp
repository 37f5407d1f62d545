* Fall slew of mux2_x1 from S with A0 high and A1 low, at the slews 0.282311 and 0.466527 ns and
* 1.32485 fF, with a tenth of the characterisation's step
* Render with {models} set to the kit's combined model file and {netlist} to cells/mux2_x1.sp
* Run in a folder whose .spiceinit is templates/spiceinit
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options reltol=1e-4

Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0
VA0 a0 0 1.8
VA1 a1 0 0
* S rises from 0.05 ns over slew / 0.6, at first 0.282311 ns
VS s 0 pwl(0 0 0.05n 0 0.520518333333n 1.8)
Xdut a0 a1 s vgnd vgnd vpwr vpwr x mux2_x1
Cload x 0 1.32485f

.control
set num_threads=1
tran 0.0342121p 1.12821n 0 0.0342121p
meas tran slew_earlier trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
echo result mux2_x1 fall_transition earlier $&slew_earlier
destroy all

alter @vs[pwl] = [ 0 0 0.05n 0 0.827545n 1.8 ]
tran 0.0418877p 1.43524n 0 0.0418877p
meas tran slew_later trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
echo result mux2_x1 fall_transition later $&slew_later
.endc
.end
