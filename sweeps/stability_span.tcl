# ----------------------------------------------------------------------------
# stability_span.tcl : mu to 60 GHz with estimated gate resistance
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sweep_lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set corners    {tt ss_hot ss_cold ff_cold}
set mu_low     0.1e9
set mu_high    60e9
set mu_points  600
set work       [file join $root build stability_span]
set report     [file join $root doc stability.md]
set tech       [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set started    [clock seconds]

proc fail {message} {
    puts stderr "stability_span.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Kit resistances
# ----------------------------------------------------------------------------
# The first extract style of Magic's tech file holds the nominal values, in
# milliohm per square and per contact.

set tech_text [sweep::read_text $tech]
foreach {name pattern} {
    poly_sheet {resist \(allpolynonres\)/active\s+(\d+)}
    poly_cut   {contact pc,xpc\s+(\d+)}
    mcon_cut   {contact mcon\s+(\d+)}
} {
    if {![regexp -line "^\\s*$pattern" $tech_text -> value]} {
        fail "no $name in $tech"
    }
    set kit($name) [expr {$value / 1000.0}]
}

# ----------------------------------------------------------------------------
# Snapshot of the project
# ----------------------------------------------------------------------------
# Both cases and the estimate are taken from one copy, because the working
# tree can change while the sweep runs.

set base [file join $work base]
file delete -force $work
file mkdir [file join $base build]
foreach item [glob -directory $root -tails *] {
    if {$item ne "build"} { file copy [file join $root $item] $base }
}
foreach built {rtl model} {
    file copy [file join $root build $built] [file join $base build $built]
}
cd $base

# ----------------------------------------------------------------------------
# Unit geometry and feed
# ----------------------------------------------------------------------------
# Each fed end contacts every finger once (licon and mcon on the gate bar),
# and the fed ends are those with a via1 to a gate line (gate_via).

set schematic [sweep::read_text spice/lna_core.spice]
set layout    [sweep::read_text layout/lna_core.tcl]

set estimate [dict create]
foreach {device row} {m1 m1 m2 m2} {
    set lines [regexp -all -inline -line "^x${device}_\\d+\\s.*$" $schematic]
    set sizes [lsort -unique [lmap line $lines {
        if {![regexp {\sl=(\S+)} $line -> length] || ![regexp {\sw=(\S+)} $line -> width] ||
                ![regexp {\snf=(\d+)} $line -> fingers]} {
            fail "unparsed unit in spice/lna_core.spice: $line"
        }
        list [expr {double($width) / $fingers}] $length $fingers
    }]]
    if {[llength $lines] == 0 || [llength $sizes] != 1} {
        fail "[string toupper $device]: [llength $lines] units of [llength $sizes] sizes"
    }
    lassign [lindex $sizes 0] finger_width length fingers

    set bars [regexp -all -inline "gate_bar \[^\\n\]*\\\$fingers_$row\\s+(-?1)" $layout]
    set vias [regexp -all -inline "gate_via \[^\\n\]*\\\$fingers_$row\\s+(-?1)" $layout]
    set bar_sides [lsort -unique [lmap {- side} $bars {set side}]]
    set fed_sides [lsort -unique [lmap {- side} $vias {set side}]]
    if {[llength $fed_sides] == 0} {
        fail "no gate_via on the $row row in layout/lna_core.tcl"
    }
    foreach side $fed_sides {
        if {$side ni $bar_sides} { fail "fed end $side of the $row row has no gate bar" }
    }
    set ends [llength $fed_sides]

    set squares  [expr {$finger_width / $length}]
    set poly     [expr {$kit(poly_sheet) * $squares / ($ends == 2 ? 12.0 : 3.0) / $fingers}]
    set contacts [expr {($kit(poly_cut) + $kit(mcon_cut)) / ($ends * $fingers)}]
    dict set estimate $device [dict create units [llength $lines] fingers $fingers \
        width $finger_width length $length ends $ends poly $poly contacts $contacts \
        unit [expr {$poly + $contacts}]]
}

# ----------------------------------------------------------------------------
# Copies, with and without the gate resistors
# ----------------------------------------------------------------------------

set gated $schematic
dict for {device values} $estimate {
    set resistance [format %.1f [dict get $values unit]]
    set gated [join [lmap line [split $gated \n] {
        if {[regexp "^(x${device}_\\d+)(\\s+\\S+\\s+)(\\S+)(\\s.*)$" $line -> name head gate tail]} {
            set line "r${name}_gate $gate ${name}_gate $resistance\n$name$head${name}_gate$tail"
        }
        set line
    }] \n]
}
set placed [regexp -all -line {^rxm[12]_\d+_gate } $gated]
if {$placed != [dict get $estimate m1 units] + [dict get $estimate m2 units]} {
    fail "$placed gate resistors placed"
}

# Scratch deck: the sp bench with its mu span widened. It also prints where
# the minimum lies, and the minimum beyond the span of the mu row.
set deck_lines [split [string trimright [sweep::read_text benches/sp.sp] \n] \n]
set low_index  [lsearch -regexp $deck_lines {^set rf_mu_low\s*=}]
set high_index [lsearch -regexp $deck_lines {^set rf_mu_high\s*=}]
set sweep_index [lsearch -regexp -start [expr {max($low_index, $high_index)}] $deck_lines {^sp\s}]
set mu_index   [lsearch -exact $deck_lines "source benches/lib/rf_mu.ngs"]
if {$low_index < 0 || $high_index < 0 || $sweep_index < 0 || $mu_index < $sweep_index} {
    fail "benches/sp.sp has no mu span, sp sweep and rf_mu.ngs in that order"
}
if {![regexp {=\s*(\S+)} [lindex $deck_lines $high_index] -> row_high] || ![string is double -strict $row_high]} {
    fail "unparsed line in benches/sp.sp: [lindex $deck_lines $high_index]"
}
lset deck_lines $low_index  "set rf_mu_low = $mu_low"
lset deck_lines $high_index "set rf_mu_high = $mu_high"
lset deck_lines $sweep_index "sp lin $mu_points $mu_low $mu_high"
set deck_lines [linsert $deck_lines [expr {$mu_index + 1}] \
    "let span_mu = real(rf_mu)*rf_in_span + 1e6*(1 - rf_in_span)" \
    "let span_at = vecmax((span_mu le vecmin(span_mu))*rf_f)/1e9" \
    "echo \"mu_min_ghz = \$&span_at\"" \
    "let span_mu = span_mu + 1e6*(rf_f lt $row_high - 1)" \
    "let span_beyond = vecmin(span_mu)" \
    "let span_at = vecmax((span_mu le span_beyond)*rf_f)/1e9" \
    "echo \"mu_beyond_row = \$&span_beyond\"" \
    "echo \"mu_beyond_row_ghz = \$&span_at\""]
set deck [join $deck_lines \n]

set bench  sp_span
set config build/span/span.toml
set configuration [list \
    "# [string repeat - 76]" \
    "# span.toml : sp bench with mu to 60 GHz, by sweeps/stability_span.tcl" \
    "# [string repeat - 76]" \
    "" \
    "include = \"signoff/lna.toml\"" \
    "" \
    {[[bench]]} \
    "name = \"$bench\"" \
    "deck = \"build/span/$bench.sp\""]

# ----------------------------------------------------------------------------
# Runs, two cores
# ----------------------------------------------------------------------------

set names    {mu_min mu_min_ghz mu_beyond_row mu_beyond_row_ghz}
set figures  [dict create]
set problems {}
set runs     [dict create]
foreach {case text} [list gate $gated none $schematic] {
    set copy [file join $work $case]
    file copy $base $copy
    sweep::write_text [file join $copy spice lna_core.spice] $text
    sweep::write_text [file join $copy build span $bench.sp] "$deck\n"

    cd $copy
    if {[catch {sweep::write_configuration $config $configuration} validated]} {
        fail $validated
    }
    set out [file join $copy build span out]
    set output [file join $work $case.log]
    set arguments [list sim $config $bench --corner [join $corners ,] --schematic -j 2 --out $out]
    puts "stability_span.tcl: $case: signoff [join $arguments]"
    if {[catch {sweep::run_signoff $arguments $output} result]} {
        fail "$case: $result"
    }
    lassign $result status seconds
    set printed [sweep::read_output $output]
    dict set runs $case [list $status $seconds [dict get $printed netlists]]
    puts "stability_span.tcl: $case: exit $status after [format %.0f $seconds] s"

    if {$status != 0} {
        lappend problems "$case: signoff exited with $status, see $output"
    }
    foreach line [concat [dict get $printed failures] [dict get $printed unread]] {
        lappend problems "$case: $output: $line"
    }
    if {![file isfile [file join $out netlists lna_core.schematic.spice]]} {
        lappend problems "$case: lna_core was not simulated from its schematic ([dict get $printed netlists])"
    }
    foreach corner $corners {
        set log [file join $out spec $bench $corner run.log]
        if {[catch {sweep::read_figures $log $names} found]} {
            lappend problems "$case at $corner: $found"
        } elseif {[dict size $found] != [llength $names]} {
            lappend problems "$case at $corner: not every one of $names in $log"
        } else {
            dict set figures $case $corner $found
        }
    }
}
set minutes [expr {([clock seconds] - $started) / 60.0}]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set estimate_rows {}
dict for {device values} $estimate {
    dict with values {
        lappend estimate_rows [list [string toupper $device] $units $fingers \
            [format "%.2f / %.2f" $width $length] [expr {$ends == 2 ? "both" : "one"}] \
            [format %.1f $poly] [format %.1f $contacts] [format %.1f $unit] \
            [format %.1f [expr {$unit / $units}]]]
    }
}

set run_rows {}
dict for {case run} $runs {
    lassign $run status seconds netlists
    lappend run_rows [list [expr {$case eq "gate" ? "with Rg" : "no Rg"}] $status "[format %.0f $seconds] s" $netlists]
}

set result_rows {}
set misses {}
foreach corner $corners {
    foreach case {gate none} {
        set row [list $corner [expr {$case eq "gate" ? "estimated" : "none"}]]
        if {![dict exists $figures $case $corner]} {
            lappend result_rows [concat $row {{not run} - {not run} -}]
            continue
        }
        dict with figures $case $corner {
            lappend row [format %.3f $mu_min] [format %.1f $mu_min_ghz] \
                [format %.3f $mu_beyond_row] [format %.1f $mu_beyond_row_ghz]
            if {$case eq "gate" && $mu_min < 1} {
                lappend misses [format "%s (%.3f at %.1f GHz)" $corner $mu_min $mu_min_ghz]
            }
        }
        lappend result_rows $row
    }
}

set span "[sweep::number_text [expr {$mu_low / 1e9}]] to [sweep::number_text [expr {$mu_high / 1e9}]] GHz"
set row_end "[sweep::number_text [expr {$row_high / 1e9}]] GHz"
if {[llength $problems]} {
    set verdict "Not met, because the sweep did not complete (section 4)."
} elseif {[llength $misses]} {
    set verdict "Not met. With the estimated gate resistance mu falls below 1 at [join $misses {, }]."
} else {
    set verdict "Met. With the estimated gate resistance mu_min is at least 1 at every corner."
}

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set text "# Stability to 60 GHz with Estimated Gate Resistance

The kit's MOS model has no gate resistance, so M1 keeps power gain up to fmax, well above the $row_end where the mu row of the sp bench ends. The Edwards-Sinsky stability factor is therefore swept from $span on the schematic of lna_core with the drawn gate resistance of every M1 and M2 unit estimated from the layout and placed in series with its gate. This is a sweep outside CI, and its figures are of the schematic with estimated gate resistance, not of the extracted layout.

## 1 Verdict

$verdict The limit is mu_min of at least 1 from $span at [join [lrange $corners 0 end-1] {, }] and [lindex $corners end].

## 2 Gate Resistance Estimate

The poly sheet resistance is [format %.1f $kit(poly_sheet)] ohm/sq, a poly contact (licon) is [format %.0f $kit(poly_cut)] ohm and an mcon is [format %.1f $kit(mcon_cut)] ohm, from the nominal extraction style of Magic's technology file for sky130A. Every finger is contacted once at each end by the poly bars of the layout, and an end counts as fed where a via1 joins its bar to a gate line. A finger of sheet resistance Rsh, width W and length L has an effective distributed resistance of Rsh W / (12 L) when fed from both ends and Rsh W / (3 L) from one end. The contact term is one licon and one mcon per finger and fed end, all in parallel. The estimate of one unit is given in the following table.

[sweep::table {Device Units Fingers {Finger W / L (um)} {Ends fed} {Poly (ohm)} {Contacts (ohm)} {Unit (ohm)} {Array (ohm)}} $estimate_rows]

The poly bars are strapped by locali and metal1 at every finger, so their resistance is left out. The via1 cuts from the bars to the gate lines and the gate lines shared by the units are also left out, so the estimate is low by a few ohm at the array.

## 3 Results

Each unit resistance above was placed as a plain resistor between the gate net and the gate of every M1 and M2 unit in a scratch copy of the project. The copy without the resistors was run the same way for comparison. The worst mu from $span ($mu_points points) and the frequency of that minimum are given in the following table, with the worst mu beyond the $row_end where the mu row ends.

[sweep::table [list Corner {Gate resistance} {mu_min} {at (GHz)} "mu_min above $row_end" {at (GHz)}] $result_rows]

The sweep ran on $date with `make stability-span` (sweeps/stability_span.tcl) in [format %.1f $minutes] min. The project was copied once to build/stability_span/base, and each case ran in its own copy of that as `signoff sim $config $bench --corner [join $corners ,] --schematic -j 2`. The scratch configuration includes signoff/lna.toml and adds the bench $bench, whose deck is benches/sp.sp with the mu span widened to $span. Each run is given in the following table with its signoff exit status and the netlists that signoff reported.

[sweep::table {Case {signoff exit} {Wall time} Netlists} $run_rows]
"
append text [sweep::unread_section 4 $problems]

sweep::write_text $report $text
puts "stability_span.tcl: wrote $report"
puts $verdict
if {[llength $problems]} {
    foreach problem $problems {
        puts stderr "stability_span.tcl: $problem"
    }
    exit 1
}
