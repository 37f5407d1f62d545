* Fall delay of inv_x1 from A at the slews 1.07537 and 1.5 ns and 0.5 fF, with a tenth of the characterisation's step
* Render with {models} set to the kit's combined model file and {netlist} to cells/inv_x1.sp
* Run in a folder whose .spiceinit is templates/spiceinit
.lib "{models}" tt
.include "{netlist}"
.temp 25
.options reltol=1e-4

Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0
* A rises from 0.05 ns over slew / 0.6, at first 1.07537 ns
VA a 0 pwl(0 0 0.05n 0 1.84228333333n 1.8)
Xdut a vgnd vgnd vpwr vpwr y inv_x1
Cload y 0 0.5f

.control
set num_threads=1
tran 0.0623071p 2.13228n 0 0.0623071p
meas tran delay_earlier trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo result inv_x1 cell_fall earlier $&delay_earlier
destroy all

alter @va[pwl] = [ 0 0 0.05n 0 2.55n 1.8 ]
tran 0.08p 2.84n 0 0.08p
meas tran delay_later trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo result inv_x1 cell_fall later $&delay_later
.endc
.end
