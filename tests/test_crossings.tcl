# ----------------------------------------------------------------------------
# test_crossings.tcl : values at each crossing and the run's netlists
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join $root sweeps crossings.tcl]

set corners {ss_cold_hv ff_hot_lv ff_hot_hv}
set rows [crossings::cells [record::values tests/cases/crossings] $corners]

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

report cells_rows [expr {[lmap row $rows {lindex $row 0}] eq {s21 mu_ground sense}}] "rows [lmap row $rows {lindex $row 0}]"
report cells_single [expr {[lindex $rows 0] eq {s21 dB 11.34 9.291 9.5}}] "got [lindex $rows 0]"
report cells_settings [expr {[lindex $rows 1] eq {mu_ground {} 1.001 1.002 {no value}}}] "got [lindex $rows 1]"
report cells_samples [expr {[lindex $rows 2 2] eq "0.3478 to 7.059 (3 values)" && [lindex $rows 2 3] eq "8.051"}] \
    "got [lindex $rows 2]"

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

set sentence [record::netlists tests/cases/crossings]
report netlists_named [string match "*extracted layout of lna_bias and lna_core and the schematics of coils *taken on the schematic." $sentence] \
    "got $sentence"
report netlists_missing [expr {[catch {record::netlists tests/cases/none}] == 1}] "a run without netlists is an error"

finish
