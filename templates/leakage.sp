* huceff leakage {cell} {corner}
.lib "{models}" {section}
.include "{netlist}"
.temp {temperature}
* The default junction gmin of 1e-12 S would carry more current than an off nfet leaks
.options gmin=1e-18

* Supplies
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0

* Inputs, each set by every state
{sources}

* Cell under test, unloaded
{instance}

.control
set num_threads=1
{states}
.endc
.end
