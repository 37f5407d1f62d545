* huceff characterisation {cell} {corner} {job}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.options savecurrents=0
.param t0={settle} tramp=1n cload=1f

* Supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* Inputs: each a ramp from lo_PIN to hi_PIN, held where both are equal
{sources}

* Cell under test and load
{instance}
Cload {output} 0 'cload'

.control
set num_threads=1
{points}
.endc
.end
