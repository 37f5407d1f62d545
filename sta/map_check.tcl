# Time a Yosys-mapped netlist with our merged library
# MAP_LIBRARY, MAP_NETLIST and MAP_TOP come from the environment

read_liberty $env(MAP_LIBRARY)
read_verilog $env(MAP_NETLIST)
link_design $env(MAP_TOP)

# Virtual clock around the combinational logic
create_clock -name virtual_clock -period 10
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]

# Drive and load inside the usual index range
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

report_checks -path_delay max -format full -fields {slew cap input_pins} -digits 4
