# ----------------------------------------------------------------------------
# test_tone.tcl : tone amplitude against known signals
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set text [run_deck tests/cases/tone_signals.sp]

foreach {case name expected} {
    divider      half_v      0.05
    cosine_phase cosine_v    0.03
    harmonic     harmonic_v  0.02
    other_tone   slow_v      0.0
    own_tone     slow_own_v  0.4
} {
    if {[catch {figure $text $name} value]} {
        report $case 0 $value
        continue
    }
    report $case [expr {abs($value - $expected) < 0.002 * max($expected, 0.1)}] \
        "$name = $value, expected $expected"
}

# a window past the end of the transient must stop the run
report window_past_end [expr {![has_figure $text late_v]}] "a window past the end gave a value"

finish
