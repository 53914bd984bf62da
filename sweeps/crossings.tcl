# ----------------------------------------------------------------------------
# crossings.tcl : every bench at the crossing corners
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sweep_lib.tcl]

set config   signoff/lna.toml
set out_root build/crossings
set scratch  build/crossings/lna_crossings.toml
set doc      doc/crossings.md
set jobs     4

proc fail {message} {
    puts stderr "crossings.tcl: $message"
    exit 1
}

proc words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

foreach {option value} $argv {
    switch -- $option {
        -jobs   { set jobs $value }
        default { fail "unknown option $option" }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "the core count must be a whole number of at least 1"
}

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Passives are left at their typical values at ff_hot_hv, which only the
# power-down leakage rows need.

set all_benches {sp noise p1db loop trim sense power system}
set crossings {
    {name ss_cold_hv  process ss  vdd 1.98  temp -40  res low   cap low}
    {name ff_hot_lv   process ff  vdd 1.62  temp 85   res high  cap high}
    {name ff_hot_hv   process ff  vdd 1.98  temp 85}
}
set benches_at [dict create \
    ss_cold_hv $all_benches \
    ff_hot_lv  $all_benches \
    ff_hot_hv  {power}]

set groups {
    sp      core
    noise   core
    p1db    core
    loop    {bias and sense copy}
    trim    {bias and sense copy}
    sense   {bias and sense copy}
    power   {control and power-down}
    system  {whole macro}
}

# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------

if {[catch {sweep::configuration $config} locked]} {
    fail $locked
}
set locked_corners {}
foreach corner [dict get $locked corner] {
    lappend locked_corners [dict get $corner name]
}
set configured_benches {}
foreach bench [dict get $locked bench] {
    lappend configured_benches [dict get $bench name]
}
foreach bench $all_benches {
    if {$bench ni $configured_benches} {
        fail "$config has no bench $bench"
    }
}

set lines [list \
    "# [string repeat - 76]" \
    "# [file tail $scratch] : crossing corners, written by sweeps/crossings.tcl" \
    "# [string repeat - 76]" \
    "" \
    "include = \"$config\""]
foreach crossing $crossings {
    set name [dict get $crossing name]
    if {$name in $locked_corners} {
        fail "$name is a corner of $config already"
    }
    lappend lines "" {[[corner]]}
    foreach key {name process vdd temp res cap} {
        if {![dict exists $crossing $key]} { continue }
        set value [dict get $crossing $key]
        if {![string is double -strict $value]} {
            set value "\"$value\""
        }
        lappend lines [format "%-7s = %s" $key $value]
    }
    lappend lines [format "%-7s = %s" params "{vdd_core = [dict get $crossing vdd]}"]
}
file mkdir $out_root
if {[catch {sweep::write_configuration $scratch $lines} validated]} {
    fail $validated
}
puts "crossings.tcl: $validated"

if {[catch {sweep::configuration $scratch} configuration]} {
    fail $configuration
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set problems {}
set date [string trim [exec date]]
set runs {}
foreach crossing $crossings {
    set corner [dict get $crossing name]
    foreach bench [dict get $benches_at $corner] {
        set out [file join $out_root $corner $bench]
        set output $out.out
        set arguments [list sim $scratch $bench --corner $corner -j $jobs --out $out]
        puts "crossings.tcl: signoff [join $arguments]"
        lassign [sweep::run_signoff $arguments $output] status seconds
        puts "crossings.tcl: exit $status after [format %.0f $seconds] s"

        if {[catch {sweep::read_output $output} printed]} {
            lappend problems $printed
            set printed [dict create rows {} failures {} notes {} netlists "" unread {}]
        }
        foreach line [dict get $printed unread] {
            lappend problems "$output: unread line: $line"
        }
        lappend runs [dict create corner $corner bench $bench output $output status $status \
            seconds $seconds printed $printed]
    }
}

# ----------------------------------------------------------------------------
# Rows at each crossing
# ----------------------------------------------------------------------------

set result_rows {}
set miss_rows {}
set failure_rows {}
set not_run {}
set measured 0
foreach spec [dict get $configuration spec] {
    set row [dict get $spec name]
    lassign [split [dict get $spec figure] .] bench figure
    if {$bench ni $all_benches} {
        lappend not_run $row
        continue
    }
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    foreach run $runs {
        if {[dict get $run bench] ne $bench} { continue }
        set corner [dict get $run corner]
        set rows [dict get $run printed rows]
        if {![dict exists $rows $row]} {
            lappend problems "$corner $bench: signoff printed no verdict for row $row"
            lappend result_rows [list $row $figure [sweep::limit_text $spec] $corner "" "" "" "no verdict printed"]
            continue
        }
        set verdict [dict get $rows $row]
        set status [dict get $verdict status]
        set value ""
        set where ""
        set range ""
        set limited [expr {[dict exists $spec min] || [dict exists $spec max]}]
        if {[dict exists $verdict value]} {
            incr measured
        }

        # signoff names its first sample as the worst of a row with no limit,
        # so such a row is given by its range alone.
        if {[dict exists $verdict count]} {
            set range "[dict get $verdict count] samples, [sweep::number_text [dict get $verdict least]] to [sweep::number_text [dict get $verdict greatest]] $unit"
            if {$limited} {
                set value "[sweep::number_text [dict get $verdict value]] $unit"
                set where "sample [lindex [dict get $verdict where] end]"
            }
        } elseif {[dict exists $verdict value]} {
            set value "[sweep::number_text [dict get $verdict value]] $unit"
        }
        lappend result_rows [list $row $figure [sweep::limit_text $spec] $corner [string trim $value] $where $range $status]
        if {![string match "met*" $status] && ![string match "measured*" $status]} {
            lappend miss_rows [list $row $figure $corner [string trim $value] [sweep::limit_text $spec] [dict get $verdict detail]]
        }
    }
}
set note_rows {}
foreach run $runs {
    foreach line [dict get $run printed notes] {
        lappend note_rows [list [dict get $run bench] [dict get $run corner] $line]
    }
    foreach line [dict get $run printed failures] {
        set log [dict get $run output]
        regexp {see (\S+)} $line -> log
        lappend failure_rows [list [dict get $run bench] [dict get $run corner] [string trimright $log ";,."] $line]
    }
}
set code_texts {}
foreach run $runs {
    if {[dict get $run bench] ne "trim"} { continue }
    foreach line [dict get $run printed summaries] {
        if {[regexp {\mcode=(\d+)(?:\.\.(\d+))?} $line -> lowest highest]} {
            set codes [expr {$highest eq "" ? "code $lowest" : "codes $lowest to $highest"}]
            lappend code_texts "$codes at [dict get $run corner]"
        }
    }
}
set narrowed {}
foreach spec [dict get $configuration spec] {
    if {[dict exists $spec corners] && [lindex [split [dict get $spec figure] .] 0] in $all_benches} {
        lappend narrowed [dict get $spec name]
    }
}

if {$measured == 0} {
    lappend problems "no row was measured at any crossing"
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

set corner_rows {}
foreach crossing $crossings {
    set corner [dict get $crossing name]
    set passives [expr {[dict exists $crossing res] ? "[dict get $crossing res] res, [dict get $crossing cap] cap" : "typical"}]
    lappend corner_rows [list $corner [dict get $crossing process] "[dict get $crossing vdd] V" \
        "[dict get $crossing vdd] V" "[dict get $crossing temp] C" $passives [join [dict get $benches_at $corner] {, }]]
}

set run_rows {}
foreach run $runs {
    set netlists [dict get $run printed netlists]
    if {$netlists eq ""} { set netlists "not printed" }
    lappend run_rows [list [dict get $run corner] [dict get $run bench] [dict get $groups [dict get $run bench]] \
        [dict get $run status] [format "%.0f s" [dict get $run seconds]] $netlists]
}

set samples {}
foreach spec [dict get $configuration spec] {
    if {[dict exists $spec samples] && [lindex [split [dict get $spec figure] .] 0] in {trim sense}} {
        lappend samples [dict get $spec samples]
    }
}
set samples [lsort -unique -integer $samples]

set command_pattern "signoff sim $scratch BENCH --corner CORNER -j $jobs --out $out_root/CORNER/BENCH"
set text "# Crossing Corners of the LNA Macro

The locked corners hold slow transistors at low supply with high passives, and fast transistors at high supply and low temperature with low passives. The first two crossings below turn the supply, the temperature and the passives against the process, and every bench of each block runs there once, outside CI. The third, fast transistors at high supply and high temperature, runs the power bench alone for the power-down leakage rows (pd_current, atest_normal and atest_pd). The crossings are given in the following table. VDD_CORE follows VDD at each of them.

[sweep::table {Corner Process VDD VDD_CORE Temperature Passives Benches} $corner_rows]

## 1 Run

The corners are placed in a scratch configuration, $scratch, which includes $config and is accepted by `signoff validate` (\"$validated\"). The run was made with `make crossings CROSSINGS_JOBS=$jobs` on $date, and each bench ran as `$command_pattern`. trim and sense ran with the sample count of their rows ([words $samples] fixed-seed mismatch samples, seeds 1 to [lindex $samples end]) and every other bench once, with no mismatch. The trim command sets its own supplies and temperatures, so at a crossing only its process and passives differ from a locked corner. Each run is given in the following table with the netlists that signoff reported.

[sweep::table {Corner Bench Block {signoff exit} {Wall time} Netlists} $run_rows]

## 2 Results

The following table gives the figure of every row at each crossing where its bench ran, with the limit from the configuration and the verdict that signoff printed. For a sampled row with a limit the value is the worst sample as signoff reported it. A row without a limit is only measured and is given by its range. The rows that the configuration holds at named corners ([words $narrowed]) are judged at the crossings too, because `--corner` replaces the corners of every row.

[sweep::table {Row Figure Limit Corner Value Where Range Verdict} $result_rows]
"
if {[llength $code_texts]} {
    append text "
The trim took [words $code_texts] over its samples, as signoff summarised them.
"
}
if {[llength $not_run]} {
    append text "
The rows [words $not_run] have no bench among those above and were not run.
"
}

append text "
## 3 Misses and Failures
"
if {[llength $miss_rows]} {
    append text "
The following rows missed or were not measured at a crossing.

[sweep::table {Row Figure Corner Value Limit {signoff detail}} $miss_rows]
"
} else {
    append text "
Every row was met at every crossing where its bench ran.
"
}
if {[llength $failure_rows]} {
    append text "
The following runs failed.

[sweep::table {Bench Corner Log {signoff message}} $failure_rows]
"
} else {
    append text "
No bench failed.
"
}
if {[llength $note_rows]} {
    append text "
signoff printed the following notes.

[sweep::table {Bench Corner Note} $note_rows]
"
}
append text [sweep::unread_section 4 $problems]

sweep::write_text $doc $text
puts "crossings.tcl: wrote $doc, [llength $miss_rows] misses, [llength $failure_rows] failed runs"
foreach row $miss_rows {
    puts "crossings.tcl: missed [join [lrange $row 0 4] { | }]"
}
if {[llength $problems]} {
    foreach problem $problems {
        puts stderr "crossings.tcl: $problem"
    }
    exit 1
}
