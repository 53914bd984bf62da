# ----------------------------------------------------------------------------
# test_sweeps.tcl : sweep reading and statistics on made-up runs
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join $root sweeps sweep_lib.tcl]

proc close_to {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc expect_error {case script pattern} {
    set failed [catch {uplevel 1 $script} message]
    report $case [expr {$failed && [string match $pattern $message]}] \
        "expected an error like \"$pattern\", got \"$message\""
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# 2 4 4 4 5 5 7 9: mean 5, sample sigma sqrt(32/7), population sigma 2
set values {}
foreach entry [sweep::read_values tests/cases/sweep_values.csv] {
    lappend values [dict get $entry value]
}
set summary [sweep::statistics $values]
report values_count [expr {[dict get $summary count] == 8}] "count [dict get $summary count], expected 8"
report values_mean  [close_to [dict get $summary mean] 5.0] "mean [dict get $summary mean], expected 5"
report values_sigma [close_to [dict get $summary sigma] 2.138090] "sigma [dict get $summary sigma], expected 2.138090"
report values_range [expr {[dict get $summary least] == 2 && [dict get $summary greatest] == 9}] \
    "range [dict get $summary least] to [dict get $summary greatest], expected 2 to 9"
report sigma_single [expr {[dict get [sweep::statistics {3.5}] sigma] eq ""}] "one value has no sigma"
expect_error statistics_empty {sweep::statistics {}} "no values"

report worst_greatest_rising  [expr {[sweep::worst $values greatest] == 7}] "9 is the eighth value"
report worst_greatest_falling [expr {[sweep::worst [lreverse $values] greatest] == 0}] "9 is the first value"
report worst_least_rising     [expr {[sweep::worst {0.41 0.35 0.38} least] == 1}] "0.35 is the second value"
report worst_least_falling    [expr {[sweep::worst {0.38 0.35 0.41} least] == 1}] "0.35 is the second value"
report worst_magnitude_negative_last  [expr {[sweep::worst {20 -25 3} magnitude] == 1}] "-25 outweighs 20"
report worst_magnitude_negative_first [expr {[sweep::worst {-25 20 3} magnitude] == 0}] "-25 outweighs 20"
report worst_magnitude_positive [expr {[sweep::worst {-20 25} magnitude] == 1}] "25 outweighs -20"
report worst_code_low_first  [expr {[sweep::worst {0 15 8} {distance 8}] == 0}] "code 0 is farther from 8 than 15"
report worst_code_low_last   [expr {[sweep::worst {8 15 0} {distance 8}] == 2}] "code 0 is farther from 8 than 15"
report worst_code_high [expr {[sweep::worst {9 15 3} {distance 8}] == 1}] "code 15 is farther from 8 than 3"
expect_error worst_unknown_rule {sweep::worst {1 2} largest} "unknown rule*"

# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

set names {code error_pct untrimmed_error_pct drift_pct vd_m1_v vd_mb_v}
set figures [sweep::read_figures tests/cases/sweep_sample_first.log $names]
report log_figures [expr {[dict get $figures code] == 3 && [dict get $figures error_pct] == 1.25
    && [dict get $figures untrimmed_error_pct] == -12 && [dict get $figures vd_mb_v] == 0.39}] \
    "figures read as $figures"
report log_ignores_tables [expr {[dict size $figures] == 6}] "the code table and meas lines are not figures"
report log_short [expr {![dict exists [sweep::read_figures tests/cases/sweep_sample_short.log $names] error_pct]}] \
    "a crashed run has no error_pct"
expect_error log_missing {sweep::read_figures tests/cases/sweep_no_such.log $names} "cannot read *"
expect_error log_garbled {sweep::read_figures tests/cases/sweep_sample_garbled.log $names} "*:2: unparsed line: error_pct = 1.2.5"
expect_error log_twice {sweep::read_figures tests/cases/sweep_sample_twice.log $names} "*:2: error_pct printed twice"
expect_error values_missing {sweep::read_values tests/cases/sweep_no_such.csv} "cannot read *"
expect_error values_garbled {sweep::read_values tests/cases/sweep_values_garbled.csv} "*:3: unparsed line: *4.1.5*"

# ----------------------------------------------------------------------------
# Sample folders
# ----------------------------------------------------------------------------
# Sample 1 and 2 print every figure, 3 stopped early, 4 has no folder.

proc sample_tree {folder logs} {
    file delete -force $folder
    set seed 0
    foreach log $logs {
        incr seed
        set run [file join $folder tt_sample_$seed]
        file mkdir $run
        file copy tests/cases/$log [file join $run command.log]
        set handle [open [file join $run header.spice] w]
        puts $handle "* tt sample $seed\n.option seed=$seed "
        close $handle
    }
    return $folder
}

set folder [sample_tree [file join $root build tests sweeps spec trim] \
    {sweep_sample_first.log sweep_sample_second.log sweep_sample_short.log}]
set samples [sweep::read_samples $folder tt 4 $names]
set causes {}
foreach sample $samples {
    lappend causes [expr {[dict exists $sample cause] ? [dict get $sample cause] : ""}]
}
report samples_count [expr {[llength $samples] == 4}] "[llength $samples] samples, expected 4"
report samples_good [expr {[lindex $causes 0] eq "" && [lindex $causes 1] eq ""
    && [dict get [lindex $samples 1] figures code] == 15}] "causes $causes"
report samples_crashed [string match "no code, error_pct*in the log" [lindex $causes 2]] "cause [lindex $causes 2]"
report samples_absent [expr {[lindex $causes 3] eq "no run folder"}] "cause [lindex $causes 3]"
expect_error samples_stray {sweep::read_samples $folder tt 2 $names} "unexpected run folder*tt_sample_3"

set handle [open [file join $folder tt_sample_2 header.spice] w]
puts $handle ".option seed=7 "
close $handle
expect_error samples_seed {sweep::read_samples $folder tt 4 $names} "*seed 7 in the folder of sample 2"

set folder [sample_tree [file join $root build tests sweeps spec trim] \
    {sweep_sample_first.log sweep_sample_garbled.log}]
set samples [sweep::read_samples $folder tt 2 $names]
report samples_garbled [expr {[dict exists [lindex $samples 1] unparsed]
    && [string match "*unparsed line*" [dict get [lindex $samples 1] cause]]}] "sample 2 is not marked unparsed"

# ----------------------------------------------------------------------------
# signoff output
# ----------------------------------------------------------------------------

set output [sweep::read_output tests/cases/sweep_signoff.out]
set trim [dict get $output rows trim]
report output_row_status [expr {[dict get $trim status] eq "missed on the schematic"}] "status [dict get $trim status]"
report output_row_worst [expr {[dict get $trim value] == 6.25 && [dict get $trim where] eq "tt sample 2"}] \
    "worst [dict get $trim value] at [dict get $trim where]"
report output_row_range [expr {[dict get $trim count] == 2 && [dict get $trim least] == 1.0857
    && [dict get $trim greatest] == 6.25}] "range read as [dict get $trim count] values"
report output_row_unitless [expr {[dict get $output rows mu value] == 1.03605}] "mu read as [dict get $output rows mu]"
report output_summary [expr {[llength [dict get $output summaries]] == 1}] "summaries [dict get $output summaries]"
report output_failed_runs [expr {[sweep::failed_runs $output] == 1}] "failed runs [sweep::failed_runs $output]"
report output_netlists [expr {[dict get $output netlists] eq "Schematic of lna_core, lna_bias, coils, lna_ctrl"}] \
    "netlists [dict get $output netlists]"
report output_stray [expr {[dict get [sweep::read_output tests/cases/sweep_signoff_stray.out] unread]
    eq [list "Traceback (most recent call last):"]}] "an unknown line is not kept as unread"
expect_error output_missing {sweep::read_output tests/cases/sweep_no_such.out} "cannot read *"

# runs with --at name their settings after the corner
set output [sweep::read_output tests/cases/sweep_signoff_at.out]
report output_at_summary [expr {[dict get $output summaries] eq
    [list "curves_trim ss_cold temp=27.0 vdd=1.8 vdd_core=1.8: code8_ma=4.116"]}] "summaries [dict get $output summaries]"
report output_at_failure [expr {[sweep::failed_runs $output] == 1 && [dict get $output unread] eq ""}] \
    "failures [dict get $output failures], unread [dict get $output unread]"

# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

set configuration [sweep::configuration tests/cases/sweep_config.toml]
set corner_names {}
foreach corner [dict get $configuration corner] {
    lappend corner_names [dict get $corner name]
}
report config_include [expr {$corner_names eq {tt ss_cold_hv}}] "corners $corner_names"
set crossing [lindex [dict get $configuration corner] 1]
report config_inline_table [expr {[dict get $crossing params vdd_core] == 1.98 && [dict get $crossing temp] == -40}] \
    "corner read as $crossing"
set trim_row [lindex [sweep::rows_of $configuration trim.error_pct] 0]
report config_list [expr {[dict get $trim_row corners] eq {tt ss_cold}}] "corners [dict get $trim_row corners]"
report config_limit_max [expr {[sweep::limit_text $trim_row] eq "at most 5 %"}] "[sweep::limit_text $trim_row]"
set window [lindex [sweep::rows_of $configuration sp.s21_db] 0]
report config_limit_both [expr {[sweep::limit_text $window] eq "at least -1.5e1 dB and at most 20 dB"}] "[sweep::limit_text $window]"
set drift [lindex [sweep::rows_of $configuration trim.drift_pct] 0]
report config_limit_none [expr {[sweep::limit_text $drift] eq "none, reported"}] "[sweep::limit_text $drift]"
set mu [lindex [sweep::rows_of $configuration sp.mu_min] 0]
report config_hash_in_string [expr {[dict get $mu about] eq "stability factor, # not a comment"}] "about [dict get $mu about]"
report outside_above [expr {[sweep::outside $trim_row 5.01] && ![sweep::outside $trim_row 5]}] "5.01 is above at most 5"
report outside_below [expr {[sweep::outside $window -15.5] && ![sweep::outside $window -15] && [sweep::outside $window 20.5]}] \
    "window of -15 to 20"
expect_error config_missing {sweep::configuration tests/cases/sweep_no_such.toml} "cannot read *"
expect_error config_garbled {sweep::configuration tests/cases/sweep_config_garbled.toml} "*:7: unparsed line*"

# ----------------------------------------------------------------------------
# Jobs of the signoff runner
# ----------------------------------------------------------------------------
# sh stands in for signoff. The first job ends last, and the statuses must
# still come back in the order given.

set folder [file join $root build tests sweep_jobs]
file mkdir $folder
set results [sweep::run_signoff_jobs [list \
    [list {-c "sleep 1; echo first"} [file join $folder first.out]] \
    [list {-c "echo second; exit 3"} [file join $folder second.out]] \
    [list {-c "echo third"} [file join $folder third.out]]] 2 sh]
report jobs_status [expr {[lmap result $results {lindex $result 0}] eq {0 3 0}}] "statuses $results"
report jobs_output [expr {[string trim [sweep::read_text [file join $folder first.out]]] eq "first"
    && [string trim [sweep::read_text [file join $folder third.out]]] eq "third"}] "output of each job in its own file"


# ----------------------------------------------------------------------------
# Scratch configurations
# ----------------------------------------------------------------------------

set scratch_folder [file join $root build tests sweep_configuration]
set accepted [sweep::write_configuration [file join $scratch_folder good.toml] \
    [list {include = "signoff/lna.toml"} {name = "lna_scratch"}]]
report configuration_accepted [string match "*valid*" $accepted] "signoff validate said: $accepted"
expect_error configuration_unknown_key {sweep::write_configuration \
    [file join $scratch_folder bad.toml] [list {include = "signoff/lna.toml"} {colour = "blue"}]} \
    "signoff validate rejected *"

finish
