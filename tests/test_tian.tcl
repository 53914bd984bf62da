# ----------------------------------------------------------------------------
# test_tian.tcl : double-injection margin on ideal loops
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]

set pi [expr {acos(-1)}]

set probe_right   "vtian pg og dc 0 ac 0"
set current_right "itian 0 og dc 0 ac 0"
set sets_right    "set tian_drive = og\nset tian_load = pg\nset tian_sweep = ( dec 50 1 100meg )"

proc two_pole_deck {name g1 c3 {probe ""} {current ""} {sets ""}} {
    if {$probe eq ""}   { set probe $::probe_right }
    if {$current eq ""} { set current $::current_right }
    if {$sets eq ""}    { set sets $::sets_right }
    set deck [fill_template tests/cases/tian_two_pole.sp \
        [file join $::root build tests tian_$name.sp] \
        [list @G1@ $g1 @C3@ $c3 @VTIAN@ $probe @ITIAN@ $current @SETS@ $sets]]
    return [run_deck $deck]
}

# Analytic unity crossing and margin of A0/((1 + s/w1)(1 + s/w2)).
proc two_pole_answer {g1 c3} {
    set rp [expr {1e6*1e6/(1e6 + 1e6)}]
    set a0 [expr {$g1*1e-3*1e3*$rp}]
    set w1 [expr {1.0/($rp*1e-9)}]
    set w2 [expr {1.0/(1e3*$c3)}]
    set a [expr {1.0/($w1*$w1*$w2*$w2)}]
    set b [expr {1.0/($w1*$w1) + 1.0/($w2*$w2)}]
    set c [expr {1.0 - $a0*$a0}]
    set w [expr {sqrt((-$b + sqrt($b*$b - 4*$a*$c))/(2*$a))}]
    set margin [expr {180 - (atan($w/$w1) + atan($w/$w2))*180/$::pi}]
    return [list $margin [expr {$w/(2*$::pi)}] [expr {20*log10($a0)}]]
}

proc expect_margin {case g1 c3} {
    set text [two_pole_deck $case $g1 $c3]
    lassign [two_pole_answer $g1 $c3] margin ugf gain
    if {[catch {
        set got_margin [figure $text phase_margin_deg]
        set got_ugf    [figure $text ugf_hz]
        set got_gain   [figure $text loop_gain_db]
    } message]} {
        report $case 0 $message
        return
    }
    set ok [expr {abs($got_margin - $margin) < 0.5 && abs($got_ugf/$ugf - 1) < 0.01
                  && abs($got_gain - $gain) < 0.05}]
    report $case $ok [format "margin %.2f ugf %.4g gain %.3f, expected %.2f %.4g %.3f" \
        $got_margin $got_ugf $got_gain $margin $ugf $gain]
}

proc expect_refusal {case text message} {
    set ok [expr {![has_figure $text phase_margin_deg] && [string first $message $text] >= 0}]
    report $case $ok "expected no margin and \"$message\""
}

# two margins, about 52 and 84 degrees
expect_margin margin_low  1e-3 1e-9
expect_margin margin_high 1e-3 1e-10

# probe or injection turned round
expect_refusal probe_reversed [two_pole_deck probe_reversed 1m 1n "vtian og pg dc 0 ac 0"] \
    "vtian must have its plus side"
expect_refusal current_reversed [two_pole_deck current_reversed 1m 1n "" "itian og 0 dc 0 ac 0"] \
    "itian must inject"

# positive feedback, gain below 1, sweep ending above 1
expect_refusal positive_feedback [two_pole_deck positive_feedback -1m 1n] "not negative feedback"
expect_refusal low_gain [two_pole_deck low_gain 1u 1n] "not above 1"
expect_refusal no_crossing [two_pole_deck no_crossing 1m 1n "" "" \
    "set tian_drive = og\nset tian_load = pg\nset tian_sweep = ( dec 50 1 10k )"] "does not cross 1"

# three crossings through a resonant peak
expect_refusal resonant [run_deck tests/cases/tian_resonant.sp] "more than once"

# missing variable and missing node
expect_refusal missing_variable [two_pole_deck missing_variable 1m 1n "" "" \
    "set tian_drive = og\nset tian_sweep = ( dec 50 1 100meg )"] "tian_load is not set"
expect_refusal missing_node [two_pole_deck missing_node 1m 1n "" "" \
    "set tian_drive = nowhere\nset tian_load = pg\nset tian_sweep = ( dec 50 1 100meg )"] "no voltage-injection result"

finish
