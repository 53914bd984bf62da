# ----------------------------------------------------------------------------
# lna_bias.tcl : layout of the reference loop and trimmed mirror
# ----------------------------------------------------------------------------
# make runs this in build/layout, where the GDS is written. Coordinates are
# in um, with the n-well tap ring from y = 0 up and the substrate ring below.

source [file join [file dirname [info script]] draw.tcl]

load lna_bias
drc off

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set unit_pitch   2.0
set row_pitch    12.5
set array_x      6.0
set array_y      31.0
set array_units  31
set switch_top   17.0
set load_y       12.0
set pair_y       -9.0
set ring_left    1.0
set pg_x         3.0
set en_x         5.0
set mirror_x     14.0
set og_x         17.2
set fb_y         -5.8
set en_y         -13.0

set branches     {P C B 3 2 1 0}
set strap        [dict create]
foreach branch $branches {
    dict set strap $branch [expr {$array_x + ($array_units - 1) * $unit_pitch + 2.5 + [lsearch $branches $branch]}]
}
set ring_right   [expr {[dict get $strap 0] + 2.0}]
set ring_top     [expr {$array_y + 2 * $row_pitch + 7.5}]
set substrate_bottom -52.0
set substrate_top    -4.0
set substrate_right  53.0

# ----------------------------------------------------------------------------
# Mirror array
# ----------------------------------------------------------------------------
# 87 pfet_01v8_lvt units of 10/1 in three rows of 29, with a dummy at each
# end of a row. Row 2 is row 0 reversed and row 1 reads the same both ways,
# so every branch has its centroid on the centre unit (row 1, unit 14).
#   P pass   C VCAS copy   B base   3 2 1 0 trim bits

set row_0 B3B2BPB3BCB2B3B0B1B3BCB2BPB3B
set row_1 B3BPB2B3BCB1B3B3B1BCB3B2BPB3B
set rows  [list $row_0 $row_1 [string reverse $row_0]]

# m2 track offsets from the row centre
set vdd_track -4.2
set track     [dict create]
foreach branch $branches offset {-3.0 -1.8 -0.6 0.6 1.8 3.0 4.2} {
    dict set track $branch $offset
}

set reach [dict create]
for {set row 0} {$row < 3} {incr row} {
    set y       [expr {$array_y + $row * $row_pitch}]
    set pattern "D[lindex $rows $row]D"
    set first   [dict create]

    for {set index 0} {$index < $array_units} {incr index} {
        set x      [expr {$array_x + $index * $unit_pitch}]
        set branch [string index $pattern $index]
        draw::device xunit_${row}_$index sky130_fd_pr__pfet_01v8_lvt $x $y \
            w 10 l 1 nf 1 guard 0 botc 0
        draw::via [expr {$x - 0.645}] [expr {$y + $vdd_track}] m1 m2

        if {$branch eq "D"} {
            # dummy drain and gate to its source
            draw::rect m1 [expr {$x - 0.76}] [expr {$y + 4.9}] [expr {$x + 0.76}] [expr {$y + 5.435}]
            continue
        }

        set drain [expr {$x + 0.645}]
        draw::via $drain [expr {$y + [dict get $track $branch]}] m1 m2
        draw::rect m1 [expr {$x - 0.2}] [expr {$y + 5.3}] [expr {$x + 0.2}] [expr {$y + 5.9}]
        if {![dict exists $first $branch]} { dict set first $branch $drain }
    }

    # gate line to the pg strap
    set gate_y [expr {$y + 5.9}]
    draw::wire m1 0.3 $pg_x $gate_y [expr {$array_x + ($array_units - 2) * $unit_pitch + 0.2}] $gate_y
    draw::via $pg_x $gate_y m1 m3

    draw::wire m2 0.4 $ring_left [expr {$y + $vdd_track}] $ring_right [expr {$y + $vdd_track}]
    draw::via $ring_left  [expr {$y + $vdd_track}] m1 m2
    draw::via $ring_right [expr {$y + $vdd_track}] m1 m2

    dict for {branch start} $first {
        set track_y [expr {$y + [dict get $track $branch]}]
        set strap_x [dict get $strap $branch]
        draw::wire m2 0.4 $start $track_y $strap_x $track_y
        draw::via $strap_x $track_y m2 m3
        if {![dict exists $reach $branch] || [dict get $reach $branch] < $track_y} {
            dict set reach $branch $track_y
        }
    }
}

# ----------------------------------------------------------------------------
# Branch switches
# ----------------------------------------------------------------------------
# Tops aligned, sources on the upper m2 track and drains on the lower one.
# Each strap comes down on the right and runs left above the switches on its
# own m2 level, then drops to the first source of its switch.

set source_y [expr {$switch_top - 1.0}]
set drain_y  [expr {$switch_top - 3.0}]
set gate_y   [expr {$switch_top + 0.32}]

#   name            branch  x     w   nf  gate     drain
set switches {
    xmpath          P       26.0  12  1   en_b     fb
    xmswitch_cas    C       28.5  10  2   en_b     vcas
    xmswitch_base   B       33.0  15  6   en_b     vb
    xmswitch_trim3  3       38.0  8   4   tsel_b3  vb
    xmswitch_trim2  2       42.0  8   2   tsel_b2  vb
    xmswitch_trim1  1       45.0  8   1   tsel_b1  vb
    xmswitch_trim0  0       47.5  4   1   tsel_b0  vb
}

set drain_x   [dict create]
set gate_span [dict create]
foreach {name branch x width fingers gate drain} $switches {
    draw::device $name sky130_fd_pr__pfet_01v8_lvt $x [expr {$switch_top - $width / 2.0}] \
        w $width l 0.35 nf $fingers guard 0 botc 0

    set columns [draw::columns $x 0.35 $fingers]
    set sources {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set column [lindex $columns $index]
        if {$index % 2 == 0} {
            lappend sources $column
            draw::via $column $source_y m1 m2
        } else {
            dict lappend drain_x $drain $column
            draw::via $column $drain_y m1 m2
        }
    }
    draw::wire m2 0.4 [lindex $sources 0] $source_y [lindex $sources end] $source_y

    set left  [expr {[lindex $columns 0] - 0.1}]
    set right [expr {[lindex $columns end] + 0.1}]
    if {[dict exists $gate_span $gate]} {
        set left [lindex [dict get $gate_span $gate] 0]
    }
    dict set gate_span $gate [list $left $right]

    set level_y [expr {$switch_top + 1.5 + 6 - [lsearch $branches $branch]}]
    set strap_x [dict get $strap $branch]
    set drop_x  [lindex $sources 0]
    draw::wire m3 0.4 $strap_x [dict get $reach $branch] $strap_x $level_y
    draw::via $strap_x $level_y m2 m3
    draw::wire m2 0.4 $drop_x $level_y $strap_x $level_y
    draw::via $drop_x $level_y m2 m3
    draw::wire m3 0.4 $drop_x $level_y $drop_x $source_y
    draw::via $drop_x $source_y m2 m3
}

# gate lines, en_b across its three neighbouring switches
dict for {gate span} $gate_span {
    lassign $span left right
    draw::wire m1 0.23 $left $gate_y $right $gate_y
    draw::label $gate m1 [expr {($left + $right) / 2.0}] $gate_y
}

set vb_drains [dict get $drain_x vb]
draw::wire m2 0.4 [lindex $vb_drains 0] $drain_y [lindex $vb_drains end] $drain_y
draw::label vb m2 [lindex $vb_drains end] $drain_y
draw::label vcas m2 [dict get $drain_x vcas] $drain_y

# fb leaves the path switch drain on m3
set fb_x [dict get $drain_x fb]
draw::via $fb_x $drain_y m2 m3
draw::wire m3 0.4 $fb_x $drain_y $fb_x $fb_y
draw::via $fb_x $fb_y m2 m3

# ----------------------------------------------------------------------------
# Gate line pull-up
# ----------------------------------------------------------------------------

set pullup_y 21.0
draw::device xmpullup sky130_fd_pr__pfet_01v8 $en_x $pullup_y w 1 l 0.15 nf 1 guard 0 botc 0
lassign [draw::columns $en_x 0.15 1] pullup_source pullup_drain
draw::wire m1 0.23 $ring_left [expr {$pullup_y - 0.2}] $pullup_source [expr {$pullup_y - 0.2}]

set pg_y [expr {$pullup_y + 0.2}]
draw::via $pullup_drain $pg_y m1 m2
draw::wire m2 0.4 $pullup_drain $pg_y $pg_x $pg_y
draw::via $pg_x $pg_y m2 m3
draw::wire m3 0.4 $pg_x $pg_y $pg_x [expr {$array_y + 2 * $row_pitch + 5.9}]
draw::label pg m3 $pg_x [expr {$array_y + $row_pitch}]

# en from the gate contact down to the tail switch
set en_top [expr {$pullup_y + 1.4}]
draw::rect m1 [expr {$en_x - 0.1}] [expr {$pullup_y + 0.8}] [expr {$en_x + 0.1}] $en_top
draw::via $en_x $en_top m1 m3
draw::wire m3 0.4 $en_x $en_top $en_x $en_y
draw::via $en_x $en_y m2 m3

# ----------------------------------------------------------------------------
# OTA load
# ----------------------------------------------------------------------------
# Units of 2/2 in the order dummy, diode, out, out, diode, dummy.

set load_units {D A B B A D}
set load_vdd    [expr {$load_y - 0.7}]
set load_mirror $load_y
set load_og     [expr {$load_y + 0.7}]
foreach kind $load_units index {0 1 2 3 4 5} {
    set x [expr {$array_x + $index * 3.2}]
    draw::device xload_$index sky130_fd_pr__pfet_01v8_lvt $x $load_y w 2 l 2 nf 1 guard 0 botc 0
    draw::via [expr {$x - 1.145}] $load_vdd m1 m2
    switch $kind {
        D { draw::rect m1 [expr {$x - 1.26}] [expr {$load_y + 0.9}] [expr {$x + 1.26}] [expr {$load_y + 1.435}] }
        A { draw::via [expr {$x + 1.145}] $load_mirror m1 m2 }
        B { draw::via [expr {$x + 1.145}] $load_og m1 m2 }
    }
}
draw::wire m2 0.4 $ring_left $load_vdd [expr {$array_x + 5 * 3.2 - 1.145}] $load_vdd
draw::via $ring_left $load_vdd m1 m2
draw::wire m2 0.4 [expr {$array_x + 3.2 + 1.145}] $load_mirror [expr {$array_x + 4 * 3.2 + 1.145}] $load_mirror
draw::wire m2 0.4 [expr {$array_x + 2 * 3.2 + 1.145}] $load_og $og_x $load_og

# mirror gates, diode connection and the line to the pair
set load_gate_y [expr {$load_y + 1.32}]
draw::wire m1 0.23 [expr {$array_x + 3.2 - 0.98}] $load_gate_y [expr {$array_x + 4 * 3.2 + 0.98}] $load_gate_y
draw::via $mirror_x $load_gate_y m1 m3
draw::via $mirror_x $load_mirror m2 m3
draw::wire m3 0.4 $mirror_x $load_gate_y $mirror_x [expr {$pair_y + 0.8}]

draw::via $og_x $load_og m2 m3
draw::wire m3 0.4 $og_x $load_og $og_x [expr {$pair_y - 0.8}]

# ----------------------------------------------------------------------------
# N-well and its tap ring
# ----------------------------------------------------------------------------

# Taps across the well below each row of the array and above the switches
# keep every p-diffusion within 15 um of a tap (LU.3).

draw::rect nwell [expr {$ring_left - 0.6}] -0.6 [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
draw::ring nsd nsc $ring_left 0 $ring_right $ring_top
foreach y [list [expr {$array_y - 5.8}] [expr {$array_y + 6.7}] [expr {$array_y + $row_pitch + 6.7}] \
               [expr {$switch_top + 1.0}]] {
    draw::tap nsd nsc $ring_left $y $ring_right $y
}

# ----------------------------------------------------------------------------
# OTA input pair
# ----------------------------------------------------------------------------
# Units of 4/2 in the order dummy, fb, ref, ref, fb, dummy. The fb gates are
# contacted on top and the ref gates below, so each gate line stays straight.

set pair_units {D A B B A D}
set pair_track [dict create source_fb 1.6 mirror 0.8 vss 0.0 og -0.8 source_ref -1.6]
foreach kind $pair_units index {0 1 2 3 4 5} {
    set x [expr {$array_x + $index * 3.2}]
    set source [expr {$x - 1.145}]
    set drain  [expr {$x + 1.145}]
    switch $kind {
        A {
            draw::device xpair_$index sky130_fd_pr__nfet_01v8 $x $pair_y w 4 l 2 nf 1 guard 0 botc 0
            draw::via $source [expr {$pair_y + [dict get $pair_track source_fb]}] m1 m2
            draw::via $drain  [expr {$pair_y + [dict get $pair_track mirror]}] m1 m2
        }
        B {
            draw::device xpair_$index sky130_fd_pr__nfet_01v8 $x $pair_y w 4 l 2 nf 1 guard 0 topc 0 botc 1
            draw::via $source [expr {$pair_y + [dict get $pair_track source_ref]}] m1 m2
            draw::via $drain  [expr {$pair_y + [dict get $pair_track og]}] m1 m2
        }
        D {
            draw::device xpair_$index sky130_fd_pr__nfet_01v8 $x $pair_y w 4 l 2 nf 1 guard 0 topc 0 botc 1
            draw::via $source $pair_y m1 m2
            draw::rect m1 [expr {$x - 1.26}] [expr {$pair_y - 2.39}] [expr {$x + 1.26}] [expr {$pair_y - 1.9}]
        }
    }
}

set pair_left  [expr {$array_x + 3.2}]
set pair_right [expr {$array_x + 4 * 3.2}]
draw::wire m1 0.23 [expr {$pair_left - 0.98}] [expr {$pair_y + 2.275}] [expr {$pair_right + 0.98}] [expr {$pair_y + 2.275}]
draw::wire m1 0.23 [expr {$pair_left + 3.2 - 0.98}] [expr {$pair_y - 2.275}] [expr {$pair_right - 3.2 + 0.98}] [expr {$pair_y - 2.275}]
draw::wire m2 0.4 $ring_left $pair_y [expr {$array_x + 5 * 3.2 - 1.145}] $pair_y
draw::via $ring_left $pair_y m1 m2
draw::wire m2 0.4 [expr {$pair_left + 1.145}] [expr {$pair_y + 0.8}] [expr {$pair_right + 1.145}] [expr {$pair_y + 0.8}]
draw::via $mirror_x [expr {$pair_y + 0.8}] m2 m3
draw::wire m2 0.4 [expr {$pair_left + 3.2 + 1.145}] [expr {$pair_y - 0.8}] $og_x [expr {$pair_y - 0.8}]
draw::via $og_x [expr {$pair_y - 0.8}] m2 m3

# ----------------------------------------------------------------------------
# OTA degeneration and tail
# ----------------------------------------------------------------------------
# rdegen pair between two dummies, ends 20 um from the centre. rtail stands
# on its own, tail end down.

set degen_x 30.0
set degen_y -27.0
draw::device xrdegen sky130_fd_pr__res_high_po_0p35 $degen_x $degen_y w 0.35 l 38 nx 4 guard 0
set degen_columns [lmap index {-1.5 -0.5 0.5 1.5} {expr {$degen_x + $index * 0.83}}]
lassign $degen_columns degen_dummy_left degen_fb degen_ref degen_dummy_right
set degen_top    [expr {$degen_y + 20.0}]
set degen_bottom [expr {$degen_y - 20.0}]

foreach x [list $degen_dummy_left $degen_dummy_right] {
    draw::wire m1 0.25 $x $degen_bottom $x $substrate_top
}

draw::wire m2 0.4 [expr {$pair_left - 1.145}] [expr {$pair_y + 1.6}] $degen_fb [expr {$pair_y + 1.6}]
draw::via $degen_fb [expr {$pair_y + 1.6}] m1 m2

set ref_jog_x 27.5
draw::wire m2 0.4 [expr {$pair_left + 3.2 - 1.145}] [expr {$pair_y - 1.6}] $ref_jog_x [expr {$pair_y - 1.6}]
draw::via $ref_jog_x [expr {$pair_y - 1.6}] m2 m3
draw::wire m3 0.4 $ref_jog_x [expr {$pair_y - 1.6}] $ref_jog_x -6.4
draw::via $ref_jog_x -6.4 m2 m3
draw::wire m2 0.4 $ref_jog_x -6.4 $degen_ref -6.4
draw::via $degen_ref -6.4 m1 m2

draw::wire m1 0.3 $degen_fb $degen_bottom $degen_ref $degen_bottom

set tail_x 33.0
draw::device xrtail sky130_fd_pr__res_high_po_0p35 $tail_x $degen_y w 0.35 l 40 nx 1 guard 0
set tail_top    [expr {$degen_y + 21.0}]
set tail_bottom [expr {$degen_y - 21.0}]
set tail_y      [expr {$tail_bottom + 0.4}]
draw::via $degen_ref $tail_y m1 m2
draw::wire m2 0.4 $degen_ref $tail_y $tail_x $tail_y
draw::via $tail_x $tail_y m1 m2

# tail switch, gate contacted below
set switch_x 36.0
set switch_y -8.0
draw::device xmtail_switch sky130_fd_pr__nfet_01v8 $switch_x $switch_y w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
lassign [draw::columns $switch_x 0.15 1] switch_source switch_drain
draw::wire m1 0.23 $switch_source $switch_y $switch_source $substrate_top

set tail_switch_y [expr {$tail_top - 0.5}]
draw::via $switch_drain [expr {$switch_y + 0.1}] m1 m2
draw::wire m2 0.4 $switch_drain [expr {$switch_y + 0.1}] $switch_drain $tail_switch_y $tail_x $tail_switch_y
draw::via $tail_x $tail_switch_y m1 m2

set switch_gate_y [expr {$switch_y - 1.4}]
draw::rect m1 [expr {$switch_x - 0.1}] $switch_gate_y [expr {$switch_x + 0.1}] [expr {$switch_y - 0.7}]
draw::via $switch_x $switch_gate_y m1 m2
draw::wire m2 0.4 $switch_x $switch_gate_y $switch_x $en_y $en_x $en_y
draw::label en m2 [expr {$og_x + 3.0}] $en_y

# ----------------------------------------------------------------------------
# RREF
# ----------------------------------------------------------------------------
# Four 1.41/22.96 segments in series between two dummies, folded at
# alternate ends.

set rref_x 45.0
set rref_y -19.0
draw::device xrref sky130_fd_pr__res_high_po_1p41 $rref_x $rref_y w 1.41 l 22.96 nx 6 guard 0
set rref_columns [lmap index {-2.5 -1.5 -0.5 0.5 1.5 2.5} {expr {$rref_x + $index * 1.89}}]
set rref_top     [expr {$rref_y + 12.48}]
set rref_bottom  [expr {$rref_y - 12.48}]

draw::wire m1 0.3 [lindex $rref_columns 1] $rref_bottom [lindex $rref_columns 2] $rref_bottom
draw::wire m1 0.3 [lindex $rref_columns 2] $rref_top    [lindex $rref_columns 3] $rref_top
draw::wire m1 0.3 [lindex $rref_columns 3] $rref_bottom [lindex $rref_columns 4] $rref_bottom
draw::wire m1 0.3 [lindex $rref_columns 4] $rref_top    [lindex $rref_columns 4] $substrate_top
foreach index {0 5} {
    set x [lindex $rref_columns $index]
    draw::wire m1 0.3 $x $rref_bottom $x $substrate_top
}

# fb from the path switch to the fb gates and the top of RREF
draw::wire m2 0.4 $og_x $fb_y [lindex $rref_columns 1] $fb_y
draw::via [lindex $rref_columns 1] $fb_y m1 m2
draw::wire m2 0.4 $og_x $fb_y $og_x [expr {$pair_y + 2.275}]
draw::via $og_x [expr {$pair_y + 2.275}] m1 m2

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

draw::ring psd psc $ring_left $substrate_bottom $substrate_right $substrate_top

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

draw::label vref m1 $mirror_x [expr {$pair_y - 2.275}]
draw::label og   m3 $og_x [expr {$load_y - 7.0}]
draw::label vdd  m1 $ring_left [expr {$load_y - 2.0}]
draw::label vss  m1 $ring_left [expr {($substrate_top + $substrate_bottom) / 2.0}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
drc on
drc check
drc catchup
puts "lna_bias: [drc list count total] Magic DRC errors"
gds write lna_bias
quit -noprompt
