# ----------------------------------------------------------------------------
# test_rf_measures.tcl : RF figure scripts against known circuits
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set pi [expr {acos(-1)}]

proc db20 {ratio} { expr {20 * log10($ratio)} }
proc db10 {ratio} { expr {10 * log10($ratio)} }

# S-parameters in dB of a real Y matrix in 50 ohm, as s11 s21 s12 s22
proc s_from_y {y11 y12 y21 y22} {
    foreach name {y11 y12 y21 y22} { set $name [expr {50.0 * [set $name]}] }
    set delta [expr {(1 + $y11) * (1 + $y22) - $y12 * $y21}]
    set s11 [expr {((1 - $y11) * (1 + $y22) + $y12 * $y21) / $delta}]
    set s22 [expr {((1 + $y11) * (1 - $y22) + $y12 * $y21) / $delta}]
    set s21 [expr {-2 * $y21 / $delta}]
    set s12 [expr {-2 * $y12 / $delta}]
    set result {}
    foreach value [list $s11 $s21 $s12 $s22] {
        lappend result [db20 [expr {abs($value)}]]
    }
    return $result
}

# Compares each named figure of a deck with its expected value
proc expect {text case name expected tolerance} {
    if {[catch {figure $text $name} value]} {
        report $case 0 $value
        return
    }
    report $case [expr {abs($value - $expected) <= $tolerance}] \
        "$name = $value, expected $expected"
}

# A deck with good inputs must run without an error line
proc clean {text case} {
    set bad [regexp -line -nocase {^\s*error} $text]
    report $case [expr {!$bad}] "ngspice printed an error"
}

# A deck with a bad input must stop before it prints the figure
proc refused {text case name} {
    report $case [expr {![has_figure $text $name]}] "$name came out of a bad input"
}

# ----------------------------------------------------------------------------
# S21, S11 and mu
# ----------------------------------------------------------------------------

set text [run_deck tests/cases/rf_pad_sp.sp]
clean $text pad_runs
expect $text pad_s21 pad_s21_db [db20 0.5] 0.001
expect $text pad_mu  pad_mu     4.0        0.001

# series 5 nH: worst S11 at the top edge; series 1 pF: at the bottom edge
set text [run_deck tests/cases/rf_band_edges.sp]
clean $text band_runs
set x [expr {2 * $pi * 2.44e9 * 5e-9}]
expect $text inductor_s21 inductor_s21_db [db20 [expr {100 / hypot(100, $x)}]] 0.001
set x [expr {2 * $pi * 2.48e9 * 5e-9}]
expect $text worst_last inductor_s11_db [db20 [expr {$x / hypot(100, $x)}]] 0.001
set x [expr {1 / (2 * $pi * 2.44e9 * 1e-12)}]
expect $text capacitor_s21 capacitor_s21_db [db20 [expr {100 / hypot(100, $x)}]] 0.001
set x [expr {1 / (2 * $pi * 2.40e9 * 1e-12)}]
expect $text worst_first capacitor_s11_db [db20 [expr {$x / hypot(100, $x)}]] 0.001
expect $text lossless_mu capacitor_mu 1.0 0.001

# bridged T: mu = |1 + Z1/50|^2, least at 0.5 GHz for L and at 12 GHz for C
set text [run_deck tests/cases/rf_mu_slopes.sp]
clean $text mu_runs
set x [expr {2 * $pi * 0.5e9 * 10e-9 / 50}]
expect $text mu_least_first rising_mu [expr {1 + $x * $x}] 0.001
set x [expr {1 / (2 * $pi * 12e9 * 0.5e-12 * 50)}]
expect $text mu_least_last falling_mu [expr {1 + $x * $x}] 0.001

# S22 and S12 of a one-way two-port: 1/100 and 1/25 S across the ports,
# 1/200 S between them, 20 mS forward
set text [run_deck tests/cases/rf_band_two_port.sp]
clean $text two_port_runs
lassign [s_from_y 0.015 -0.005 0.015 0.045] s11 s21 s12 s22
expect $text two_port_s11 two_port_s11_db $s11 0.001
expect $text two_port_s21 two_port_s21_db $s21 0.001
expect $text two_port_s22 two_port_s22_db $s22 0.001
expect $text two_port_s12 two_port_s12_db $s12 0.001

# 100 ohm series, 50 ohm across port 2; then a refused sweep
set text [run_deck tests/cases/rf_band_stale.sp]
lassign [s_from_y 0.01 -0.01 -0.01 0.03] s11 s21 s12 s22
expect $text series_shunt_s22 first_s22_db $s22 0.001
expect $text series_shunt_s12 first_s12_db $s12 0.001
refused $text band_stale_plot stale_s21_db
refused $text band_stale_plot_s22 stale_s22_db
refused $text band_stale_plot_s12 stale_s12_db

set text [run_deck tests/cases/rf_band_not_sp.sp]
refused $text band_ac_plot ac_s21_db
refused $text band_ac_plot_s22 ac_s22_db
refused $text band_ac_plot_s12 ac_s12_db

set text [run_deck tests/cases/rf_band_no_carrier.sp]
refused $text band_without_carrier no_carrier_s21_db
refused $text band_without_carrier_s11 no_carrier_s11_db
refused $text band_without_carrier_s22 no_carrier_s22_db
refused $text band_without_carrier_s12 no_carrier_s12_db

set text [run_deck tests/cases/rf_mu_short_span.sp]
refused $text mu_short_span short_mu

# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

set text [run_deck tests/cases/rf_noise_pad.sp]
clean $text noise_runs
expect $text pad6_nf     pad6_nf_db     [db10 4]                             0.005
expect $text pad6_hot_nf pad6_hot_nf_db [db10 [expr {1 + 3 * 358.15 / 290}]] 0.005
expect $text pad3_nf     pad3_nf_db     [db10 2]                             0.005

set text [run_deck tests/cases/rf_noise_unset.sp]
refused $text noise_unset_resistor unset_nf_db

set text [run_deck tests/cases/rf_noise_stale.sp]
expect $text noise_source_alone first_nf_db 0.0 0.001
refused $text noise_stale_plot stale_nf_db

# ----------------------------------------------------------------------------
# 1 dB compression
# ----------------------------------------------------------------------------

set text [run_deck tests/cases/rf_p1db_tables.sp]
clean $text tables_run
expect $text falling_table   falling_ip1db_dbm   -17.529 0.002
expect $text falling_step    falling_step        7       0
expect $text expanding_table expanding_ip1db_dbm -20.5   0.002
expect $text expanding_step  expanding_step      5       0

# vin - 4 vin^3: x^2 = (4/3)(1 - 10^(-1/20))/4, available power (2x)^2/400
set text [run_deck tests/cases/rf_p1db_cubic.sp]
clean $text cubic_runs
set x2 [expr {(4.0 / 3.0) * (1 - pow(10, -0.05)) / 4.0}]
expect $text cubic_gain  cubic_gain_db   0.0                                 0.005
expect $text cubic_point cubic_ip1db_dbm [db10 [expr {4 * $x2 / 400 / 1e-3}]] 0.05
expect $text cubic_step  cubic_step      36                                  0

set text [run_deck tests/cases/rf_p1db_no_drop.sp]
refused $text p1db_never_compresses no_drop_ip1db_dbm

set text [run_deck tests/cases/rf_p1db_falling_pin.sp]
refused $text p1db_power_falls falling_pin_ip1db_dbm

set text [run_deck tests/cases/rf_p1db_missing.sp]
refused $text p1db_no_table missing_ip1db_dbm

finish
