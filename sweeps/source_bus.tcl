# ----------------------------------------------------------------------------
# source_bus.tcl : sense error with a resistive M1 source bus
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sweep_lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set corner     ff_cold
set resistance 0.3
set work       [file join $root build source_bus]
set report     [file join $root doc source_bus.md]

proc fail {message} {
    puts stderr "source_bus.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Copies with the bus resistance
# ----------------------------------------------------------------------------
# above: M1 sources sit the resistance above the MB and M1S taps, which the
# M1 current crosses. below: the taps sit that drop above the M1 sources,
# drawn as a voltage that follows the M1 current, which only a scratch copy
# may hold.

set schematic [sweep::read_text spice/lna_core.spice]
set m1_lines [regexp -all -line {^xm1_\d+\s+cascode\s+gate\s+src\s} $schematic]
set tap_lines [regexp -all -line {^xm(b|1s)_\d+\s+\S+\s+vb\s+src\s} $schematic]
if {$m1_lines != 20 || $tap_lines != 4} {
    fail "expected 20 M1 and 4 tap devices on src, found $m1_lines and $tap_lines"
}
regsub -all -line {^(xm1_\d+\s+cascode\s+gate\s+)src(\s)} $schematic {\1m1_source\2} moved

set cases [dict create \
    above [string map [list ".ends lna_core" \
        "rbus m1_source src $resistance\n.ends lna_core"] $moved] \
    below [string map [list ".ends lna_core" \
        "vbus m1_source src 0\nhbus tap src vbus $resistance\n.ends lna_core"] \
        [regsub -all -line {^(xm(?:b|1s)_\d+\s+\S+\s+vb\s+)src(\s)} $moved {\1tap\2}]] \
    none $schematic]

# ----------------------------------------------------------------------------
# Sense runs, 20 samples at the corner
# ----------------------------------------------------------------------------

set results [dict create]
dict for {name text} $cases {
    set copy [file join $work $name]
    file delete -force $copy
    file mkdir $copy
    foreach item [glob -directory $root -tails *] {
        if {$item ne "build"} { file copy [file join $root $item] $copy }
    }
    file mkdir [file join $copy build]
    file copy [file join $root build rtl] [file join $copy build rtl]
    sweep::write_text [file join $copy spice lna_core.spice] $text

    set out [file join $copy build sense]
    if {[catch {exec sh -c "cd '$copy' && signoff sim signoff/lna.toml sense --corner $corner --schematic -j 2 --out '$out'" \
            > [file join $work $name.log] 2>@1} message]} {
        fail "$name: signoff sim failed ($message), see $work/$name.log"
    }

    set errors {}
    foreach folder [lsort -dictionary [glob -nocomplain -directory [file join $out spec sense] ${corner}_sample_*]] {
        set log [sweep::read_text [file join $folder run.log]]
        if {![regexp -line {^atest_ua = (\S+)$} $log -> atest] ||
            ![regexp -line {^core_ma = (\S+)$} $log -> core]} {
            fail "$name: no test-pin or core current in $folder"
        }
        lappend errors [expr {100.0 * ($atest / ($core * 100.0) - 1.0)}]
    }
    if {[llength $errors] != 20} { fail "$name: [llength $errors] samples, not 20" }
    set mean [dict get [sweep::statistics $errors] mean]
    set worst [lindex $errors [sweep::worst $errors magnitude]]
    dict set results $name [list $mean $worst]
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set lines {}
lappend lines "# Sense Error Against the Source Bus Resistance" ""
lappend lines "The MB and M1S sources must see the M1 source potential, because a millivolt between them moves the sense ratio by more than a point. The table gives the signed test-pin error at $corner over 20 fixed-seed mismatch samples, on the schematic of lna_core with $resistance ohm placed each way in a scratch copy. It was made by `make source-bus` (sweeps/source_bus.tcl, `signoff sim` with --schematic) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]." ""
lappend lines "| Case | Mean error (%) | Worst error (%) | Limit (%) |"
lappend lines "|---|---|---|---|"
foreach {name label} [list \
        none  "no bus resistance" \
        above "M1 sources $resistance ohm above the taps" \
        below "taps $resistance ohm of M1 current above the M1 sources"] {
    lassign [dict get $results $name] mean worst
    lappend lines [format "| %s | %+.2f | %+.2f | 10 |" $label $mean $worst]
}
sweep::write_text $report "[join $lines \n]\n"
puts [join $lines \n]
