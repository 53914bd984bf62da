# ----------------------------------------------------------------------------
# test_deck_trim.tcl : deck-side trim rule on known current tables
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

proc table_run {name offset slope} {
    set deck [fill_template tests/cases/deck_trim_table.sp \
        [file join $::root build tests deck_trim_$name.sp] \
        [list @OFFSET@ $offset @SLOPE@ $slope ../../benches/ benches/]]
    return [run_deck $deck]
}

proc expect_code {case offset slope code current} {
    set text [table_run $case $offset $slope]
    if {[catch {
        set got [figure $text trim_code]
        set amps [figure $text trim_current_ma]
    } message]} {
        report $case 0 $message
        return $text
    }
    report $case [expr {$got == $code && abs($amps - $current) < 1e-6}] \
        "code $got at $amps mA, expected $code at $current mA"
    return $text
}

# nearest from above, from below, falling table, end of range
set text [expect_code above  3.5m  0.15m  7  4.55]
expect_code below            3.56m 0.15m  6  4.46
expect_code falling          5.98m -0.15m 10 4.48
expect_code end_of_range     2.0m  0.1m   15 3.5

# corner restored after the search
if {[catch {
    set temp [figure $text restored_temp]
    set vdd  [figure $text restored_vdd]
    set core [figure $text restored_vdd_core]
} message]} {
    report restored 0 $message
} else {
    report restored [expr {$temp == 85 && abs($vdd - 1.62) < 0.01 && abs($core - 1.62) < 0.01}] \
        "temperature $temp, VDD $vdd, VDD_CORE $core"
}

# code 7 at the 1.62 V corner: bit 0 at VDD, bit 3 low
if {[catch {
    set bit0 [figure $text restored_trim0]
    set bit3 [figure $text restored_trim3]
} message]} {
    report trim_levels 0 $message
} else {
    report trim_levels [expr {abs($bit0 - 1.62) < 0.01 && abs($bit3) < 0.01}] \
        "bit 0 at $bit0 V, bit 3 at $bit3 V"
}

# no VDD_CORE source: no code may be chosen
set text [run_deck tests/cases/deck_trim_missing.sp]
report missing_source [expr {![has_figure $text trim_code]}] "a code was chosen without a VDD_CORE source"

finish
