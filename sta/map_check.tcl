# Time a Yosys-mapped netlist with our merged library
# MAP_LIBRARY, MAP_NETLIST, MAP_TOP, MAP_DRIVING_CELL, MAP_DRIVING_PIN and
# MAP_OUTPUT_LOAD come from the environment

read_liberty $env(MAP_LIBRARY)
read_verilog $env(MAP_NETLIST)
link_design $env(MAP_TOP)

# Virtual clock around the combinational logic
create_clock -name virtual_clock -period 10
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]

# Drive and load of the mapping test
set_driving_cell -lib_cell $env(MAP_DRIVING_CELL) -pin $env(MAP_DRIVING_PIN) [all_inputs]
set_load $env(MAP_OUTPUT_LOAD) [all_outputs]

report_checks -path_delay max -format full -fields {slew cap input_pins} -digits 4

# Design rules of the library, between two marker lines that the mapping test reads
puts "design rule violations begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "design rule violations end"

# Power at OpenSTA's default activity, for the leakage sum in the characterisation notes
report_power -digits 6
