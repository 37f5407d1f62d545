# Pi model and Ceff of dmp_ceff_elmore for every net that a cell output drives
# NET_LIBERTY, NET_NETLIST, NET_TOP, NET_SDC and NET_SPEF come from the environment

source [file join [file dirname [info script]] reading.tcl]
require_environment {NET_LIBERTY NET_NETLIST NET_TOP NET_SDC NET_SPEF}

proc fail {message} {
    puts stderr "dcalc_pi: $message"
    exit 1
}

# The calculator is set before read_spef, because OpenSTA reduces the
# parasitics for the calculator set at that time
read_inputs dcalc_pi {
    read_liberty $env(NET_LIBERTY)
    read_verilog $env(NET_NETLIST)
    link_design $env(NET_TOP)
    read_sdc $env(NET_SDC)
    set_delay_calculator dmp_ceff_elmore
    read_spef $env(NET_SPEF)
}

# A Liberty unit such as "1kohm" or (1.0, "pf") in SI units
proc unit_scale {multiple prefix} {
    set prefixes {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set prefix [string tolower $prefix]
    if {![dict exists $prefixes $prefix] || ![string is double -strict $multiple]} {
        fail "unit '$multiple $prefix' of $::env(NET_LIBERTY) is not read here"
    }
    return [expr {$multiple * [dict get $prefixes $prefix]}]
}

# report_dcalc prints the pi model in the driver library's own units, which
# its header gives before the first cell
proc liberty_units {path} {
    set file [open $path]
    set header ""
    while {[gets $file line] >= 0 && ![regexp {^\s*cell\s*\(} $line]} {
        append header $line "\n"
    }
    close $file
    if {![regexp {capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?([a-zA-Z]?)f"?\s*\)} $header -> multiple prefix]} {
        fail "$path gives no capacitive_load_unit before its first cell"
    }
    set capacitance [unit_scale $multiple $prefix]
    if {![regexp {pulling_resistance_unit\s*:\s*"([0-9.]+)([a-zA-Z]?)ohm"} $header -> multiple prefix]} {
        fail "$path gives no pulling_resistance_unit before its first cell"
    }
    return [list $capacitance [unit_scale $multiple $prefix]]
}
lassign [liberty_units $env(NET_LIBERTY)] capacitance_scale resistance_scale

# The first arc of each output edge in report_dcalc's text, as a dict from rise
# or fall to C_near, R, C_far and Ceff in the library's units, or to "none" where
# the arc has no pi model
proc pi_models {text} {
    set models {}
    set edge ""
    foreach line [split $text "\n"] {
        if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line -> to]} {
            set edge [expr {$to eq "^" ? "rise" : "fall"}]
            continue
        }
        if {$edge eq ""} {
            continue
        }
        set number {([0-9.eE+-]+)}
        if {[regexp "^Pi model C2=$number Rpi=$number C1=$number, Ceff=$number\$" $line -> near r far ceff]} {
            set model [list $near $r $far $ceff]
        } else {
            set model none
        }
        if {![dict exists $models $edge]} {
            dict set models $edge $model
        }
        set edge ""
    }
    return $models
}

# Figures in farad and ohm. OpenSTA's C2 is the capacitor at the driver and its
# C1 the far one. Each output edge takes the input pin of the cell that comes
# first by name among those with an arc to that edge.
set scene [sta::cmd_scene]
set lines {}
set models 0
foreach net [sta::sort_by_full_name [get_nets -hierarchical *]] {
    set net_name [get_full_name $net]
    set drivers [sta::net_driver_pins $net]
    if {[llength $drivers] == 0 || [[lindex $drivers 0] is_top_level_port]} {
        continue
    }
    if {[llength $drivers] > 1} {
        fail "net $net_name has [llength $drivers] drivers"
    }
    set driver [lindex $drivers 0]
    set driver_name [get_full_name $driver]
    set instance_name [get_full_name [$driver instance]]

    set inputs {}
    foreach edge [get_timing_edges -to $driver] {
        lappend inputs [[$edge from_pin] port_name]
    }
    set found {}
    foreach input [lsort -unique $inputs] {
        if {[dict size $found] == 2} {
            break
        }
        sta::redirect_string_begin
        set failed [catch {report_dcalc -from $instance_name/$input -to $driver_name -digits 10} message]
        set text [sta::redirect_string_end]
        if {$failed || [regexp -line {^(Warning|Error)} $text]} {
            fail "report_dcalc from $instance_name/$input to $driver_name failed: $message$text"
        }
        dict for {edge model} [pi_models $text] {
            if {![dict exists $found $edge]} {
                dict set found $edge $model
            }
        }
    }

    # A net that the SPEF leaves out has no wire capacitance and no pi model
    set annotated [expr {[$net wire_capacitance $scene max] > 0}]
    if {!$annotated && [lsort -unique [dict values $found]] eq "none"} {
        lappend lines "unannotated $net_name $driver_name"
        continue
    }
    foreach edge {rise fall} {
        if {![dict exists $found $edge]} {
            fail "no arc of [get_name [[$driver instance] liberty_cell]] gives a $edge at $driver_name"
        }
        set model [dict get $found $edge]
        if {$model eq "none"} {
            fail "report_dcalc gives no Pi model line for the $edge at $driver_name on net $net_name"
        }
        lassign $model near r far ceff
        lappend lines [format "pi %s %s %s %.10g %.10g %.10g %.10g" $net_name $driver_name $edge \
                           [expr {$near * $capacitance_scale}] [expr {$r * $resistance_scale}] \
                           [expr {$far * $capacitance_scale}] [expr {$ceff * $capacitance_scale}]]
        incr models
    }
}

if {$models == 0} {
    fail "no net of $env(NET_SPEF) has a pi model"
}

# Figures, then the end line that tells a whole run from a cut one
puts "unit farad ohm"
puts [join $lines "\n"]
puts "end of pi $models"
