# ----------------------------------------------------------------------------
# test_model_records.tcl : cards, tables and spectra of the model records
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join $root sweeps model_records_lib.tcl]

proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc expect_error {case script pattern} {
    set failed [catch {uplevel 1 $script} message]
    report $case [expr {$failed && [string match $pattern $message]}] \
        "expected an error like \"$pattern\", got \"$message\""
}

# ----------------------------------------------------------------------------
# Cards
# ----------------------------------------------------------------------------

set card [records::read_card tests/cases/model_card.mod]
report card_values [expr {[dict get $card c_pad] == 1.71209e-13 && [dict get $card gm] == 2.517855e-02
    && [dict get $card gm3] == -4.659017e-02 && [dict get $card gamma] == 9.768529e-01}] \
    "read as $card"
report card_keys [expr {[dict size $card] == 14}] "[dict size $card] keys, expected 14"
expect_error card_missing_file {records::read_card tests/cases/model_card_none.mod} "cannot read *"
expect_error card_missing_key {records::read_card tests/cases/model_card_missing.mod} "*: no gm3"
expect_error card_garbled {records::read_card tests/cases/model_card_garbled.mod} "*c_out is not a number*"
expect_error card_twice {records::read_card tests/cases/model_card_twice.mod} "*gm given twice"
expect_error card_stray {records::read_card tests/cases/model_card_stray.mod} "*unparsed line*"

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

set names {frequency s21_db s11_db}
set table [curve::read_wrdata tests/cases/model_columns.dat $names]
report columns_read [expr {[llength [dict get $table frequency]] == 3
    && [lindex [dict get $table s11_db] 1] == -13.4543085}] "read as $table"
expect_error columns_garbled {curve::read_wrdata tests/cases/model_columns_garbled.dat $names} "*:3: unparsed line*"
expect_error columns_short {curve::read_wrdata tests/cases/model_columns_short.dat $names} "*:3: unparsed line*"
expect_error columns_header {curve::read_wrdata tests/cases/model_columns.dat {frequency s21_db}} "*columns*"
expect_error columns_missing {curve::read_wrdata tests/cases/model_columns_none.dat $names} "cannot read *"

# worst S11 at the first and at the last point of the band
lassign [records::band_worst $table s11_db 2.40e9 2.48e9] value where
report band_worst_first [expr {$value == -11 && $where == 2.40e9}] "$value at $where, expected -11 at 2.40e9"
lassign [records::band_worst $table s11_db 2.41e9 2.48e9] value where
report band_worst_inside [expr {$value == -12 && $where == 2.48e9}] "$value at $where, expected -12 at 2.48e9"
dict set table s11_db [lreverse [dict get $table s11_db]]
lassign [records::band_worst $table s11_db 2.40e9 2.48e9] value where
report band_worst_last [expr {$value == -11 && $where == 2.48e9}] "$value at $where, expected -11 at 2.48e9"
expect_error band_worst_empty {records::band_worst $table s11_db 3e9 4e9} "no point*"

set text "nf_point 2.4e9 1.39\n nf_point 2.44e9 1.42\nnf_points = 2"
report point_lines [expr {[records::point_lines $text nf_point 2] eq {{2.4e9 1.39} {2.44e9 1.42}}}] \
    "read [records::point_lines $text nf_point 2]"
expect_error point_lines_garbled {records::point_lines "nf_point 2.4e9 nan" nf_point 2} "garbled*"
expect_error point_lines_short {records::point_lines "nf_point 2.4e9" nf_point 2} "garbled*"

# ----------------------------------------------------------------------------
# Spectrum of known tones
# ----------------------------------------------------------------------------
# 100 ns at 20 ps: whole cycles of every tone on the 10 MHz grid.

set step 20e-12
set pi $model::pi
proc synthetic {count tones} {
    global step pi
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n*$step}]
        set x 0.0
        foreach {amplitude frequency phase} $tones {
            set x [expr {$x + $amplitude*cos(2*$pi*$frequency*$t + $phase)}]
        }
        lappend values $x
    }
    return $values
}

set tones {1.0 2.44e9 0.3  0.5 2.45e9 -1.2  1e-3 2.43e9 2.0  2e-3 2.46e9 0.0}
set values [synthetic 5000 $tones]
foreach {case frequency expected} {
    dft_low 2.44e9 1.0  dft_high 2.45e9 0.5  dft_im3_low 2.43e9 1e-3  dft_im3_high 2.46e9 2e-3  dft_empty 2.42e9 0.0
} {
    set amplitude [records::tone $values $step $frequency]
    report $case [close_to $amplitude $expected 1e-9] "amplitude $amplitude at $frequency Hz, expected $expected"
}
expect_error dft_part_cycle {records::tone [lrange $values 0 4998] $step 2.44e9} "*holds 243.951 cycles*"
expect_error dft_short {records::tone {1 2 3} $step 2.44e9} "fewer than eight*"

set bins [records::spectrum $values $step 2.40e9 2.50e9]
set peaks {}
foreach bin $bins {
    if {[lindex $bin 1] > 1e-6} { lappend peaks [format %.2f [expr {[lindex $bin 0]/1e9}]] }
}
report spectrum_bins [expr {[llength $bins] == 11 && [lindex $bins 0 0] == 2.40e9}] \
    "[llength $bins] bins from [lindex $bins 0 0] Hz, expected 11 from 2.4e9"
report spectrum_peaks [expr {$peaks eq {2.43 2.44 2.45 2.46}}] "tones at $peaks"

# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------
# At -30 dBm per tone into 50 ohm: 1 V and 1 mV are 10 and -50 dBm, so the
# lower side is at 0 dBm. 0.5 V and 2 mV give -30 + 47.96/2 dBm on the
# upper side.

set upper_expected [expr {-30 + 20*log10(250)/2}]
set intercept [records::intercept -30 1.0 0.5 1e-3 2e-3 50]
report intercept_lower [close_to [dict get $intercept lower] 0.0 1e-9] "lower [dict get $intercept lower], expected 0"
report intercept_upper [close_to [dict get $intercept upper] $upper_expected 1e-9] \
    "upper [dict get $intercept upper], expected $upper_expected"
report intercept_worse_upper [expr {[dict get $intercept side] eq "upper"
    && [dict get $intercept iip3] == [dict get $intercept upper]}] "picked [dict get $intercept side]"
set intercept [records::intercept -30 0.5 1.0 2e-3 1e-3 50]
report intercept_worse_lower [expr {[dict get $intercept side] eq "lower"
    && [close_to [dict get $intercept iip3] $upper_expected 1e-9]}] \
    "picked [dict get $intercept side] at [dict get $intercept iip3]"
expect_error intercept_no_product {records::intercept -30 1.0 1.0 0.0 1e-3 50} "*not positive"

# A cubic y = v - 0.1 v^3 of two tones of 10 mV: products of 0.075 mV, so
# IIP3 is 21.249 dBm at the input, 3:1 from 10 to 40 mV.
set inputs {}
set products {}
foreach amplitude {0.01 0.02 0.04} {
    set samples {}
    foreach v [synthetic 5000 [list $amplitude 2.44e9 0.0 $amplitude 2.45e9 0.0]] {
        lappend samples [expr {$v - 0.1*$v**3}]
    }
    set input_dbm [model::amplitude_dbm $amplitude 50]
    set intercept [records::intercept $input_dbm [records::tone $samples $step 2.44e9] \
        [records::tone $samples $step 2.45e9] [records::tone $samples $step 2.43e9] \
        [records::tone $samples $step 2.46e9] 50]
    lappend inputs $input_dbm
    lappend products [model::amplitude_dbm [records::tone $samples $step 2.43e9] 50]
    if {$amplitude == 0.01} {
        set expected [model::amplitude_dbm [expr {sqrt(4/(3*0.1))}] 50]
        report cubic_iip3 [close_to [dict get $intercept iip3] $expected 0.01] \
            "IIP3 [dict get $intercept iip3] dBm, expected $expected"
    }
}
set slope [records::slope $inputs $products]
report cubic_slope [close_to $slope 3.0 1e-6] "slope $slope, expected 3"
report slope_falling [close_to [records::slope {1 2 3} {9 6 3}] -3.0 1e-12] "a falling line"
expect_error slope_one_point {records::slope {1} {2}} "*two or more points*"
expect_error slope_flat_x {records::slope {1 1} {2 3}} "*two different x*"

# ----------------------------------------------------------------------------
# Window of a time scale
# ----------------------------------------------------------------------------

set times {}
for {set n 0} {$n < 20} {incr n} { lappend times [expr {1e-9 + $n*$step}] }
set numbers [lmap t $times {expr {$t*1e12}}]
set window [records::window $times $numbers [expr {1e-9 + 5*$step}] 10]
report window_samples [expr {[llength $window] == 10 && [close_to [lindex $window 0] 1100.0 1e-6]}] \
    "[llength $window] samples from [lindex $window 0]"
expect_error window_off_sample {records::window $times $numbers [expr {1e-9 + 5.5*$step}] 10} "no sample at*"
expect_error window_past_end {records::window $times $numbers [expr {1e-9 + 15*$step}] 10} "*past the last sample"
expect_error window_before {records::window $times $numbers 0.5e-9 10} "no sample at*"
set bent [lreplace $times 7 7 [expr {[lindex $times 7] + 0.1*$step}]]
expect_error uniform_off_grid {records::uniform_step $bent} "sample 7 lies off*"

finish
