# ----------------------------------------------------------------------------
# logic_lib.tcl : reads the counts printed by the Icarus benches
# ----------------------------------------------------------------------------

# Returns the count printed as "name = N". A missing, repeated or
# non-integer count is an error.
proc logic_count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no count $name"
    }
    if {[llength $values] > 1} {
        error "count $name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^[0-9]+$} $value]} {
        error "count $name is not a whole number: $value"
    }
    return [scan $value %d]
}

# Figures of the two benches as a dict. A bench that checked nothing has
# not run, so its zero count is an error.
proc logic_results {bench_text reset_text} {
    if {[logic_count $bench_text checks] == 0} {
        error "the logic bench made no checks"
    }
    if {[logic_count $reset_text cases] == 0 || [logic_count $reset_text required] == 0} {
        error "the reset test checked no output"
    }
    return [dict create \
        failures        [logic_count $bench_text failures] \
        unknown_outputs [logic_count $reset_text unknown_outputs]]
}
