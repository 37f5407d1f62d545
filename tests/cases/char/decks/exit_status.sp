* huceff exit status case {cell} {corner} {job}
* Made-up inverter without models, so {models} {section} and {temperature} stay unused
.include "{netlist}"

* Supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* Inputs
{sources}

* Cell under test and load
{instance}
Cload {output} 0 1f

* Every point prints its line, then the session exits with status 1
.control
{points}
quit 1
.endc
.end
