* huceff characterisation {cell} {corner} {job}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
.options savecurrents=0

* Supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* Inputs, each set by every point to its ramp or its held level
{sources}

* Cell under test and load
{instance}
Cload {output} 0 1f

.control
set num_threads=1
{points}
.endc
.end
