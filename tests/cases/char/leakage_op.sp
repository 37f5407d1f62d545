* Supply current at the operating point of inv_x1 with A high and of aoi22_x1 with A1 high and
* the other inputs low, each cell on a supply of its own, as a second run beside huceff's leakage deck
* Render with {models} set to the kit's combined model file and {cells} to the cells folder
.lib "{models}" tt
.include "{cells}/inv_x1.sp"
.include "{cells}/aoi22_x1.sp"
.temp 25
.options gmin=1e-18

Vinv vinv 0 1.8
Vaoi vaoi 0 1.8
Vhigh high 0 1.8
Vlow low 0 0
Xinv high 0 0 vinv vinv y_inv inv_x1
Xaoi high low low low 0 0 vaoi vaoi y_aoi aoi22_x1

.control
set num_threads=1
op
print -1.8*i(vinv)
print -1.8*i(vaoi)
.endc
.end
