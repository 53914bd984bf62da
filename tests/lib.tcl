# ----------------------------------------------------------------------------
# lib.tcl : shared procedures of the test files
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set failures 0

proc report {case ok {reason ""}} {
    global failures
    if {$ok} {
        puts "PASS $case"
    } else {
        puts "FAIL $case: $reason"
        incr failures
    }
}

# Runs one deck in a scratch folder and returns what ngspice printed. An
# exit status of ngspice is not trusted alone, so callers read the figures.
proc run_deck {deck} {
    set folder [file join $::root build tests [file rootname [file tail $deck]]]
    file mkdir $folder
    set log [file join $folder run.log]
    catch {exec ngspice -b [file normalize $deck] >& $log}
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# Writes a copy of a template with its @NAME@ fields filled in and returns
# its path.
proc fill_template {template path mapping} {
    set handle [open $template]
    set text [string map $mapping [read $handle]]
    close $handle
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Returns the value of "name = number" in text, or raises an error.
proc figure {text name} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\s*$name\\s*=\\s*($number)\\s*$" $text -> value]} {
        error "no figure $name"
    }
    return $value
}

proc has_figure {text name} {
    return [expr {![catch {figure $text $name}]}]
}

proc finish {} {
    global failures
    exit [expr {$failures > 0}]
}
