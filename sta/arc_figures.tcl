# Delay and slew of one cell arc, as figure lines for a test to parse
# ARC_LIBERTY, ARC_NETLIST, ARC_TOP, ARC_SDC, ARC_FROM and ARC_TO come from the environment

read_liberty $env(ARC_LIBERTY)
read_verilog $env(ARC_NETLIST)
link_design $env(ARC_TOP)

# Figures in ns and pF whatever the library's units
set_cmd_units -time ns -capacitance pF
read_sdc $env(ARC_SDC)

# Exactly one edge between the two pins
set from_pins [get_pins $env(ARC_FROM)]
set to_pins [get_pins $env(ARC_TO)]
if {[llength $from_pins] != 1 || [llength $to_pins] != 1} {
    error "pins $env(ARC_FROM) and $env(ARC_TO) must each match one pin"
}
set edges [get_timing_edges -from $from_pins -to $to_pins]
if {[llength $edges] != 1} {
    error "[llength $edges] timing edges from $env(ARC_FROM) to $env(ARC_TO), expected 1"
}
set edge [lindex $edges 0]

# get_property prints a float with six decimals in the command unit.
# The pin slew is the worst over every arc into the pin, so the netlist
# ties off the other inputs to leave this arc alone.
foreach transition {rise fall} {
    puts "figure $transition delay [get_property $edge delay_max_$transition]"
    puts "figure $transition slew [get_property $to_pins slew_max_$transition]"
}
