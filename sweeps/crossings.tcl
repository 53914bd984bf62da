# ----------------------------------------------------------------------------
# crossings.tcl : every bench at the crossing corners
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] record_lib.tcl]

namespace eval crossings {}

# One cell per row and corner: the value, or the range of several values
# (samples or settings) with their count.
proc crossings::cells {values corners} {
    set units [dict create]
    set grouped [dict create]
    foreach entry $values {
        dict set units [dict get $entry row] [dict get $entry unit]
        dict lappend grouped [list [dict get $entry row] [dict get $entry corner]] [dict get $entry value]
    }
    set table {}
    dict for {row unit} $units {
        set cells [list $row $unit]
        foreach corner $corners {
            if {![dict exists $grouped [list $row $corner]]} {
                lappend cells "no value"
                continue
            }
            set summary [record::statistics [dict get $grouped [list $row $corner]]]
            if {[dict get $summary count] == 1} {
                lappend cells [record::number [dict get $summary mean]]
            } else {
                lappend cells "[record::number [dict get $summary least]] to [record::number [dict get $summary greatest]] ([dict get $summary count] values)"
            }
        }
        lappend table $cells
    }
    return $table
}

# sourced for the procedures alone
if {[file normalize $argv0] ne [file normalize [info script]]} { return }

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
# Passives are left at their typical values at ff_hot_hv, which is there for
# the power-down leakage rows.

cd [file normalize [file join [file dirname [info script]] ..]]

set jobs 4
foreach {option value} $argv {
    switch -- $option {
        -jobs   { set jobs $value }
        default { puts stderr "crossings.tcl: unknown option $option"; exit 1 }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossings.tcl: -jobs must be at least 1"
    exit 1
}

set benches   {sp noise p1db loop trim sense power system}
set crossings {
    ss_cold_hv  ss  1.98  -40  low   low
    ff_hot_lv   ff  1.62  85   high  high
    ff_hot_hv   ff  1.98  85   {}    {}
}
set folder    build/crossings
set doc       doc/crossings.md

set configuration $folder/crossings.toml
set text "# [string repeat - 76]\n# crossings.toml : crossing corners, written by sweeps/crossings.tcl\n# [string repeat - 76]\n\ninclude = \"signoff/lna.toml\"\n"
set corners {}
set corner_rows {}
foreach {name process vdd temp res cap} $crossings {
    lappend corners $name
    append text "\n\[\[corner\]\]\nname    = \"$name\"\nprocess = \"$process\"\nvdd     = $vdd\ntemp    = $temp\n"
    if {$res ne ""} { append text "res     = \"$res\"\ncap     = \"$cap\"\n" }
    append text "params  = {vdd_core = $vdd}\n"
    lappend corner_rows [list $name $process "$vdd V" "$vdd V" "$temp C" \
        [expr {$res eq "" ? "typical" : "$res res, $cap cap"}]]
}
append text "
\[\[spec\]\]
name    = \"trim_code\"
figure  = \"trim.code\"
stretch = true
about   = \"trim code chosen at 27 C and 1.8 V (reported)\"
samples = 20
corners = \[\"tt\", \"ss_cold\", \"ff_cold\"\]
reason  = \"reported beside the trim row, at the same corners\"
"
if {[catch {record::configuration $configuration $text} validated]} {
    puts stderr "crossings.tcl: $validated"
    exit 1
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set out $folder/run
set log $folder/run.log
set arguments [list sim $configuration {*}$benches --corner [join $corners ,] -j $jobs --out $out]
set result [record::sim . $arguments $out $log]
dict with result {}

set value_rows [crossings::cells $values $corners]
foreach row $value_rows {
    foreach corner $corners cell [lrange $row 2 end] {
        if {$cell eq "no value"} {
            lappend problems "row [lindex $row 0] has no value at $corner in values.csv, see $log"
        }
    }
}
if {![llength $value_rows]} {
    lappend problems "values.csv holds no value"
}
set codes {}
foreach corner $corners {
    set found [record::pick $values trim_code $corner]
    if {[llength $found]} {
        set summary [record::statistics $found]
        lappend codes "[record::number [dict get $summary least]] to [record::number [dict get $summary greatest]] at $corner"
    }
}

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

set text "# Crossing Corners of the LNA Macro

The locked corners hold slow transistors at low supply with high passives, and fast transistors at high supply and low temperature with low passives. The first two crossings below turn the supply, the temperature and the passives against the process. The third, fast transistors at high supply and high temperature with typical passives, is there for the power-down leakage rows (pd_current, atest_normal and atest_pd). Every bench of each block runs once at each crossing, outside CI. The crossings are given in the following table, and VDD_CORE follows VDD at each of them.

[record::table {Corner Process VDD VDD_CORE Temperature Passives} $corner_rows]

## 1 Run

The benches [record::words $benches] ran at [record::words $corners] in one command, made with `make crossings CROSSINGS_JOBS=$jobs` on $date. [record::run_text $configuration $command $status $seconds $log] trim and sense ran with the fixed-seed mismatch samples of their rows and every other bench once, with no mismatch. A stretch row without a limit for the trim code is added, so that the codes reach spec/values.csv. The trim command sets its own supplies and temperatures, so at a crossing only its process and passives differ from a locked corner. $netlists

The previous record of this page, made on 25 December 2026, ran each bench and corner as its own command and ran only the power bench at ff_hot_hv. Every bench now runs at ff_hot_hv too, so the RF, trim, sense, loop and system rows are judged there as well. The table below gives one verdict per row over the three crossings together, where the previous record gave one for each crossing. Rows that the configuration holds at named corners only (ip1db, power and nf_stretch at tt, the trim rows at tt, ss_cold and ff_cold) are judged at the crossings too, because `--corner` replaces the corners of every row. The model, logic, flow, hbm, hbm_goal and supply_ramp benches were not run, so the rows model_s21, iip3, model_gain, logic_bench, logic_reset, flow_setup, flow_hold, flow_route, hbm_oxide, hbm_junction, hbm_gate, hbm_junction_2kv, supply_clamp and supply_core are not on this page.

$table

## 2 Values at Each Crossing

The following table gives the value of every row at each crossing from values.csv. A row with mismatch samples or with settings of its own (mu_ground) is given by the range of its values.

[record::table [concat Row Unit $corners] $value_rows]
"
if {[llength $codes]} {
    append text "\nThe trim took codes [record::words $codes] over its samples.\n"
}
record::finish $doc $text 3 $problems
