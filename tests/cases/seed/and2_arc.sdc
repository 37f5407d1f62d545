# Input slew and load of the seed's figure
set_input_transition 0.0716 [get_ports a]
set_load 0.01 [get_ports x]
