# ----------------------------------------------------------------------------
# test_curves.tcl : wrdata curves, figures and run decks
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join $root sweeps record_lib.tcl]
source [file join $root sweeps curve_lib.tcl]

set sp_columns   {frequency s11_db s21_db s22_db s12_db}
set trim_columns {code core_ma}

proc expect_error {case script pattern} {
    set failed [catch {uplevel 1 $script} message]
    report $case [expr {$failed && [string match $pattern $message]}] \
        "expected an error like \"$pattern\", got \"$message\""
}

proc expect_value {case script expected} {
    if {[catch {uplevel 1 $script} value]} {
        report $case 0 $value
        return
    }
    report $case [expr {$value eq $expected}] "got $value, expected $expected"
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

set table [curve::read_wrdata tests/cases/curve_band_worst_high.txt $sp_columns 7]
report read_columns [expr {[dict keys $table] eq $sp_columns}] "columns [dict keys $table]"
report read_rows [expr {[llength [dict get $table s11_db]] == 7}] "[llength [dict get $table s11_db]] rows"

expect_error read_missing {curve::read_wrdata tests/cases/curve_no_such.txt $sp_columns} "cannot read *"
expect_error read_garbled {curve::read_wrdata tests/cases/curve_band_garbled.txt $sp_columns} \
    "*:5: unparsed line: *1.22.5*"
expect_error read_nan {curve::read_wrdata tests/cases/curve_band_nan.txt $sp_columns} "*:5: unparsed line: *nan*"
expect_error read_short_row {curve::read_wrdata tests/cases/curve_band_short_row.txt $sp_columns} \
    "*:7: unparsed line*"
expect_error read_swapped_columns {curve::read_wrdata tests/cases/curve_band_swapped.txt $sp_columns} \
    "*:1: columns \"frequency s21_db s11_db*"
expect_error read_unsorted {curve::read_wrdata tests/cases/curve_band_unsorted.txt $sp_columns} \
    "*:5: frequency does not rise*"
expect_error read_row_count {curve::read_wrdata tests/cases/curve_band_worst_high.txt $sp_columns 201} \
    "*7 rows, expected 201"

# ----------------------------------------------------------------------------
# Figures at the carrier
# ----------------------------------------------------------------------------

expect_value carrier_s21 {curve::value_at $table 2.44e9 s21_db} 1.2250000000e+01
expect_value carrier_s22 {curve::value_at $table 2.44e9 s22_db} -2.7500000000e+00
expect_value carrier_s12 {curve::value_at $table 2.44e9 s12_db} -3.7500000000e+01
set short [curve::read_wrdata tests/cases/curve_band_no_carrier.txt $sp_columns]
expect_error carrier_missing {curve::value_at $short 2.44e9 s21_db} "s21_db has 0 points at frequency 2.44e9*"
expect_error carrier_wide_tolerance {curve::value_at $table 2.44e9 s21_db 2e7} "s21_db has 3 points*"

# ----------------------------------------------------------------------------
# Trim code nearest the target
# ----------------------------------------------------------------------------

set rising  [curve::read_wrdata tests/cases/curve_trim_rising.txt $trim_columns 4]
set falling [curve::read_wrdata tests/cases/curve_trim_falling.txt $trim_columns 4]
expect_value nearest_rising  {curve::nearest $rising core_ma 4.5} 2.0000000000e+00
expect_value nearest_falling {curve::nearest $falling core_ma 4.5} 1.0000000000e+00
expect_value nearest_low_target {curve::nearest $rising core_ma 3.0} 0.0000000000e+00

# ----------------------------------------------------------------------------
# Run decks
# ----------------------------------------------------------------------------

expect_value corner_hot {curve::corner_of tests/cases/curve_run/run.sp} \
    {process ss res high cap high temp 85 vdd 1.62 vdd_core 1.62}
expect_error corner_no_temp {curve::corner_of tests/cases/curve_run_garbled/run.sp} "*holds no temp"
expect_error corner_missing {curve::corner_of tests/cases/curve_run_none/run.sp} "cannot read *"
expect_value extracted_cells {curve::extracted tests/cases/curve_run} {lna_core rf_pad}
expect_error extracted_missing {curve::extracted tests/cases/curve_run_none} "cannot read *"

finish
