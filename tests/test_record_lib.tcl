# ----------------------------------------------------------------------------
# test_record_lib.tcl : values, spreads and tables of a record
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join $root sweeps record_lib.tcl]

proc close_to {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc expect_error {case script pattern} {
    set failed [catch {uplevel 1 $script} message]
    report $case [expr {$failed && [string match $pattern $message]}] \
        "expected an error like \"$pattern\", got \"$message\""
}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

set values [record::values tests/cases/record]
report values_count [expr {[llength $values] == 11}] "[llength $values] values, expected 11"
set last [lindex $values end]
report values_plain [expr {[dict get $last corner] eq "ff_cold" && [dict get $last sample] eq ""
    && [dict get $last settings] eq "" && [dict get $last value] == 11.2}] "read as $last"
set swept [lindex $values end-1]
report values_settings [expr {[dict get $swept corner] eq "ff_cold"
    && [dict get $swept settings] eq "l_ground=0.6n" && [dict get $swept unit] eq ""}] "read as $swept"
set sampled [lindex $values 1]
report values_sample [expr {[dict get $sampled corner] eq "tt" && [dict get $sampled sample] == 2}] \
    "read as $sampled"
report pick_corner [expr {[record::pick $values trim ss_cold] eq {1.5}}] \
    "got [record::pick $values trim ss_cold]"
report pick_row [expr {[llength [record::pick $values trim]] == 9}] "every corner of trim"
expect_error values_garbled {record::values tests/cases/record_garbled} "*:3: unparsed line*"
expect_error values_missing {record::values tests/cases/record_none} "cannot read *"
report table_text [string match "| Row |*| met |" [record::table_of tests/cases/record]] "table.md as written"

# ----------------------------------------------------------------------------
# Spreads
# ----------------------------------------------------------------------------

# 2 4 4 4 5 5 7 9: mean 5, sample sigma sqrt(32/7)
set summary [record::statistics [record::pick $values trim tt]]
report spread_count [expr {[dict get $summary count] == 8}] "count [dict get $summary count]"
report spread_mean  [close_to [dict get $summary mean] 5.0] "mean [dict get $summary mean]"
report spread_sigma [close_to [dict get $summary sigma] 2.138090] "sigma [dict get $summary sigma]"
report spread_range [expr {[dict get $summary least] == 2 && [dict get $summary greatest] == 9}] \
    "range [dict get $summary least] to [dict get $summary greatest]"
report spread_single [expr {[dict get [record::statistics {3.5}] sigma] eq ""}] "one value has no sigma"
expect_error spread_empty {record::statistics {}} "no values"

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

set text [record::table {Corner Value} {{tt 1.5} {ss_cold 12}}]
report table_padded [expr {$text eq "| Corner  | Value |\n| ------- | ----- |\n| tt      | 1.5   |\n| ss_cold | 12    |"}] \
    "got\n$text"
report number_digits [expr {[record::number 3.14159265] eq "3.142" && [record::number text] eq "text"}] \
    "[record::number 3.14159265]"
report problems_none [expr {[record::problems 4 {}] eq ""}] "no section without problems"
report problems_listed [string match "*## 4 Unread Output*- a run failed*" [record::problems 4 {{a run failed}}]] \
    "section with its problem"
