# ----------------------------------------------------------------------------
# datasheet_plots.tcl : RF and trim curves of the extracted macro
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] record_lib.tcl]
source [file join [file dirname [info script]] curve_lib.tcl]

set root [record::home]

set jobs      2
lassign [record::places datasheet] folder scratch out log
set doc       doc/rf_curves.md
set images    doc/img
set corners   {tt ss_hot ss_cold ff_cold}
set carrier   2.44e9
set target_ma 4.5
set tester    {temp = 27, vdd = 1.8, vdd_core = 1.8}
set plots     {rf_s11 rf_s21 rf_s22 rf_nf rf_compression trim_transfer}
set colours   {tt #000000 ss_hot #c0392b ss_cold #1f5fbf ff_cold #1e8449}

set jobs [record::jobs $jobs]

# ----------------------------------------------------------------------------
# Benches and stretch rows
# ----------------------------------------------------------------------------
# Rows without a limit put each bench figure into spec/values.csv. The trim
# transfer is solved at the tester's settings, so its row carries them.

set benches {curves_sp curves_noise curves_p1db curves_trim}
set rows {
    curve_code     curves_sp.trim_code     ""    "trim code taken by the S-parameter deck"
    curve_s21      curves_sp.s21_db        dB    "S21 at 2.44 GHz"
    curve_s11_band curves_sp.s11_max_db    dB    "worst S11 from 2.40 to 2.48 GHz"
    curve_s22      curves_sp.s22_db        dB    "S22 at 2.44 GHz"
    curve_s12      curves_sp.s12_db        dB    "S12 at 2.44 GHz"
    curve_nf_code  curves_noise.trim_code  ""    "trim code taken by the noise deck"
    curve_nf       curves_noise.nf_db      dB    "noise figure at 2.44 GHz"
    curve_gain     curves_p1db.gain_db     dB    "small-signal gain at 2.44 GHz, -30 dBm"
    curve_ip1db    curves_p1db.ip1db_dbm   dBm   "input 1 dB compression point at 2.44 GHz"
    curve_code8    curves_trim.code8_ma    mA    "VDD_CORE current at code 8, tester's settings"
}

set text "include = \"signoff/lna.toml\"\n"
foreach bench $benches {
    append text "\n\[\[bench\]\]\nname = \"$bench\"\ndeck = \"sweeps/decks/$bench.sp\"\n"
}
foreach {name figure unit about} $rows {
    append text "\n\[\[spec\]\]\nname    = \"$name\"\nfigure  = \"$figure\"\nstretch = true\n"
    append text "unit    = \"$unit\"\nabout   = \"$about\"\n"
    if {[string match curves_trim.* $figure]} {
        append text "at      = {$tester}\n"
    }
}

proc fixed {value {digits 2}} {
    return [format "%.${digits}f" $value]
}

# One value of a row at a corner.
proc value {row corner} {
    set picked [record::pick $::values $row $corner]
    if {[llength $picked] != 1} {
        error "spec/values.csv holds [llength $picked] values of $row at $corner"
    }
    return [lindex $picked 0]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

foreach name $plots {
    file delete -force [file join $images $name.png]
}
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set command [list signoff sim $scratch {*}$benches --corner [join $corners ,] --samples 0 -j $jobs --out $out]
set run [record::sim $root [lrange $command 1 end] $out $log [list $scratch $text]]
dict with run {}

# ----------------------------------------------------------------------------
# Curves and run decks
# ----------------------------------------------------------------------------

set curves [dict create]
set settings [dict create]
set extracted {}
foreach corner $corners {
    foreach {bench file columns count} {
        curves_sp    sp_curves.txt   {frequency s11_db s21_db s22_db s12_db} 201
        curves_noise nf_curve.txt    {frequency nf_db}                       101
        curves_p1db  p1db_curve.txt  {pin_dbm gain_db pout_dbm}              14
        curves_trim  trim_curve.txt  {code core_ma}                          16
    } {
        if {[catch {
            set run [glob -types d [file join $out spec $bench $corner*]]
            if {[llength $run] != 1} {
                error "[llength $run] run folders"
            }
            set path [file join $run $file]
            dict set curves $bench $corner [dict create path $path \
                table [curve::read_wrdata $path $columns $count]]
            dict set settings $bench $corner [curve::corner_of [file join $run run.sp]]
            foreach cell [curve::extracted $run] {
                if {$cell ni $extracted} { lappend extracted $cell }
            }
            foreach cell {lna_core lna_bias} {
                if {$cell ni [curve::extracted $run]} {
                    error "$cell is not extracted in $run/cells.spice"
                }
            }
        } message]} {
            lappend problems "$bench at $corner: $message"
        }
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The curves must give the bench's own figures, and the transfer the code
# that the decks chose.

set rf_rows {}
set p1db_rows {}
set nearest [dict create]
foreach corner $corners {
    if {[catch {
        set sp [dict get $curves curves_sp $corner table]
        set figures [dict create nf_db [value curve_nf $corner] \
            s21_db [value curve_s21 $corner] s22_db [value curve_s22 $corner] s12_db [value curve_s12 $corner]]
        dict for {name figure} $figures {
            set bench [expr {$name eq "nf_db" ? "curves_noise" : "curves_sp"}]
            set drawn [curve::value_at [dict get $curves $bench $corner table] $carrier $name]
            if {abs($drawn - $figure) > 0.01} {
                lappend problems "$name at $corner: the bench gives $figure, its curve $drawn"
            }
        }
        set code [value curve_code $corner]
        if {[value curve_nf_code $corner] != $code} {
            lappend problems "the noise and S-parameter decks trimmed to different codes at $corner"
        }
        lappend rf_rows [list $corner [expr {int($code)}] [fixed [curve::value_at $sp $carrier s11_db]] \
            [fixed [value curve_s11_band $corner]] {*}[lmap name {s21_db s22_db s12_db nf_db} {
                fixed [dict get $figures $name]}]]

        set gain [value curve_gain $corner]
        set ip1db [value curve_ip1db $corner]
        lappend p1db_rows [list $corner [fixed $gain] [fixed $ip1db] [fixed [expr {$ip1db + $gain - 1}]]]

        set transfer [dict get $curves curves_trim $corner table]
        set best [expr {int([curve::nearest $transfer core_ma $target_ma])}]
        dict set nearest $corner $best
        if {$best != int($code)} {
            lappend problems "the transfer at $corner is nearest $target_ma mA at code $best, the decks trimmed to [expr {int($code)}]"
        }
    } message]} {
        lappend problems "figures at $corner: $message"
    }
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
# gnuplot reads the decks' wrdata files and skips their header line.

proc lines {bench using style} {
    global corners curves colours
    set entries {}
    foreach corner $corners {
        lappend entries "'[dict get $curves $bench $corner path]' skip 1 using $using with $style\
            lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    return [join $entries ", \\\n    "]
}

set made 0
if {![llength $problems]} {
    set script "set terminal pngcairo noenhanced size 640,400 font 'Sans,10' linewidth 1.5
set grid back lc rgb '#d0d0d0'
set key box opaque Left reverse
set border lw 0.7
set xlabel 'Frequency (GHz)'
set xrange \[1.5:3.5\]
set xtics 0.25
set object 1 rect from 2.40, graph 0 to 2.48, graph 1 fc rgb '#e6e6e6' fs solid 1.0 noborder behind
"
    foreach {name bench column label key} {
        rf_s11 curves_sp    2 {S11 (dB)}          {top right}
        rf_s21 curves_sp    3 {S21 (dB)}          {bottom left}
        rf_s22 curves_sp    4 {S22 (dB)}          {bottom right}
        rf_nf  curves_noise 2 {Noise figure (dB)} {top left}
    } {
        append script "
set output '$images/$name.png'
set ylabel '$label'
set key $key
plot keyentry with boxes fc rgb '#e6e6e6' fs solid 1.0 noborder title '2.40 to 2.48 GHz', \\
    [lines $bench (\$1/1e9):$column lines]
"
    }
    set points {}
    foreach corner $corners {
        set gain [value curve_gain $corner]
        lappend points "[value curve_ip1db $corner] [expr {$gain - 1}]"
    }
    set low [expr {$target_ma*0.95}]
    set high [expr {$target_ma*1.05}]
    append script "
unset object
set output '$images/rf_compression.png'
set xlabel 'Available input power (dBm)'
set ylabel 'Gain, output less input power (dB)'
set xrange \[-31:-3\]
set xtics 2
set key bottom left
plot [lines curves_p1db 1:2 {linespoints pt 7 ps 0.6}], \\
    '-' using 1:2 with points pt 6 ps 2 lc rgb '#808080' title 'input 1 dB point'
[join $points \n]
e

set output '$images/trim_transfer.png'
set xlabel 'Trim code'
set ylabel 'VDD_CORE current (mA)'
set xrange \[-0.5:15.5\]
set xtics 1
set key top left
set object 1 rect from graph 0, first $low to graph 1, first $high fc rgb '#e6e6e6' fs solid 1.0 noborder behind
plot keyentry with boxes fc rgb '#e6e6e6' fs solid 1.0 noborder title '[fixed $low 3] to [fixed $high 3] mA (5%)', \\
    $target_ma with lines dt 2 lc rgb '#808080' title 'target $target_ma mA', \\
    [lines curves_trim 1:2 {linespoints pt 7 ps 0.6}]
"
    record::write_text $folder/curves.gp $script
    if {[catch {exec gnuplot $folder/curves.gp 2>@1} message]} {
        lappend problems "gnuplot failed on $folder/curves.gp: [string trim $message]"
    }
    foreach name $plots {
        set path [file join $images $name.png]
        if {![file isfile $path] || [file size $path] > 60000} {
            lappend problems "$path is missing or larger than 60000 bytes"
        } else {
            incr made
        }
    }
}

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

proc section_table {header rows} {
    if {![llength $rows]} {
        return "No figures were read, see section 8."
    }
    return [record::table $header $rows]
}

set corner_rows {}
set trim_settings {}
foreach corner $corners {
    if {![dict exists $settings curves_sp $corner]} { continue }
    dict with settings curves_sp $corner {
        set passives [expr {$res eq "typical" ? "typical" : "$res res, $cap cap"}]
        lappend corner_rows [list $corner $process "$vdd V" "$vdd_core V" "$temp C" $passives]
    }
    if {[dict exists $settings curves_trim $corner]} {
        dict with settings curves_trim $corner {
            dict lappend trim_settings "$temp C, VDD $vdd V and VDD_CORE $vdd_core V" $corner
        }
    }
}

set trim_rows {}
if {[dict size $nearest] == [llength $corners]} {
    for {set code 0} {$code < 16} {incr code} {
        set row [list $code]
        foreach corner $corners {
            set current [fixed [lindex [dict get $curves curves_trim $corner table core_ma] $code] 3]
            if {$code == [dict get $nearest $corner]} {
                set current "**$current**"
            }
            lappend row $current
        }
        lappend trim_rows $row
    }
}
# A list in words: a, b and c
proc words {items} {
    return [join [lreplace $items end-1 end [join [lrange $items end-1 end] " and "]] ", "]
}

set trim_text [words [lmap {setting names} $trim_settings {set _ "$setting at [words $names]"}]]
set chosen [words [lmap {corner code} $nearest {
    set current [lindex [dict get $curves curves_trim $corner table core_ma] $code]
    format "code %d at %s (%+.2f%%)" $code $corner [expr {100*($current/$target_ma - 1)}]
}]]
set run_text [record::run_text $scratch "[join $command]" $status $seconds $log]

record::write_text $doc "# RF Curves of the LNA Macro

The figures and plots below describe the trimmed macro in its bench environment: a 50 ohm source and load, the off-chip gate coil Lg (6.6 nH, Q = 30) and the 1 nH RF_IN bond, and the package and ground model. Every figure comes from the extracted layout of lna_core, lna_bias and rf_pad (capacitance only), with the coils, the package and the control gates of lna_ctrl as schematics. The S-parameter, noise and compression decks first trim the part to the code whose VDD_CORE current is nearest 4.5 mA at 27 C and 1.8 V, as the benches do, and then return to the corner. The figures at 2.44 GHz are printed by the benches' own measurement scripts, and the plotted curves give the same figures within 0.01 dB.

This page and its plots were written by sweeps/datasheet_plots.tcl in the run of `make datasheet-plots` on $date, from one run of `signoff sim` (section 6).

## 1 Corners

The following table gives the corners as they stand in the decks that signoff wrote for the runs of curves_sp (the model includes, .temp and the vdd and vdd_core parameters of each run.sp).

[section_table {Corner Process VDD VDD_CORE Temperature Passives} $corner_rows]

## 2 Small-Signal Figures

The following table gives the S-parameters and the noise figure at 2.44 GHz, the worst S11 from 2.40 to 2.48 GHz, and the trim code that each corner took. S11 at 2.44 GHz is read from the curve, as no bench prints it. The other figures are the benches' own, from the run's spec/values.csv.

[section_table {Corner {Trim code} {S11 (dB)} {Worst S11 in band (dB)} {S21 (dB)} {S22 (dB)} {S12 (dB)} {NF (dB)}} $rf_rows]

The S-parameters are swept from 1.5 to 3.5 GHz in 10 MHz steps, with the band shaded in the plots.

!\[S11 against frequency\](img/rf_s11.png)

*Figure 1: S11 against frequency.*

!\[S21 against frequency\](img/rf_s21.png)

*Figure 2: S21 against frequency.*

!\[S22 against frequency\](img/rf_s22.png)

*Figure 3: S22 against frequency.*

## 3 Noise Figure

The noise figure is taken from .noise with the 50 ohm source held at 290 K, one analysis for each point from 1.5 to 3.5 GHz in 20 MHz steps. The load is noiseless.

!\[Noise figure against frequency\](img/rf_nf.png)

*Figure 4: Noise figure against frequency.*

## 4 Compression

A 2.44 GHz tone is stepped from -30 dBm in 2 dB steps of 16 periods, and each step is read over its last 10 periods. The gain is the output power into 50 ohm less the available input power. The following table gives the small-signal gain and the input 1 dB compression point at each corner, from spec/values.csv.

[section_table {Corner {Small-signal gain (dB)} {Input 1 dB point (dBm)} {Output power at that point (dBm)}} $p1db_rows]

!\[Gain against input power\](img/rf_compression.png)

*Figure 5: Gain against available input power at 2.44 GHz, with the input 1 dB point of each corner.*

## 5 Bias Trim

The VDD_CORE current is solved at every trim code at the tester's settings, without mismatch. The runs' decks read $trim_text. ss_hot and ss_cold differ only in temperature, which these settings replace, so their columns are equal. The following table gives the current at each code, with the code nearest 4.5 mA in bold.

[section_table [concat Code [lmap corner $corners {set _ "$corner (mA)"}]] $trim_rows]

The code nearest 4.5 mA is $chosen, the same codes that the decks of sections 2 to 4 took at those corners.

!\[VDD_CORE current against trim code\](img/trim_transfer.png)

*Figure 6: VDD_CORE current against trim code at 27 C and 1.8 V, with the 4.5 mA target and its 5% band.*

## 6 Run

The scratch configuration adds the four curve benches (decks in sweeps/decks) and one stretch row without a limit for each figure that the page quotes, so that signoff writes it into spec/values.csv. The row of the trim transfer carries the tester's settings ($tester), which signoff applies to curves_trim alone. $run_text

$table

The status of every row reads \"on the schematic\", and the netlist column of spec/values.csv \"schematic\", while the cells.spice of every run folder names [words $extracted] as extracted by Magic. The coils, coil_gate and lna_ctrl have no layout. No other bench of signoff/lna.toml was run, and no mismatch sample was drawn.

## 7 Sources and Changes

The verdicts are those of the table above. The curves, the S11 at 2.44 GHz and the current at each trim code are the decks' own wrdata files in the run folders, read by the project. The nearest trim code is the tester's rule applied to those currents. The project compares no figure with a limit here.

The earlier page was made from three signoff runs, with compression at tt alone and the transfer at tt, ss_cold and ff_cold, and its corner table came from the configuration. This page comes from one run, so compression is given at all four corners, the transfer at ss_hot as well, and the corners are read from the run decks. The figures that the earlier page also gave are unchanged.
[record::problems 8 $problems]"

puts "datasheet_plots.tcl: wrote $doc and $made plots in $images"
if {[llength $problems]} {
    foreach problem $problems {
        puts stderr "datasheet_plots.tcl: $problem"
    }
    exit 1
}
