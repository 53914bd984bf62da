# ----------------------------------------------------------------------------
# run.tcl : runs every tests/test_*.tcl and totals the cases
# ----------------------------------------------------------------------------
# A case listed in tests/misses is printed but does not fail the run. A file
# that exits non-zero without a FAIL line has crashed, which always fails.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} { return $misses }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $handle
    return $misses
}

set misses  [read_misses tests/misses]
set passed  0
set failed  {}
set listed  {}
set crashed {}
set seen    [dict create]

foreach test [lsort [glob -nocomplain tests/test_*.tcl]] {
    set name [file rootname [file tail $test]]
    set status [catch {exec tclsh $test 2>@1} output options]
    set fail_lines 0
    foreach line [split $output \n] {
        if {[regexp {^PASS (\S+)} $line -> case]} {
            incr passed
            dict set seen $name/$case pass
        } elseif {[regexp {^FAIL (\S+)} $line -> case]} {
            incr fail_lines
            dict set seen $name/$case fail
            if {[dict exists $misses $name/$case]} {
                lappend listed "$line (listed: [dict get $misses $name/$case])"
            } else {
                lappend failed "$name: $line"
            }
        }
    }
    puts "[format %-28s $name] [expr {$status ? "failures" : "ok"}]"
    if {$status && $fail_lines == 0} {
        lappend crashed "$name: [lindex [split [string trim $output] \n] end]"
    }
}

# ----------------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------------

set stale {}
dict for {case reason} $misses {
    if {![dict exists $seen $case]} {
        lappend stale "$case is listed as a miss but did not run"
    } elseif {[dict get $seen $case] eq "pass"} {
        lappend stale "$case is listed as a miss but passes: remove it from tests/misses"
    }
}

puts ""
puts "passed: $passed"
foreach line $listed  { puts "known miss: $line" }
foreach line $failed  { puts "FAILED $line" }
foreach line $crashed { puts "CRASHED $line" }
foreach line $stale   { puts "STALE $line" }
if {[llength $failed] || [llength $crashed] || [llength $stale]} {
    puts "tests: FAIL"
    exit 1
}
puts "tests: PASS ([llength $listed] known misses)"
