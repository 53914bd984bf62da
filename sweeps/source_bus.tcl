# ----------------------------------------------------------------------------
# source_bus.tcl : sense error with a resistive M1 source bus
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here record_lib.tcl]

set root [record::home]

set corner     ff_cold
set samples    20
set resistance 0.3
lassign [record::places source_bus] work config out log
set copy       [file join $root $work project]
set page       [file join $root doc source_bus.md]
set title      "# Sense Error Against the Source Bus Resistance"

# source_bus (ohm): above the taps when positive, below them when negative
set cases [list \
    0            "no bus resistance" \
    $resistance  "M1 sources $resistance ohm above the taps" \
    -$resistance "taps $resistance ohm of M1 current above the M1 sources"]

# last signed mean and worst errors of the previous script (2026-12-24)
set previous [list {+1.66 +6.36} {+3.82 +8.57} {-0.48 -5.97}]


# ----------------------------------------------------------------------------
# Copy with the bus
# ----------------------------------------------------------------------------
# The M1 sources and the MB and M1S taps get nets of their own. vbus carries
# the M1 current, and each CCVS drops source_bus times that current on one
# side, so 0 leaves both sides exactly on src. signoff holds a swept
# parameter to a use in the deck itself, so the sense deck hands source_bus
# on to the name that the copy's lna_core reads.

if {[catch {
    record::copy_project $root $copy
    set schematic [record::read_text [file join $copy spice lna_core.spice]]
    set m1_lines  [regsub -all -line {^(xm1_\d+\s+cascode\s+gate\s+)src(\s)} $schematic {\1m1_source\2} schematic]
    set tap_lines [regsub -all -line {^(xm(?:b|1s)_\d+\s+\S+\s+vb\s+)src(\s)} $schematic {\1tap\2} schematic]
    if {$m1_lines != 20 || $tap_lines != 4} {
        error "expected 20 M1 and 4 tap devices on src, found $m1_lines and $tap_lines"
    }
    set bus [join {
        "vbus   m1_source bus_m1 0"
        "hbus_1 bus_m1    src    vbus {max(source_bus_cell, 0)}"
        "hbus_2 tap       src    vbus {max(-source_bus_cell, 0)}"
        ".ends lna_core"} \n]
    record::write_text [file join $copy spice lna_core.spice] [string map [list ".ends lna_core" $bus] $schematic]

    set deck [split [record::read_text [file join $copy benches sense.sp]] \n]
    set deck [linsert $deck 1 "" "* M1 source bus, read in the copy's lna_core" \
        ".param source_bus      = 0" ".param source_bus_cell = {source_bus}"]
    record::write_text [file join $copy benches sense.sp] [join $deck \n]
} message]} {
    record::give_up $page $title $message
}

# ----------------------------------------------------------------------------
# Configuration and run
# ----------------------------------------------------------------------------
# The sense row holds the magnitude of the error, so the test-pin and core
# currents are added as rows without a limit to give its sign.

set rule "# [string repeat - 76]"
set rows {}
foreach {name figure unit about} {
    sense_atest atest_ua uA "test-pin current, ATEST at 0.9 V"
    sense_core  core_ma  mA "VDD_CORE current in test mode"
} {
    lappend rows "" {[[spec]]} "name    = \"$name\"" "figure  = \"sense.$figure\"" "stretch = true" \
        "unit    = \"$unit\"" "about   = \"$about\"" "samples = $samples" "corners = \[\"$corner\"\]" \
        {reason  = "read beside the sense row for the sign of its error"}
}
cd $copy
if {[catch {record::configuration $config [join [list $rule \
        "# source_bus.toml : sense with a source bus, written by sweeps/source_bus.tcl" $rule "" \
        {include = "signoff/lna.toml"} {*}$rows] \n]\n} message]} {
    record::give_up $page $title $message
}

set settings [join [lmap {value label} $cases {set value}] ,]
set arguments [list sim $config sense --corner $corner --samples $samples --schematic \
    --at source_bus=$settings -j 2 --out $out]
set run [record::sim $copy $arguments $out [file join $root $log]]
dict with run {}
if {![file isfile [file join $copy $out netlists lna_core.schematic.spice]]} {
    lappend problems "lna_core was not simulated from its schematic"
}
cd $root

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Signed error of each sample from its two currents, against one tenth of
# the core current (mA to uA over ten is times 100).

set results {}
foreach {value label} $cases old $previous {
    set magnitude [record::samples $values sense $corner source_bus $value]
    set atest     [record::samples $values sense_atest $corner source_bus $value]
    set core      [record::samples $values sense_core $corner source_bus $value]
    if {[dict size $magnitude] != $samples || [dict size $atest] != $samples || [dict size $core] != $samples} {
        lappend problems "source_bus=$value: [dict size $magnitude], [dict size $atest] and [dict size $core] samples of sense, sense_atest and sense_core, not $samples"
        lappend results [list $label "not read" "not read" - "not read" - {*}$old]
        continue
    }
    set signed [dict create]
    dict for {sample error} $magnitude {
        dict set signed $sample [expr {100.0*([dict get $atest $sample]/(100.0*[dict get $core $sample]) - 1.0)}]
        if {abs(abs([dict get $signed $sample]) - $error) > 0.02} {
            lappend problems "source_bus=$value sample $sample: the currents give [format %.3f [dict get $signed $sample]]% against a sense error of $error%"
        }
    }
    set worst [lindex [lsort -real -decreasing -stride 2 -index 1 $magnitude] 0]
    set spread [record::statistics [dict values $signed]]
    lappend results [list $label [format %+.2f [dict get $spread mean]] [format %.2f [dict get $spread sigma]] \
        $worst [format %.2f [dict get $magnitude $worst]] [format %+.2f [dict get $signed $worst]] {*}$old]
}

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set text "$title

The MB and M1S sources must see the M1 source potential, because a millivolt between them moves the sense ratio by more than a point. The sense bench was therefore run at $corner over $samples fixed-seed mismatch samples on the schematic of lna_core, with $resistance ohm of M1 source bus placed each way in a scratch copy and with none. This record runs outside CI.

## 1 Bus Cases

In the copy ($work/project) the M1 sources and the MB and M1S taps are moved off src onto nets of their own. A zero-volt source carries the M1 current, and two current-controlled voltage sources drop source_bus times that current between src and one of the two nets. A positive source_bus lifts the M1 sources above the taps, as a bus that the M1 current crosses before the taps. A negative one lifts the taps by the drop of the M1 current, which only a scratch copy can hold, and it gives the offset of the other sign. At 0 both sources are exactly 0 V and the circuit is that of the project. The sense bench takes source_bus = 0 as its default.

## 2 Run and Verdict

[record::run_text $config $command $status $seconds $log] It was run from the copy on $date by `make source-bus` (sweeps/source_bus.tcl). The sense row holds 10% at most, and its figure error_pct is the magnitude of the error. The rows sense_atest and sense_core have no limit and carry the test-pin and core currents of the same runs, so that the sign can be read. signoff gives one verdict for each row over the three cases together.

$table

## 3 Results

The following table gives, for each case, the mean and sigma of the signed error over the $samples samples, computed from the two currents as ATEST / (I(VDD_CORE) / 10) - 1, and the worst sample of the sense row's figure (the magnitude) with the sign of that sample. The last two columns are the signed mean and worst errors of the previous record (2026-12-24).

[record::table {Case {Mean error (%)} {Sigma (%)} {Worst sample} {Worst error (%)} {Signed (%)} {Previous mean (%)} {Previous worst (%)}} $results]

Only the schematic of lna_core was run, at $corner alone. The extracted core, the other corners and a bus resistance other than $resistance ohm were not run.

## 4 Changes from the Previous Record

The previous record ran each case in a copy of its own and read each sample's currents from its run log, and gave the signed worst error. The three cases are now one signoff run with source_bus swept, the worst error is the sense row's figure as signoff wrote it, and the sign is read from the two rows without a limit. The zero-volt source and the two controlled sources are in the netlist of every case now, no case matching the previous netlists device for device, so the samples of the same seeds need not draw the same mismatch as before. The previous record was also made on an earlier revision, before rf_pad was in place.
"

record::finish $page $text 5 $problems
