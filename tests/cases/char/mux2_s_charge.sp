* Charge drawn by S of mux2_x1 over one rising and one falling swing, in each state of A0 and A1
* Render with {models} set to the kit's combined model file and {netlist} to cells/mux2_x1.sp
.lib "{models}" tt
.include "{netlist}"
.temp 25

Vvpwr vpwr 0 1.8
Vvgnd vgnd 0 0
VA0 a0 0 0
VA1 a1 0 0
* S rises over 0.2 ns from 20 to 80 percent (ramp 0.333 ns) at 0.1 ns and falls at 2.1 ns
VS s 0 pwl(0 0 0.1n 0 0.433333n 1.8 2.1n 1.8 2.433333n 0)
Xdut a0 a1 s vgnd vgnd vpwr vpwr x mux2_x1
Cload x 0 0.5f

.control
set num_threads=1
foreach state 00 01 10 11
  if $state eq 00
    alter va0 dc = 0
    alter va1 dc = 0
  end
  if $state eq 01
    alter va0 dc = 0
    alter va1 dc = 1.8
  end
  if $state eq 10
    alter va0 dc = 1.8
    alter va1 dc = 0
  end
  if $state eq 11
    alter va0 dc = 1.8
    alter va1 dc = 1.8
  end
  tran 0.1p 4.1n 0 0.5p
  meas tran q_rise integ i(vs) from=0 to=2.1n
  meas tran q_fall integ i(vs) from=2.1n to=4.1n
  echo charge $state $&q_rise $&q_fall
  destroy all
end
.endc
.end
