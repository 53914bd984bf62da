# ----------------------------------------------------------------------------
# trim_fake_spice.tcl : pipe partner that misbehaves on request
# ----------------------------------------------------------------------------

set mode [lindex $argv 0]
fconfigure stdout -buffering line
set count 0

while {[gets stdin line] >= 0} {
    incr count
    if {$mode eq "early" && $count > 1} {
        exit 0
    }
    switch -glob -- $line {
        "echo *" {
            puts [string range $line 5 end]
        }
        "print *" {
            switch -- $mode {
                good - bad_exit { puts "trim_core = 4.512e-03" }
                garbled { puts "trim_core = 4.51.2e-03" }
                twice   { puts "trim_core = 4.512e-03"; puts "trim_core = 4.6e-03" }
                error   { puts "Error: no such vector trim_core" }
            }
        }
        "quit" {
            exit [expr {$mode eq "bad_exit" ? 3 : 0}]
        }
    }
}
