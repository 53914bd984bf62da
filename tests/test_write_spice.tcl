# ----------------------------------------------------------------------------
# test_write_spice.tcl : gate-level netlist writer on broken netlists
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

# Each broken netlist must stop the writer with a message and leave no file.
foreach {case expected} {
    assign   "joined by an assign"
    cell     "is not in"
    const    "constants must come from tie cells"
    garble   "unparsed text"
    missing  "is not connected"
    open     "is left open"
    pin      "is not connected"
    pwr      "supply pin"
    range    "out of range"
    vec      "connected whole to a one-bit pin"
} {
    set output [file join $root build tests netlist_$case.spice]
    file mkdir [file dirname $output]
    file delete $output
    set status [catch {exec tclsh synth/write_spice.tcl tests/cases/netlist_bad_$case.v $output 2>@1} message]
    set ok [expr {$status && ![file exists $output] && [string first $expected $message] >= 0}]
    report $case $ok "exit $status, output [file exists $output], message: [lindex [split $message \n] end]"
}

finish
