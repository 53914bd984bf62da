# ----------------------------------------------------------------------------
# stability_span.tcl : mu to 60 GHz with estimated gate resistance
# ----------------------------------------------------------------------------

set here [file dirname [info script]]
source [file join $here record_lib.tcl]
source [file join $here gate_resistance.tcl]

set root [record::home]

set corners   {tt ss_hot ss_cold ff_cold}
set scales    {1 1e-3}
set mu_low    0.1e9
set mu_high   60e9
set mu_points 600
set bench     sp_span
lassign [record::places stability_span] work config out log
set copy      [file join $root $work project]
set page      [file join $root doc stability.md]
set tech      [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set title     "# Stability to 60 GHz with Estimated Gate Resistance"

# last figures of the previous script (2026-12-25), mu_min and above 30 GHz,
# with the estimate and without resistors
set previous [dict create \
    tt      {1.002 1.432 1.002 1.410} \
    ss_hot  {1.002 1.432 1.002 1.409} \
    ss_cold {1.002 1.438 1.002 1.415} \
    ff_cold {1.001 1.438 1.001 1.416}]

# ----------------------------------------------------------------------------
# Gate resistors in a copy
# ----------------------------------------------------------------------------

if {[catch {
    record::copy_project $root $copy
    set schematic [record::read_text [file join $copy spice lna_core.spice]]
    set kit [gate::kit [record::read_text $tech]]
    set estimate [gate::estimate $kit $schematic [record::read_text [file join $copy layout lna_core.tcl]]]
    record::write_text [file join $copy spice lna_core.spice] "[gate::place $schematic $estimate rg_cell_scale]\n"
} message]} {
    record::give_up $page $title $message
}

# ----------------------------------------------------------------------------
# Span bench and configuration
# ----------------------------------------------------------------------------
# benches/sp.sp with the mu span widened. It also prints where the minimum
# lies, and the minimum beyond the span of the mu row. signoff holds a swept
# parameter to a use in the deck itself, so the deck hands rg_scale on to
# the name that the copy's gate resistors read.

set deck [split [string trimright [record::read_text [file join $copy benches sp.sp]] \n] \n]
set low_index   [lsearch -regexp $deck {^set rf_mu_low\s*=}]
set high_index  [lsearch -regexp $deck {^set rf_mu_high\s*=}]
set sweep_index [lsearch -regexp -start [expr {max($low_index, $high_index)}] $deck {^sp\s}]
set mu_index    [lsearch -exact $deck "source benches/lib/rf_mu.ngs"]
if {$low_index < 0 || $high_index < 0 || $sweep_index < 0 || $mu_index < $sweep_index
        || ![regexp {=\s*(\S+)} [lindex $deck $high_index] -> row_high] || ![string is double -strict $row_high]} {
    record::give_up $page $title "benches/sp.sp has no mu span, sp sweep and rf_mu.ngs in that order"
}
lset deck $low_index   "set rf_mu_low = $mu_low"
lset deck $high_index  "set rf_mu_high = $mu_high"
lset deck $sweep_index "sp lin $mu_points $mu_low $mu_high"
set deck [linsert $deck [expr {$mu_index + 1}] \
    "let span_mu = real(rf_mu)*rf_in_span + 1e6*(1 - rf_in_span)" \
    "let span_at = vecmax((span_mu le vecmin(span_mu))*rf_f)/1e9" \
    "echo \"mu_min_ghz = \$&span_at\"" \
    "let span_mu = span_mu + 1e6*(rf_f lt $row_high - 1)" \
    "let span_beyond = vecmin(span_mu)" \
    "let span_at = vecmax((span_mu le span_beyond)*rf_f)/1e9" \
    "echo \"mu_beyond_row = \$&span_beyond\"" \
    "echo \"mu_beyond_row_ghz = \$&span_at\""]
set deck [linsert $deck 1 "" "* gate resistor scale, read in the copy's lna_core" \
    ".param rg_scale      = 1" ".param rg_cell_scale = {rg_scale}"]
record::write_text [file join $copy build span $bench.sp] "[join $deck \n]\n"

set span    "[record::number [expr {$mu_low/1e9}]] to [record::number [expr {$mu_high/1e9}]] GHz"
set row_end "[record::number [expr {$row_high/1e9}]] GHz"
set rule    "# [string repeat - 76]"
set rows    {}
foreach {name figure unit about} [list \
        mu_span           mu_min            ""  "Edwards-Sinsky stability factor, worst from $span" \
        mu_span_ghz       mu_min_ghz        GHz "frequency of the worst stability factor" \
        mu_beyond_row     mu_beyond_row     ""  "worst stability factor above $row_end" \
        mu_beyond_row_ghz mu_beyond_row_ghz GHz "frequency of the worst stability factor above $row_end"] {
    lappend rows "" {[[spec]]} "name    = \"$name\"" "figure  = \"$bench.$figure\""
    lappend rows [expr {$name eq "mu_span" ? "min     = 1" : "stretch = true"}]
    if {$unit ne ""} { lappend rows "unit    = \"$unit\"" }
    lappend rows "about   = \"$about\""
}
cd $copy
if {[catch {record::configuration $config [join [list $rule \
        "# stability_span.toml : mu to 60 GHz, written by sweeps/stability_span.tcl" $rule "" \
        {include = "signoff/lna.toml"} "" {[[bench]]} "name = \"$bench\"" "deck = \"build/span/$bench.sp\"" \
        {*}$rows] \n]\n} message]} {
    record::give_up $page $title $message
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set arguments [list sim $config $bench --corner [join $corners ,] --schematic \
    --at rg_scale=[join $scales ,] -j 2 --out $out]
set run [record::sim $copy $arguments $out [file join $root $log]]
dict with run {}
if {![file isfile [file join $copy $out netlists lna_core.schematic.spice]]} {
    lappend problems "lna_core was not simulated from its schematic"
}
cd $root

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc value_at {values row corner scale} {
    set found [record::samples $values $row $corner rg_scale $scale]
    if {[dict size $found] != 1} {
        error "[dict size $found] values of $row at $corner with rg_scale=$scale in spec/values.csv"
    }
    return [dict get $found ""]
}

set results {}
foreach corner $corners {
    foreach scale $scales {
        set row [list $corner [expr {$scale == 1 ? "estimated" : "estimate times $scale"}]]
        foreach {name digits} {mu_span %.4f mu_span_ghz %.1f mu_beyond_row %.4f mu_beyond_row_ghz %.1f} {
            if {[catch {format $digits [value_at $values $name $corner $scale]} value]} {
                lappend problems $value
                set value "not read"
            }
            lappend row $value
        }
        set offset [expr {$scale == 1 ? 0 : 2}]
        lappend results [concat $row [lrange [dict get $previous $corner] $offset $offset+1]]
    }
}

set change ""
if {![catch {
    set shifts [lmap row $results {
        lassign $row - - low - high - old_low old_high
        list [expr {abs($low - $old_low)}] [expr {abs($high - $old_high)}]
    }]
} message]} {
    set change " The largest change against the previous figures is [format %.4f [tcl::mathfunc::max {*}[lmap shift $shifts {lindex $shift 0}]]] in mu_min and [format %.4f [tcl::mathfunc::max {*}[lmap shift $shifts {lindex $shift 1}]]] above $row_end."
}

set worst ""
if {![catch {lmap corner $corners {value_at $values mu_span $corner 1}} lows]} {
    set least [tcl::mathfunc::min {*}$lows]
    set where [lmap corner $corners low $lows {
        if {$low != $least} continue
        set corner
    }]
    set worst "With the estimated gate resistance the worst mu_min over the four corners is [format %.4f $least], at [join $where { and }].\n\n"
}

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

set estimate_rows [lmap device {m1 m2} {
    dict with estimate $device {
        list [string toupper $device] $units $fingers [format "%.2f / %.2f" $width $length] \
            [expr {$ends == 2 ? "both" : "one"}] [format %.1f $poly] [format %.1f $contacts] \
            [format %.1f $unit] [format %.1f [expr {$unit/$units}]]
    }
}]
set scale [lindex $scales 1]
set low_case "[format %.3f [expr {[dict get $estimate m1 unit]*$scale}]] ohm on every M1 unit and [format %.3f [expr {[dict get $estimate m2 unit]*$scale}]] ohm on every M2 unit"
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

set text "$title

The kit's MOS model has no gate resistance, so M1 keeps power gain up to fmax, well above the $row_end where the mu row of the sp bench ends. The Edwards-Sinsky stability factor is therefore swept from $span on the schematic of lna_core, with the drawn gate resistance of every M1 and M2 unit estimated from the layout and placed in series with its gate. This record runs outside CI, and its figures are of the schematic with estimated gate resistance, not of the extracted layout.

## 1 Gate Resistance Estimate

The poly sheet resistance is [format %.1f [dict get $kit poly_sheet]] ohm/sq, a poly contact (licon) is [format %.0f [dict get $kit poly_cut]] ohm and an mcon is [format %.1f [dict get $kit mcon_cut]] ohm, from the nominal extraction style of Magic's technology file for sky130A. Every finger is contacted once at each end by the poly bars of the layout, and an end counts as fed where a via1 joins its bar to a gate line. A finger of sheet resistance Rsh, width W and length L has an effective distributed resistance of Rsh W / (12 L) when fed from both ends and Rsh W / (3 L) from one end. The contact term is one licon and one mcon per finger and fed end, all in parallel. The estimate of one unit is given in the following table.

[record::table {Device Units Fingers {Finger W / L (um)} {Ends fed} {Poly (ohm)} {Contacts (ohm)} {Unit (ohm)} {Array (ohm)}} $estimate_rows]

The poly bars are strapped by locali and metal1 at every finger, so their resistance is left out. The via1 cuts from the bars to the gate lines and the gate lines shared by the units are also left out, so the estimate is low by a few ohm at the array.

## 2 Run and Verdict

Each unit resistance R above is placed as a resistor of {rg_scale*R} between the gate net and the gate of every M1 and M2 unit in one scratch copy of the project ($work/project), and rg_scale is swept. At rg_scale = 1 the estimate is in place. The comparison case is rg_scale = $scale, which leaves $low_case. It is not 0 because ngspice raises a zero resistor to 1e-12 ohm with a warning. In a trial run of this bench at ff_cold, rg_scale = 0 gave no operating point (gmin and source stepping failed) and was stopped after 10 minutes, while rg_scale = 1e-6 needed gmin stepping and gave mu within 5e-5 of the run at $scale.

The bench $bench is benches/sp.sp with the mu span widened to $span ($mu_points points) and rg_scale = 1 as its default. [record::run_text $config $command $status $seconds $log] The command was run from the copy on $date by `make stability-span` (sweeps/stability_span.tcl). The row mu_span holds mu_min of at least 1 in both cases, and the other rows carry figures without a limit.

$table

## 3 Results

The worst mu from $span and the frequency of that minimum are given in the following table, with the worst mu above the $row_end where the mu row ends, as signoff wrote them into spec/values.csv. The last two columns are the figures of the previous record (2026-12-25, three decimals), whose comparison case had no gate resistors.

[record::table [list Corner {Gate resistance} mu_min {at (GHz)} "mu_min above $row_end" {at (GHz)} \
    {Previous mu_min} "Previous above $row_end"] $results]

${worst}Only the schematic of lna_core was run, at the four locked corners and without mismatch. The crossing corners, the extracted layout and the resistance of the via1 cuts and gate lines were not run.

## 4 Changes from the Previous Record

The previous record ran the two cases as two signoff runs on two copies and judged mu_min against 1 itself. Both cases are now one signoff run with rg_scale swept, and the verdict is signoff's. The comparison case held no gate resistors before and now holds $low_case. Figures are given to four decimals in place of three.$change
"

record::finish $page $text 5 $problems
