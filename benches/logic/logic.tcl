# ----------------------------------------------------------------------------
# logic.tcl : Icarus benches of lna_ctrl for signoff
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here logic_lib.tcl]

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

proc tail_of {text} {
    return [join [lrange [split [string trim $text] \n] end-9 end] \n]
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

set model [file join $here lna_ctrl_model.sv]
set rtl   [file join $root rtl lna_ctrl.sv]

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

set output [dict create]
foreach {top source} {
    lna_ctrl_tb        lna_ctrl_tb.sv
    lna_ctrl_reset_tb  lna_ctrl_reset_tb.sv
} {
    set image [file join $folder $top.vvp]
    set log   [file join $folder $top.log]
    file delete $image

    if {[catch {exec iverilog -g2012 -o $image -s $top $model [file join $here $source] $rtl 2>@1} message]} {
        fail "iverilog failed on $top:\n[tail_of $message]"
    }
    if {[catch {exec vvp -n $image 2>@1} text]} {
        set handle [open $log w]
        puts $handle $text
        close $handle
        fail "vvp failed on $top:\n[tail_of $text]"
    }
    set handle [open $log w]
    puts $handle $text
    close $handle
    dict set output $top $text
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[catch {logic_results [dict get $output lna_ctrl_tb] [dict get $output lna_ctrl_reset_tb]} results]} {
    fail $results
}
# first misses of each bench
foreach top {lna_ctrl_tb lna_ctrl_reset_tb} {
    set shown 0
    foreach line [split [dict get $output $top] \n] {
        if {[regexp {^(MISMATCH|UNKNOWN) } $line] && [incr shown] <= 20} {
            puts $line
        }
    }
}
puts "failures = [dict get $results failures]"
puts "unknown_outputs = [dict get $results unknown_outputs]"
