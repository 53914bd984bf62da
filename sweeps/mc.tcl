# ----------------------------------------------------------------------------
# mc.tcl : mismatch sweeps of the trim and the sense copy
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] record_lib.tcl]

namespace eval mc {}

# first less second in mV, for the samples that hold both.
proc mc::difference {first second} {
    set difference [dict create]
    dict for {sample value} $first {
        if {[dict exists $second $sample]} {
            dict set difference $sample [expr {1e3*($value - [dict get $second $sample])}]
        }
    }
    return $difference
}

# The worst sample as {sample value}: the largest magnitude, the least
# value, or the value farthest from a middle ({distance 8}).
proc mc::worst {samples rule} {
    set worst {}
    set badness ""
    dict for {sample value} $samples {
        switch -- [lindex $rule 0] {
            magnitude { set score [expr {abs($value)}] }
            least     { set score [expr {-$value}] }
            distance  { set score [expr {abs($value - [lindex $rule 1])}] }
            default   { error "unknown rule $rule" }
        }
        if {$badness eq "" || $score > $badness} {
            set badness $score
            set worst [list $sample $value]
        }
    }
    return $worst
}

# Sample numbers from 1 to count that hold no value.
proc mc::missing {samples count} {
    set missing {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        if {![dict exists $samples $sample]} { lappend missing $sample }
    }
    return $missing
}

# Samples whose code sits at an end of the 4-bit range.
proc mc::range_ends {codes} {
    set ends {}
    dict for {sample code} $codes {
        if {$code == 0 || $code == 15} { lappend ends [list $sample [expr {int($code)}]] }
    }
    return $ends
}

# sourced for the procedures alone
if {[file normalize $argv0] ne [file normalize [info script]]} { return }

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

cd [file normalize [file join [file dirname [info script]] ..]]

set samples 200
set jobs    4
set corners {tt ss_cold ff_cold}
set folder  build/mc
set doc     doc/mc.md
foreach {option value} $argv {
    switch -- $option {
        -samples { set samples $value }
        -jobs    { set jobs $value }
        default  { puts stderr "mc.tcl: unknown option $option"; exit 1 }
    }
}
if {![string is integer -strict $samples] || $samples < 2 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "mc.tcl: -samples must be at least 2 and -jobs at least 1"
    exit 1
}

# row, figure, unit, worst rule; the trim figures without a row of their own
# get stretch rows so that their values reach values.csv
set figures {
    trim  {
        trim           error_pct            %  magnitude
        trim_untrimmed untrimmed_error_pct  %  magnitude
        trim_drift     drift_pct            %  magnitude
        trim_code      code                 {} {distance 8}
        trim_vd_m1     vd_m1_v              V  least
        trim_vd_mb     vd_mb_v              V  least
    }
    sense {
        sense          error_pct            %  magnitude
    }
}
set stretch {
    trim_code  code    {}  "trim code chosen at 27 C and 1.8 V (reported)"
    trim_vd_m1 vd_m1_v V   "lowest M1 drain voltage over 1.62, 1.8 and 1.98 V at 27 C (reported)"
    trim_vd_mb vd_mb_v V   "lowest MB drain voltage over 1.62, 1.8 and 1.98 V at 27 C (reported)"
}

set configuration $folder/mc.toml
set text "# [string repeat - 76]\n# mc.toml : trim figures without a row, written by sweeps/mc.tcl\n# [string repeat - 76]\n\ninclude = \"signoff/lna.toml\"\n"
foreach {row figure unit about} $stretch {
    append text "\n\[\[spec\]\]\nname    = \"$row\"\nfigure  = \"trim.$figure\"\nstretch = true\n"
    if {$unit ne ""} { append text "unit    = \"$unit\"\n" }
    append text "about   = \"$about\"\nsamples = 20\ncorners = \[\"tt\", \"ss_cold\", \"ff_cold\"\]\n"
    append text "reason  = \"reported beside the trim row, at the same corners\"\n"
}
if {[catch {record::configuration $configuration $text} validated]} {
    puts stderr "mc.tcl: $validated"
    exit 1
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set out $folder/run
set log $folder/run.log
set arguments [list sim $configuration trim sense --corner [join $corners ,] --samples $samples -j $jobs --out $out]
set result [record::sim . $arguments $out $log]
dict with result {}

# ----------------------------------------------------------------------------
# Spreads and flags
# ----------------------------------------------------------------------------

set spreads [dict create trim {} sense {}]
set flags {}
set count_rows {}
foreach corner $corners {
    dict for {bench rows} $figures {
        set missing {}
        set by_row [dict create]
        foreach {row figure unit rule} $rows {
            set found [record::samples $values $row $corner]
            dict set by_row $row $found
            foreach sample [mc::missing $found $samples] {
                if {$sample ni $missing} { lappend missing $sample }
            }
            dict lappend spreads $bench [list $corner $figure $unit $found $rule]
        }
        if {$bench eq "trim"} {
            dict lappend spreads trim [list $corner vd_m1_minus_vd_mb mV \
                [mc::difference [dict get $by_row trim_vd_m1] [dict get $by_row trim_vd_mb]] magnitude]
        }

        set ends [expr {$bench eq "trim" ? [mc::range_ends [dict get $by_row trim_code]] : {}}]
        foreach end $ends {
            lappend flags [list $corner $bench {*}$end "code [lindex $end 1]"]
        }
        foreach sample [lsort -integer $missing] {
            lappend flags [list $corner $bench $sample "a figure is missing from values.csv, see $log"]
        }
        lappend count_rows [list $corner $bench $samples \
            [llength [lsearch -all -index 1 $ends 0]] [llength [lsearch -all -index 1 $ends 15]] [llength $missing]]
        if {[llength $missing]} {
            lappend problems "$corner $bench: [llength $missing] of $samples samples have a figure missing from values.csv"
        }
    }
}

proc spread_rows {entries} {
    set rows {}
    foreach entry $entries {
        lassign $entry corner figure unit found rule
        if {![dict size $found]} { continue }
        set summary [record::statistics [dict values $found]]
        lassign [mc::worst $found $rule] sample worst
        set sigma [dict get $summary sigma]
        lappend rows [list $corner $figure $unit [dict get $summary count] \
            [record::number [dict get $summary mean]] [expr {$sigma eq "" ? "none" : [record::number $sigma 3]}] \
            [record::number [dict get $summary least]] [record::number [dict get $summary greatest]] \
            [record::number $worst] $sample]
    }
    return $rows
}
set spread_header {Corner Figure Unit Samples Mean Sigma Least Greatest Worst {At sample}}

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

set text "# Mismatch Sweeps of the Bias Trim and Sense Copy

The tester trims the core current to 4.5 mA with the 4-bit code at 27 C and 1.8 V, and the sense copy delivers one tenth of the core current to ATEST in test mode. The sign-off rows hold both over a short fixed-seed mismatch run. The sweeps below repeat the trim and sense benches over more samples at tt, ss_cold and ff_cold, outside CI.

## 1 Run

This is a $samples-sample run of the trim and sense benches at [record::words $corners], made with `make mc MC_SAMPLES=$samples MC_JOBS=$jobs` on $date. [record::run_text $configuration $command $status $seconds $log] Besides the rows of signoff/lna.toml, the configuration holds stretch rows without a limit for the trim code and the two drain voltages, so that their values per sample reach spec/values.csv. Sample k is drawn with ngspice seed k (`.option seed=k` in its deck), the default draw of `signoff sim`, so every run repeats exactly. $netlists

The previous record of this page, a 200-sample run of 24 December 2026, ran each corner and bench as its own command and gave the verdicts corner by corner. This run covers the three corners in one command, so the table below gives one verdict per row over all of them, with the worst sample named in its Where column. The counts of samples outside a limit and the table of limits are no longer given, because signoff holds the rows to their limits itself. That record found worst trim errors of 1.989, 1.715 and 2.298 % at tt, ss_cold and ff_cold, and worst sense errors of 10.12, 11.02 and 10.3 %, each at sample 134. It was made before rf_pad and the VDD_CORE decoupling of lna_core were added and before the trim search was changed, so its figures need not match those below. The sense row is also held at ss_hot in sign-off, which this record does not run.

$table

## 2 Trim

The following table gives the trim figures at each corner from values.csv. Sigma is the sample standard deviation. The worst value is the largest magnitude of an error, a drift or the drain difference, the lowest drain voltage, and the code farthest from the mid code 8. vd_m1_v and vd_mb_v are each the lowest over 1.62, 1.8 and 1.98 V, so vd_m1_minus_vd_mb is the difference of those two lows, taken sample by sample.

[record::table $spread_header [spread_rows [dict get $spreads trim]]]

## 3 Sense Copy

The following table gives the sense error at each corner from values.csv.

[record::table $spread_header [spread_rows [dict get $spreads sense]]]

## 4 Flagged Samples

A sample is flagged when the trim takes code 0 or 15, the ends of its range, or when one of its figures is missing from values.csv, which happens when its run failed. The reason of a failure is given in the log of the run. The flagged samples are counted in the following table.

[record::table {Corner Bench Samples {Code 0} {Code 15} Missing} $count_rows]
"
if {[llength $flags]} {
    append text "\nThe flagged samples are listed below.\n\n[record::table {Corner Bench Sample Reason} \
        [lmap flag $flags {list {*}[lrange $flag 0 2] [lindex $flag end]}]]\n"
} else {
    append text "\nNo sample was flagged.\n"
}
record::finish $doc $text 5 $problems
