# ----------------------------------------------------------------------------
# mc.tcl : mismatch sweeps of the trim and the sense copy
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sweep_lib.tcl]

set config   signoff/lna.toml
set out_root build/mc
set doc      doc/mc.md
set samples  200
set jobs     4
set corners  {tt ss_cold ff_cold}
set mid_code 8

proc fail {message} {
    puts stderr "mc.tcl: $message"
    exit 1
}

foreach {option value} $argv {
    switch -- $option {
        -samples { set samples $value }
        -jobs    { set jobs $value }
        default  { fail "unknown option $option" }
    }
}
if {![string is integer -strict $samples] || $samples < 2} {
    fail "the sample count must be a whole number of at least 2"
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    fail "the core count must be a whole number of at least 1"
}

# Figures, units and worst-sample rules
set figures [dict create \
    trim [list \
        error_pct            %   magnitude \
        untrimmed_error_pct  %   magnitude \
        drift_pct            %   magnitude \
        code                 {}  [list distance $mid_code] \
        vd_m1_v              V   least \
        vd_mb_v              V   least] \
    sense [list \
        error_pct            %   magnitude]]
set drain_difference vd_m1_minus_vd_mb

if {[catch {sweep::configuration $config} configuration]} {
    fail $configuration
}
set corner_names {}
foreach corner [dict get $configuration corner] {
    lappend corner_names [dict get $corner name]
}
foreach corner $corners {
    if {$corner ni $corner_names} {
        fail "$config has no corner $corner"
    }
}

set problems {}
set date [string trim [exec date]]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set runs {}
foreach corner $corners {
    foreach bench [dict keys $figures] {
        set out [file join $out_root $corner $bench]
        set output $out.out
        set arguments [list sim $config $bench --corner $corner --samples $samples -j $jobs --out $out]
        puts "mc.tcl: signoff [join $arguments]"
        lassign [sweep::run_signoff $arguments $output] status seconds
        puts "mc.tcl: exit $status after [format %.0f $seconds] s"
        lappend runs [dict create corner $corner bench $bench out $out output $output \
            command "signoff [join $arguments]" status $status seconds $seconds]
    }
}

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

proc sample_named {line corner} {
    if {[regexp "\\m${corner}\[ _\]sample\[ _\](\\d+)" $line -> seed]} {
        return $seed
    }
    return ""
}

set total_good 0
set index 0
foreach run $runs {
    dict with run {}
    set names {}
    foreach {name unit rule} [dict get $figures $bench] {
        lappend names $name
    }

    if {[catch {sweep::read_output $output} printed]} {
        lappend problems $printed
        set printed [dict create rows {} failures {} notes {} netlists "" unread {}]
    }
    foreach line [dict get $printed unread] {
        lappend problems "$output: unread line: $line"
    }
    if {[catch {sweep::read_samples [file join $out spec $bench] $corner $samples $names} sample_list]} {
        lappend problems "$corner $bench: $sample_list"
        set sample_list {}
    }

    # runs that signoff voided
    foreach line [dict get $printed failures] {
        set seed [sample_named $line $corner]
        if {$seed eq "" || $seed < 1 || $seed > [llength $sample_list]} { continue }
        set position [expr {$seed - 1}]
        if {![dict exists [lindex $sample_list $position] cause]} {
            lset sample_list $position [dict merge [lindex $sample_list $position] [dict create cause "signoff: $line"]]
        }
    }
    set failed 0
    foreach sample $sample_list {
        if {[dict exists $sample cause]} { incr failed }
        if {[dict exists $sample unparsed]} {
            lappend problems "$corner $bench sample [dict get $sample seed]: [dict get $sample cause]"
        }
    }
    set counted [sweep::failed_runs $printed]
    if {$counted > $failed} {
        lappend problems "$corner $bench: signoff counted $counted failed runs, the logs show $failed"
    }

    # signoff's own record of the row figures
    set netlists {}
    if {[catch {sweep::read_values [file join $out spec values.csv]} recorded]} {
        lappend problems $recorded
        set recorded {}
    }
    foreach entry $recorded {
        if {[dict get $entry netlist] ni $netlists} {
            lappend netlists [dict get $entry netlist]
        }
        set seed [sample_named [dict get $entry where] $corner]
        set row_figure ""
        foreach spec [dict get $configuration spec] {
            if {[dict get $spec name] eq [dict get $entry row]} {
                lassign [split [dict get $spec figure] .] row_bench row_figure
                if {$row_bench ne $bench} { set row_figure "" }
            }
        }
        if {$seed eq "" || $row_figure ni $names || $seed > [llength $sample_list]} { continue }
        set sample [lindex $sample_list [expr {$seed - 1}]]
        if {[dict exists $sample figures $row_figure]} {
            set logged [dict get $sample figures $row_figure]
            set value [dict get $entry value]
            if {abs($logged - $value) > 1e-6*max(abs($value), 1e-3)} {
                lappend problems "$corner $bench sample $seed: values.csv has $value for $row_figure, the log $logged"
            }
        }
    }

    # limits of the rows that judge each figure
    set limits {}
    foreach name $names {
        foreach spec [sweep::rows_of $configuration $bench.$name] {
            if {[dict exists $spec stretch] && [dict get $spec stretch]} { continue }
            if {[dict exists $spec min] || [dict exists $spec max]} {
                lappend limits [list $name $spec]
            }
        }
    }

    set good {}
    set flagged {}
    set counts [dict create code_low 0 code_high 0 over 0 failed 0]
    foreach sample $sample_list {
        set seed [dict get $sample seed]
        if {[dict exists $sample cause]} {
            dict incr counts failed
            set log [dict get $sample log]
            set where [expr {$log eq "" || [string first $log [dict get $sample cause]] >= 0 ? "" : " ($log)"}]
            lappend flagged [list $seed "run failed, [dict get $sample cause]$where"]
            continue
        }
        lappend good $sample
        set reasons {}
        if {[dict exists $sample figures code]} {
            switch -- [dict get $sample figures code] {
                0  { dict incr counts code_low; lappend reasons "code 0" }
                15 { dict incr counts code_high; lappend reasons "code 15" }
            }
        }
        set over 0
        foreach limit $limits {
            lassign $limit name spec
            set value [dict get $sample figures $name]
            if {[sweep::outside $spec $value]} {
                set over 1
                lappend reasons "$name [sweep::number_text $value] against [dict get $spec name] [sweep::limit_text $spec]"
            }
        }
        if {$over} { dict incr counts over }
        if {[llength $reasons]} {
            lappend flagged [list $seed [join $reasons ", "]]
        }
    }
    incr total_good [llength $good]

    # statistics of the samples that printed every figure
    set table {}
    set columns [dict get $figures $bench]
    if {"vd_m1_v" in $names && "vd_mb_v" in $names} {
        lappend columns $drain_difference mV magnitude
    }
    foreach {name unit rule} $columns {
        set values {}
        set seeds {}
        foreach sample $good {
            if {$name eq $drain_difference} {
                lappend values [expr {1e3*([dict get $sample figures vd_m1_v] - [dict get $sample figures vd_mb_v])}]
            } else {
                lappend values [dict get $sample figures $name]
            }
            lappend seeds [dict get $sample seed]
        }
        if {[llength $values] == 0} { continue }
        set summary [sweep::statistics $values]
        set worst [sweep::worst $values $rule]
        lappend table [list $name $unit $summary [lindex $values $worst] [lindex $seeds $worst]]
    }

    lset runs $index [dict merge [lindex $runs $index] [dict create printed $printed \
        netlists $netlists good [llength $good] counts $counts flagged $flagged statistics $table limits $limits]]
    incr index
}

if {$total_good == 0} {
    lappend problems "no sample of any run printed its figures"
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc statistics_rows {runs bench} {
    set rows {}
    foreach run $runs {
        if {[dict get $run bench] ne $bench} { continue }
        foreach entry [dict get $run statistics] {
            lassign $entry name unit summary worst seed
            set sigma [dict get $summary sigma]
            lappend rows [list [dict get $run corner] $name $unit [dict get $summary count] \
                [sweep::number_text [dict get $summary mean]] \
                [expr {$sigma eq "" ? "none" : [sweep::number_text $sigma 3]}] \
                [sweep::number_text [dict get $summary least]] \
                [sweep::number_text [dict get $summary greatest]] \
                [sweep::number_text $worst] $seed]
        }
    }
    return $rows
}

set run_rows {}
set verdict_rows {}
set count_rows {}
set flag_rows {}
set limit_rows {}
foreach run $runs {
    dict with run {}
    set netlist_text [dict get $printed netlists]
    if {$netlist_text eq ""} {
        set netlist_text "not printed"
    }
    lappend run_rows [list $corner $bench $samples $good $status [format "%.0f s" $seconds] $netlist_text]
    dict for {row line} [dict get $printed rows] {
        lappend verdict_rows [list $corner $row [string range [dict get $line line] [string length "row $row, "] end]]
    }
    foreach line [concat [dict get $printed failures] [dict get $printed notes]] {
        lappend verdict_rows [list $corner $bench $line]
    }
    lappend count_rows [list $corner $bench $samples [dict get $counts code_low] \
        [dict get $counts code_high] [dict get $counts over] [dict get $counts failed]]
    foreach entry $flagged {
        lappend flag_rows [list $corner $bench {*}$entry]
    }
    foreach limit $limits {
        lassign $limit name spec
        set entry [list [dict get $spec name] [dict get $spec figure] [sweep::limit_text $spec]]
        if {$entry ni $limit_rows} { lappend limit_rows $entry }
    }
}

set command_pattern "signoff sim $config BENCH --corner CORNER --samples $samples -j $jobs --out $out_root/CORNER/BENCH"
set text "# Mismatch Sweeps of the Bias Trim and Sense Copy

The tester trims the core current to 4.5 mA with the 4-bit code at 27 C and 1.8 V, and the sense copy delivers one tenth of the core current to ATEST in test mode. The sign-off rows hold both over a short fixed-seed mismatch run. The sweeps below repeat the trim and sense benches over more samples at tt, ss_cold and ff_cold, outside CI.

## 1 Run

This is a $samples-sample run, made with `make mc MC_SAMPLES=$samples MC_JOBS=$jobs` on $date. Each corner and bench ran as `$command_pattern`. Sample k is drawn with ngspice seed k (`.option seed=k` in its deck), the default draw of `signoff sim`, so every run repeats exactly. The netlists are those that signoff reported for each run, given in the following table with the exit status and wall time.

[sweep::table {Corner Bench Samples {Printed every figure} {signoff exit} {Wall time} Netlists} $run_rows]

The rows of each run were judged by signoff as follows.

[sweep::table {Corner Row Verdict} $verdict_rows]
[expr {[string match "*(no limit)*" $verdict_rows] ? "\nsignoff names the first sample of a row that has no limit, so section 2 gives the spread of those rows.\n" : ""}]
## 2 Trim

The following table gives the trim figures over the samples that printed every figure. Sigma is the sample standard deviation. The worst value is the largest magnitude of an error, a drift or the drain difference, the lowest drain voltage, and the code farthest from the mid code $mid_code. vd_m1_v and vd_mb_v are each the lowest over 1.62, 1.8 and 1.98 V, so $drain_difference is the difference of those two lows.

[sweep::table {Corner Figure Unit Samples Mean Sigma Least Greatest Worst {At sample}} [statistics_rows $runs trim]]

## 3 Sense Copy

The following table gives the sense error over the samples that printed it.

[sweep::table {Corner Figure Unit Samples Mean Sigma Least Greatest Worst {At sample}} [statistics_rows $runs sense]]

## 4 Flagged Samples

A sample is flagged when the trim takes code 0 or 15, the ends of its range, when a figure lies outside a row of the configuration, or when its run failed or printed no figure. The rows and their limits are read from the configuration and given in the following table.

[sweep::table {Row Figure Limit} $limit_rows]

The flagged samples are counted in the following table.

[sweep::table {Corner Bench Samples {Code 0} {Code 15} {Outside a limit} {Failed}} $count_rows]
"
if {[llength $flag_rows]} {
    append text "
The flagged samples are listed below.

[sweep::table {Corner Bench Sample Reason} $flag_rows]
"
} else {
    append text "
No sample was flagged.
"
}
append text [sweep::unread_section 5 $problems]

sweep::write_text $doc $text
puts "mc.tcl: wrote $doc"
if {[llength $problems]} {
    foreach problem $problems {
        puts stderr "mc.tcl: $problem"
    }
    exit 1
}
