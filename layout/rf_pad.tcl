# ----------------------------------------------------------------------------
# rf_pad.tcl : RF_IN pad, ESD devices and rail clamp layout
# ----------------------------------------------------------------------------
# Run by make in build/layout. Coordinates are in um, with the pad centre on
# the origin. The ESD devices, the VDD_CORE pair and the trigger network sit
# in the pad row, the supply trunks below it, and the clamp with its
# inverters at the bottom.

source [file join [file dirname [info script]] draw.tcl]

file delete -force rf_pad.mag
load rf_pad
drc off

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set pad_half      27.0
set glass_half    25.0

set vdd_trunk     {-36.0 -34.0}
set vss_trunk     {-40.0 -38.0}
set vdd_lower     {-78.0 -76.0}
set spine_x       {-36.0 -34.0}
set block_right   202.0
set clamp_right_x 188.5

set clamp_y       -56.0
set nmos_y        -53.5
set pmos_y        -65.0
set stage_mid_y   -59.2
set trigger_y     -47.0
set outer_ring    {-29.0 -72.0 188.5 -45.0}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
}

interp alias {} stack {} draw::stack

# Single via stacks at 1 um pitch along a ring side
proc via_row {x1 x2 y from to} {
    for {set x $x1} {$x <= $x2 + 1e-6} {set x [expr {$x + 1.0}]} {
        draw::via $x $y $from $to
    }
}

# MOS device in its own tap ring. Sources (even columns) take the upper or
# lower half on metal2 and tie to the ring on its right side, drains take
# the other half. Gate bars on both ends rise to metal2 lines, which run to
# gate_x and are joined there when it is given. The drain strap runs left
# to drain_x when it is given. Returns the ring half width and height, the
# x span of the drain columns and, with drain_bar, the y span of the bar.
#
# With drain_bar each drain column leaves on its own metal2 strip through
# the drain end, over the metal1 gate bar there, into a metal2 to metal4
# bar beyond it, so no drain metal crosses a gate finger. The kit's metal1
# then covers only its own half of each source and drain column.
proc mos {name generator x y w l nf args} {
    set options [dict merge {source_up 1 gate_x "" drain_x "" drain_bar 0} $args]
    set pfet    [string match *pfet* $generator]
    set bar     [dict get $options drain_bar]
    set sign    [expr {[dict get $options source_up] ? 1 : -1}]
    set pitch   [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}]
    set columns {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend columns [expr {$x + ($index - $nf / 2.0) * $pitch}]
    }
    set first   [lindex $columns 0]
    set last    [lindex $columns end]
    set ring_w  [expr {$nf * $pitch / 2.0 + 1.0}]
    set ring_h  [expr {$w / 2.0 + ($bar ? 2.2 : 1.2)}]

    if {$bar} {
        set cover [expr {$sign > 0 ? {viasrc +45 viadrn -45} : {viasrc -45 viadrn +45}}]
        draw::device $name $generator $x $y w $w l $l nf $nf guard 0 {*}$cover
    } else {
        draw::device $name $generator $x $y w $w l $l nf $nf guard 0
    }
    if {$pfet} {
        draw::ring nsd nsc [expr {$x - $ring_w}] [expr {$y - $ring_h}] [expr {$x + $ring_w}] [expr {$y + $ring_h}]
        rect nwell [expr {$x - $ring_w - 0.4}] [expr {$y - $ring_h - 0.4}] \
            [expr {$x + $ring_w + 0.4}] [expr {$y + $ring_h + 0.4}]
    } else {
        draw::ring psd psc [expr {$x - $ring_w}] [expr {$y - $ring_h}] [expr {$x + $ring_w}] [expr {$y + $ring_h}]
    }

    # gate bars over the poly heads
    set head [expr {$w / 2.0 + ($pfet ? 0.205 : 0.16)}]
    set gate_x [dict get $options gate_x]
    set gate_end [expr {$gate_x eq "" ? $last + 0.13 : $gate_x + 0.15}]
    foreach side {1 -1} {
        set y1 [expr {$y + $side * $head}]
        set y2 [expr {$y + $side * ($head + 0.29)}]
        set low  [expr {min($y1, $y2)}]
        set high [expr {max($y1, $y2)}]
        if {$bar && $side != $sign} {
            rect m1   [expr {$first - 0.13}] $low $gate_end $high
            rect via1 [expr {$gate_x - 0.13}] [expr {$low + 0.015}] [expr {$gate_x + 0.13}] [expr {$high - 0.015}]
            rect m2   [expr {$gate_x - 0.16}] $low [expr {$gate_x + 0.16}] $high
            continue
        }
        rect m1   [expr {$first - 0.13}] $low [expr {$last + 0.13}] $high
        rect via1 [expr {$first - 0.07}] [expr {$low + 0.015}] [expr {$last + 0.07}] [expr {$high - 0.015}]
        rect m2   [expr {$first - 0.13}] $low $gate_end $high
    }
    if {$gate_x ne ""} {
        rect m2 [expr {$gate_x - 0.15}] [expr {$y - $head - 0.29}] [expr {$gate_x + 0.15}] [expr {$y + $head + 0.29}]
    }

    # source and drain columns
    set source_span [lsort -real [list [expr {$y + $sign * 0.2}] [expr {$y + $sign * ($w / 2.0 - 0.2)}]]]
    set drain_span  [lsort -real [list [expr {$y - $sign * 0.2}] [expr {$y - $sign * ($w / 2.0 - 0.2)}]]]
    set drains {}
    for {set index 0} {$index <= $nf} {incr index} {
        set column [lindex $columns $index]
        if {$index % 2 == 0} {
            set span $source_span
        } else {
            set span $drain_span
            lappend drains $column
        }
        lassign $span y1 y2
        rect m1   [expr {$column - 0.13}] [expr {$y1 - 0.06}] [expr {$column + 0.13}] [expr {$y2 + 0.06}]
        rect via1 [expr {$column - 0.13}] $y1 [expr {$column + 0.13}] $y2
    }

    lassign $source_span y1 y2
    set ring_x [expr {$x + $ring_w}]
    rect m2   [expr {$first - 0.16}] [expr {$y1 - 0.03}] [expr {$ring_x + 0.16}] [expr {$y2 + 0.03}]
    rect via1 [expr {$ring_x - 0.13}] $y1 [expr {$ring_x + 0.13}] $y2

    set drain_left  [expr {[lindex $drains 0] - 0.16}]
    set drain_right [expr {[lindex $drains end] + 0.16}]
    if {$bar} {
        set far  [expr {$y - $sign * ($w / 2.0 + 1.6)}]
        set near [expr {$y - $sign * 0.17}]
        set bar_span [lsort -real [list [expr {$y - $sign * ($w / 2.0 + 0.8)}] $far]]
        foreach column $drains {
            rect m2 [expr {$column - 0.16}] [expr {min($near, $far)}] [expr {$column + 0.16}] [expr {max($near, $far)}]
        }
        stack m2 m4 $drain_left [lindex $bar_span 0] $drain_right [lindex $bar_span 1]
        return [list $ring_w $ring_h $drain_left $drain_right {*}$bar_span]
    }

    lassign $drain_span y1 y2
    set drain_x [dict get $options drain_x]
    set drain_start [expr {$drain_x eq "" ? $drain_left : $drain_x - 0.15}]
    rect m2 $drain_start [expr {$y1 - 0.03}] $drain_right [expr {$y2 + 0.03}]

    return [list $ring_w $ring_h [expr {[lindex $drains 0] - 0.16}] [expr {[lindex $drains end] + 0.16}]]
}

# ----------------------------------------------------------------------------
# Supply trunks
# ----------------------------------------------------------------------------
# VDD runs on metal2 and VSS on metal3 between the pad row and the clamp.
# Devices reach VDD on metal2 and VSS on metal3, so each crosses the other
# trunk. The lower VDD trunk under the clamp is fed by the spine on the
# left edge.

rect m2 [lindex $spine_x 0] [lindex $vdd_trunk 0] $block_right [lindex $vdd_trunk 1]
rect m3 [lindex $spine_x 0] [lindex $vss_trunk 0] $block_right [lindex $vss_trunk 1]
rect m3 [lindex $spine_x 0] [lindex $vdd_lower 0] $clamp_right_x [lindex $vdd_lower 1]
rect m2 [lindex $spine_x 0] [lindex $vdd_lower 0] [lindex $spine_x 1] [lindex $vdd_trunk 1]
via_row -35.5 -34.5 [expr {[lindex $vdd_lower 0] + 1.0}] m2 m3

# ----------------------------------------------------------------------------
# Pad
# ----------------------------------------------------------------------------
# 54 um of metal5 around a 50 um opening, enough for a fine-pitch ball bond.
# Each square micron of it adds about 6 aF to RF_IN, so it is no larger.

rect m5    -$pad_half -$pad_half $pad_half $pad_half
rect glass -$glass_half -$glass_half $glass_half $glass_half

# ----------------------------------------------------------------------------
# Primary protection
# ----------------------------------------------------------------------------
# Both devices are held off with source, gate and ring on one rail, joined
# on their right side, and their drain bars face each other across the
# gap between the rings. A metal4 link joins the bars at the centre line,
# and one metal5 strap runs over bare substrate from the pad to the link.

set primary_x 37.0
lassign [mos xmpad_down sky130_fd_pr__nfet_01v8 $primary_x 10.0 10 0.15 10 \
    gate_x [expr {$primary_x + 3.4}] drain_bar 1] ring_w ring_h
lassign [mos xmpad_up sky130_fd_pr__pfet_01v8 $primary_x -10.0 10 0.18 15 \
    source_up 0 gate_x [expr {$primary_x + 4.6}] drain_bar 1] up_ring_w up_ring_h

set link_left  [expr {$primary_x - 1.0}]
set link_right [expr {$primary_x + 1.0}]
rect m4 $link_left -4.2 $link_right 4.2
stack m4 m5 $link_left -2.0 $link_right 2.0
rect m5 $pad_half -2.0 $link_right 2.0

# ring of xmpad_up to VDD
set ring_y [expr {-10.0 - $up_ring_h}]
via_row [expr {$primary_x - 4.0}] $primary_x $ring_y m1 m2
rect m2 [expr {$primary_x - 4.3}] [lindex $vdd_trunk 0] [expr {$primary_x + 0.3}] [expr {$ring_y + 0.16}]

# ring of xmpad_down to VSS
set ring_x [expr {$primary_x + $ring_w}]
set vss_x  [expr {$primary_x + 5.65}]
foreach y {5.5 6.5 7.5 8.5} {
    draw::via $ring_x $y m1 m3
}
rect m3 [expr {$ring_x - 0.375}] 5.315 [expr {$vss_x + 0.75}] 8.685
rect m3 $vss_x [lindex $vss_trunk 0] [expr {$vss_x + 0.75}] 8.685

# ----------------------------------------------------------------------------
# Gate protection
# ----------------------------------------------------------------------------
# Each device has source, gate and ring on its rail, joined on its right
# side. The drains leave on the left and meet on the gate line.

set gate_x   60.0
set gate_net 56.5
mos xmgate_up sky130_fd_pr__pfet_01v8 $gate_x 10.0 5 0.5 1 gate_x 61.395 drain_x $gate_net
rect m2 61.245 9.7 64.3 10.3
rect m2 63.7 [lindex $vdd_trunk 0] 64.3 10.3

lassign [mos xmgate_down sky130_fd_pr__nfet_01v8 $gate_x -10.0 5 0.5 1 \
    source_up 0 gate_x 61.395 drain_x $gate_net] ring_w ring_h
rect m2 [expr {$gate_net - 0.3}] -9.83 [expr {$gate_net + 0.3}] 9.83
set ring_y [expr {-10.0 - $ring_h}]
via_row 59.5 60.5 $ring_y m1 m3
rect m3 58.7 [lindex $vss_trunk 0] 61.3 [expr {$ring_y + 0.185}]

# ----------------------------------------------------------------------------
# VSS_RF pair
# ----------------------------------------------------------------------------
# One column, xmrf_up above xmrf_down. Both have source, gate and ring on
# VSS, the ring of xmrf_up being the n-tap of its own well. Their drains
# face up and join on metal4 as vss_rf, which touches no p-tap. VSS of
# xmrf_up leaves its source strap on metal3 and runs down past xmrf_down.
# The vias sit inside the strap because a pad jutting from its end breaks
# the wide metal2 spacing (met2.3a).

set rf_x 82.0
lassign [mos xmrf_up sky130_fd_pr__pfet_01v8 $rf_x 14.0 10 0.15 60 \
    source_up 0 gate_x [expr {$rf_x + 15.4}]] ring_w ring_h drain_left drain_right
stack m2 m4 $drain_left 14.17 $drain_right 18.83
set strap_x [expr {$rf_x + $ring_w - 0.4}]
foreach y {9.7 10.7 11.7 12.7} {
    draw::via $strap_x $y m2 m3
}
rect m3 [expr {$strap_x - 0.375}] [lindex $vss_trunk 0] [expr {$strap_x + 0.375}] 12.885

lassign [mos xmrf_down sky130_fd_pr__nfet_01v8 $rf_x -14.0 10 0.15 40 \
    source_up 0 gate_x [expr {$rf_x + 10.6}]] ring_w ring_h drain_left drain_right
stack m2 m4 $drain_left -13.83 $drain_right -9.17
set ring_y [expr {-14.0 - $ring_h}]
via_row [expr {$rf_x - 4.0}] [expr {$rf_x + 4.0}] $ring_y m1 m3
rect m3 [expr {$rf_x - 4.3}] [lindex $vss_trunk 0] [expr {$rf_x + 4.3}] [expr {$ring_y + 0.185}]

rect m4 [expr {$rf_x - 2.0}] -13.83 [expr {$rf_x + 2.0}] 18.83

# ----------------------------------------------------------------------------
# VDD_CORE pair
# ----------------------------------------------------------------------------
# Two pfets held off, each in its own well: xmcore_up with well, gate and
# source on VDD and its drain on VDD_CORE, xmcore_back the other way round.
# The wells are 14.8 um apart, far beyond the spacing of unrelated wells.

set core_x 112.0
mos xmcore_up   sky130_fd_pr__pfet_01v8 $core_x 14.0 10 0.15 40 gate_x 122.6 drain_x 100.4
mos xmcore_back sky130_fd_pr__pfet_01v8 $core_x -14.0 10 0.15 40 gate_x 122.6 drain_x 99.4

# VDD from the right side of xmcore_up down to the trunk
rect m2 122.45 13.7 125.3 14.3
rect m2 124.7 [lindex $vdd_trunk 0] 125.3 14.3

# drain of xmcore_up to the ring of xmcore_back, drain of xmcore_back to VDD
rect m2 100.1 -5.3 100.7 13.83
rect m2 100.1 -5.3 [expr {$core_x + 0.3}] -4.7
rect m2 [expr {$core_x - 0.3}] -7.96 [expr {$core_x + 0.3}] -4.7
draw::via $core_x -7.8 m1 m2
rect m2 99.1 [lindex $vdd_trunk 0] 99.7 -14.17

# ----------------------------------------------------------------------------
# Trigger capacitors
# ----------------------------------------------------------------------------
# Two rows of two. The generator centres the bottom plate (metal3) on the
# unit, with the top plate (metal4 over capm) shifted left. The bottom
# plates are filled into one sheet of metal3 down to the VSS trunk, which
# also keeps capm clear of any unrelated metal3 (capm.11). The top plates
# join in each column and reach the trigger bar above on metal4 fingers.

set mim_side    25
set mim_half_x  [expr {$mim_side / 2.0 + 0.93}]
set mim_half_y  [expr {$mim_side / 2.0 + 0.2}]
set mim_columns {150.0 177.86}
set mim_rows    {13.2 -13.2}
set trigger_bar {27.0 28.0}
set trigger_x   201.0

set serial 0
foreach x $mim_columns {
    foreach y $mim_rows {
        draw::device xctrig_[incr serial] sky130_fd_pr__cap_mim_m3_1 $x $y w $mim_side l $mim_side
    }
    set plate_left [expr {$x - $mim_side / 2.0 - 0.535}]
    set plate_edge [expr {[lindex $mim_rows 0] + $mim_side / 2.0 - 0.195}]
    rect m4 $plate_left [expr {$plate_edge - 1.0}] [expr {$plate_left + 6.0}] [lindex $trigger_bar 1]
    rect m4 $plate_left -1.9 [expr {$plate_left + 6.0}] 1.9
}
set mim_left  [expr {[lindex $mim_columns 0] - $mim_half_x}]
set mim_right [expr {[lindex $mim_columns end] + $mim_half_x}]
rect m3 $mim_left [lindex $vss_trunk 0] $mim_right [expr {[lindex $mim_rows 0] + $mim_half_y}]
rect m4 [expr {[lindex $mim_columns 0] - $mim_side / 2.0 - 0.535}] [lindex $trigger_bar 0] \
    [expr {$trigger_x + 0.3}] [lindex $trigger_bar 1]

# ----------------------------------------------------------------------------
# Trigger resistor
# ----------------------------------------------------------------------------
# Four segments in series, VDD and trigger both at the bottom end. The
# trigger rises on metal4 to the capacitor bar and falls to the first
# inverter.

set rtrig_x 197.0
set rtrig_y 0.0
draw::device xrtrig sky130_fd_pr__res_high_po_0p35 $rtrig_x $rtrig_y w 0.35 l 40 nx 4 guard 0
lassign [lmap index {-1.5 -0.5 0.5 1.5} {expr {$rtrig_x + $index * 0.83}}] \
    rtrig_vdd rtrig_1 rtrig_2 rtrig_trigger
set rtrig_top    [expr {$rtrig_y + 21.0}]
set rtrig_bottom [expr {$rtrig_y - 21.0}]
set rtrig_exit   [expr {$rtrig_y - 23.5}]

draw::wire m1 0.3 $rtrig_vdd $rtrig_top $rtrig_1 $rtrig_top
draw::wire m1 0.3 $rtrig_1 $rtrig_bottom $rtrig_2 $rtrig_bottom
draw::wire m1 0.3 $rtrig_2 $rtrig_top $rtrig_trigger $rtrig_top
draw::wire m1 0.3 $rtrig_vdd $rtrig_bottom $rtrig_vdd $rtrig_exit
draw::wire m1 0.3 $rtrig_trigger $rtrig_bottom $rtrig_trigger $rtrig_exit

draw::via $rtrig_vdd $rtrig_exit m1 m2
draw::wire m2 0.6 $rtrig_vdd $rtrig_exit $rtrig_vdd [lindex $vdd_trunk 1]

draw::via $rtrig_trigger $rtrig_exit m1 m4
draw::square m3 $rtrig_trigger $rtrig_exit 0.6
rect m4 [expr {$rtrig_trigger - 0.19}] [expr {$rtrig_exit - 0.3}] [expr {$trigger_x + 0.3}] [expr {$rtrig_exit + 0.3}]
rect m4 [expr {$trigger_x - 0.3}] [expr {$trigger_y - 0.3}] [expr {$trigger_x + 0.3}] [lindex $trigger_bar 1]

# ----------------------------------------------------------------------------
# Clamp
# ----------------------------------------------------------------------------
# Eight units of forty 10 um fingers in one row, sources up and drains down.
# Metal3 plates carry both over the whole row: VSS up to the VSS trunk and
# VDD down to the lower VDD trunk.

set clamp_first -16.0
set clamp_pitch 22.6
set clamp_units 8
for {set index 0} {$index < $clamp_units} {incr index} {
    set x [expr {$clamp_first + $index * $clamp_pitch}]
    lassign [mos xmclamp_[expr {$index + 1}] sky130_fd_pr__nfet_01v8 $x $clamp_y 10 0.15 40] ring_w ring_h
    rect via2 [expr {$x - 9.7}] [expr {$clamp_y + 0.25}] [expr {$x + $ring_w + 0.1}] [expr {$clamp_y + 4.77}]
    rect via2 [expr {$x - 9.22}] [expr {$clamp_y - 4.77}] [expr {$x + 9.22}] [expr {$clamp_y - 0.25}]
}
set clamp_left  [expr {$clamp_first - $ring_w}]
set clamp_right [expr {$clamp_first + ($clamp_units - 1) * $clamp_pitch + $ring_w}]
set clamp_gate  [expr {$clamp_right + 0.8}]
set gate_head   [expr {5.0 + 0.16 + 0.29}]

foreach side {1 -1} {
    set y1 [expr {$clamp_y + $side * ($gate_head - 0.29)}]
    set y2 [expr {$clamp_y + $side * $gate_head}]
    rect m2 [expr {$clamp_first - 9.73}] [expr {min($y1, $y2)}] [expr {$clamp_gate + 0.15}] [expr {max($y1, $y2)}]
}
rect m2 [expr {$clamp_gate - 0.15}] [expr {$clamp_y - $gate_head}] [expr {$clamp_gate + 0.15}] [expr {$clamp_y + $gate_head}]

rect m3 $clamp_left [expr {$clamp_y + 0.22}] [expr {$clamp_right + 0.3}] [lindex $vss_trunk 1]
rect m3 $clamp_left [lindex $vdd_lower 0] [expr {$clamp_right + 0.3}] [expr {$clamp_y - 0.22}]

# ----------------------------------------------------------------------------
# Inverter chain
# ----------------------------------------------------------------------------
# Each stage has its nfet above its pfet. The gates join on metal2 right of
# the stage and the drains left of it, so each output meets the next gate
# to its left: trigger, stage 1, stage 2, stage 3, clamp.

#   stage  x      n_w  n_nf  p_w  p_l   p_nf  half
set stages {
    3      164.2  5    1     5    0.18  30    8.2
    2      177.5  5    2     5    0.15  4     1.96
    1      184.5  2    1     5    0.18  1     1.235
}

set previous_gate $clamp_gate
foreach {stage x n_w n_nf p_w p_l p_nf half} $stages {
    set gate  [expr {$x + $half + 0.8}]
    set drain [expr {$x - $half - 1.0}]
    lassign [mos xmin${stage}_n sky130_fd_pr__nfet_01v8 $x $nmos_y $n_w 0.15 $n_nf \
        gate_x $gate drain_x $drain] n_ring_w n_ring_h
    lassign [mos xmin${stage}_p sky130_fd_pr__pfet_01v8 $x $pmos_y $p_w $p_l $p_nf \
        source_up 0 gate_x $gate drain_x $drain] p_ring_w p_ring_h

    # gates, drains and the output to the previous gate line
    rect m2 [expr {$gate - 0.15}] [expr {$pmos_y + $p_w / 2.0}] [expr {$gate + 0.15}] [expr {$nmos_y - $n_w / 2.0}]
    rect m2 [expr {$drain - 0.15}] [expr {$pmos_y + 0.17}] [expr {$drain + 0.15}] [expr {$nmos_y - 0.17}]
    rect m2 [expr {$previous_gate - 0.15}] [expr {$stage_mid_y - 0.15}] [expr {$drain + 0.15}] [expr {$stage_mid_y + 0.15}]
    set previous_gate $gate

    # rings to the trunks
    set ring_y [expr {$nmos_y + $n_ring_h}]
    draw::via $x $ring_y m1 m3
    rect m3 [expr {$x - 0.3}] [expr {$ring_y - 0.185}] [expr {$x + 0.3}] [lindex $vss_trunk 1]
    set ring_y [expr {$pmos_y - $p_ring_h}]
    draw::via $x $ring_y m1 m3
    rect m3 [expr {$x - 0.3}] [lindex $vdd_lower 0] [expr {$x + 0.3}] [expr {$ring_y + 0.185}]
}

# one n-well over the pfet row
rect nwell [expr {164.2 - 8.2 - 1.4}] [expr {$pmos_y - 3.7 - 0.4}] \
    [expr {184.5 + 1.235 + 1.4}] [expr {$pmos_y + 3.7 - 0.1}]

# trigger down to the gate of stage 1
set stage_1_gate $previous_gate
rect m2 [expr {$stage_1_gate - 0.15}] [expr {$nmos_y + 1.0}] [expr {$stage_1_gate + 0.15}] $trigger_y
draw::via $stage_1_gate $trigger_y m2 m4
draw::square m3 $stage_1_gate $trigger_y 0.6
rect m4 [expr {$stage_1_gate - 0.19}] [expr {$trigger_y - 0.3}] [expr {$trigger_x + 0.3}] [expr {$trigger_y + 0.3}]

# ----------------------------------------------------------------------------
# Outer VSS ring
# ----------------------------------------------------------------------------

draw::ring psd psc {*}$outer_ring
lassign $outer_ring ring_left ring_bottom ring_right ring_top
via_row [expr {$clamp_left + 1.0}] [expr {$clamp_right - 1.0}] $ring_top m1 m3
via_row 172.0 174.0 $ring_top m1 m3
via_row 186.0 187.0 $ring_top m1 m3
rect m3 171.7 [expr {$ring_top - 0.185}] 174.3 [lindex $vss_trunk 1]
rect m3 185.7 [expr {$ring_top - 0.185}] 187.3 [lindex $vss_trunk 1]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

draw::label rf_in    m5 0 0
draw::label gate     m2 $gate_net 0
draw::label vdd      m2 0 [expr {[lindex $vdd_trunk 0] + 1.0}]
draw::label vss      m3 0 [expr {[lindex $vss_trunk 0] + 1.0}]
draw::label vdd_core m2 106.0 -5.0
draw::label vss_rf   m4 $rf_x 0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
puts "rf_pad: [drc list count total] Magic DRC errors"
foreach {rule boxes} [drc listall why] {
    puts "rf_pad: [llength $boxes] x $rule"
    foreach box [lrange $boxes 0 5] { puts "rf_pad:     [lmap v $box {expr {$v * 0.005}}]" }
}
gds write rf_pad
quit -noprompt
