# Environment and reading steps shared by the net scripts

proc require_environment {names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
}

# Runs the reading commands at global level and prints every message they give.
# OpenSTA only warns about a SPEF net or pin it cannot find, so a warning fails
# the run here.
proc read_inputs {script commands} {
    sta::redirect_string_begin
    set failed [catch {uplevel #0 $commands} message options]
    set read_text [sta::redirect_string_end]
    puts -nonewline $read_text
    if {$failed} {
        return -options $options $message
    }

    set warnings [regexp -all -line {^Warning} $read_text]
    if {$warnings > 0} {
        puts stderr "$script: OpenSTA warned $warnings times while reading the inputs"
        exit 1
    }
}
