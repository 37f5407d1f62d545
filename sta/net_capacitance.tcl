# Pin, wire and total capacitance of every net after read_spef, one line a net
# NET_LIBERTY, NET_NETLIST, NET_TOP and NET_SPEF come from the environment, and
# NET_MIN_MAX (min or max, max when unset) picks the side

source [file join [file dirname [info script]] reading.tcl]
require_environment {NET_LIBERTY NET_NETLIST NET_TOP NET_SPEF}
set min_max max
if {[info exists env(NET_MIN_MAX)]} {
    set min_max $env(NET_MIN_MAX)
}
if {$min_max ni {min max}} {
    error "NET_MIN_MAX is '$min_max', expected min or max"
}

read_inputs net_capacitance {
    read_liberty $env(NET_LIBERTY)
    read_verilog $env(NET_NETLIST)
    link_design $env(NET_TOP)
    read_spef $env(NET_SPEF)
}

# Figures in farad. For each edge OpenSTA sums the pin capacitance of that
# edge over every pin of the net, then keeps the larger (max) or smaller (min)
# of the two sums, and does the same for the wire capacitance on its own.
set scene [sta::cmd_scene]
set lines {}
set annotated 0
foreach net [sta::sort_by_full_name [get_nets -hierarchical *]] {
    set pin [$net pin_capacitance $scene $min_max]
    set wire [$net wire_capacitance $scene $min_max]
    set total [$net capacitance $scene $min_max]
    lappend lines [format "net %s pin %.7g wire %.7g total %.7g" [get_full_name $net] $pin $wire $total]
    if {$wire > 0} {
        incr annotated
    }
}

# A SPEF whose capacitors are all zero leaves every wire at zero
if {$annotated == 0} {
    puts stderr "net_capacitance: no net has wire capacitance from $env(NET_SPEF)"
    exit 1
}

# Figures, then the end line that tells a whole run from a cut one
puts "unit farad $min_max"
puts [join $lines "\n"]
puts "end of nets [llength $lines]"
