* Fall slew of nand3_x2 from A with B and C high, at the slews 0.01 and 0.0230506 ns and 1.41789 fF,
* with a tenth of the characterisation's step
* Render with {models} set to the kit's combined model file and {netlist} to cells/nand3_x2.sp
* Run in a folder whose .spiceinit is templates/spiceinit
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options reltol=1e-4

Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0
* A rises from 0.05 ns over slew / 0.6, at first 0.01 ns
VA a 0 pwl(0 0 0.05n 0 0.0666666666667n 1.8)
VB b 0 1.8
VC c 0 1.8
Xdut a b c vgnd vgnd vpwr vpwr y nand3_x2
Cload y 0 1.41789f

.control
set num_threads=1
tran 0.023424p 0.389711n 0 0.023424p
meas tran slew_earlier trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
echo result nand3_x2 fall_transition earlier $&slew_earlier
destroy all

alter @va[pwl] = [ 0 0 0.05n 0 0.0884176666667n 1.8 ]
tran 0.0239678p 0.411462n 0 0.0239678p
meas tran slew_later trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
echo result nand3_x2 fall_transition later $&slew_later
.endc
.end
