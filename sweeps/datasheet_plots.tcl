# ----------------------------------------------------------------------------
# datasheet_plots.tcl : RF and trim curves of the extracted macro
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sweep_lib.tcl]
source [file join [file dirname [info script]] curve_lib.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set config   signoff/lna.toml
set out_root build/datasheet
set scratch  build/datasheet/lna_datasheet.toml
set doc      doc/rf_curves.md
set images   doc/img
set jobs     2

set rf_corners   {tt ss_hot ss_cold ff_cold}
set trim_corners {tt ss_cold ff_cold}
set p1db_corner  tt
set carrier      2.44e9
set band_low     2.40e9
set band_high    2.48e9
set target_ma    4.5
set band_pct     5

proc fail {message} {
    puts stderr "datasheet_plots.tcl: $message"
    exit 1
}

foreach {option value} $argv {
    switch -- $option {
        -jobs   { set jobs $value }
        default { fail "unknown option $option" }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
    fail "the core count must be 1 or 2"
}

# ----------------------------------------------------------------------------
# Benches, files and plots
# ----------------------------------------------------------------------------
# Each bench's deck writes one curve file. The rows are the grid of the deck,
# and the figures are those it prints from the shared measurement scripts.

set benches [dict create \
    curves_sp [dict create deck sweeps/decks/curves_sp.sp corners $rf_corners \
        file sp_curves.txt columns {frequency s11_db s21_db s22_db s12_db} rows 201 \
        figures {trim_code s21_db s11_max_db s22_db s12_db}] \
    curves_noise [dict create deck sweeps/decks/curves_noise.sp corners $rf_corners \
        file nf_curve.txt columns {frequency nf_db} rows 101 \
        figures {trim_code nf_db}] \
    curves_p1db [dict create deck sweeps/decks/curves_p1db.sp corners [list $p1db_corner] \
        file p1db_curve.txt columns {pin_dbm gain_db pout_dbm} rows 14 \
        figures {trim_code gain_db ip1db_dbm}] \
    curves_trim [dict create deck sweeps/decks/curves_trim.sp corners $trim_corners \
        file trim_curve.txt columns {code core_ma} rows 16 \
        figures {code8_ma}]]

set plots {rf_s11 rf_s21 rf_s22 rf_nf rf_compression trim_transfer}
set plot_limit 60000

set date [string trim [exec date]]
set command "make datasheet-plots"
set problems {}
set runs {}

# Writes the page with the failures and no figure, removes every plot of
# this run and stops.
proc stop_if_failed {} {
    global problems doc date command runs images plots
    if {![llength $problems]} { return }
    foreach name $plots {
        file delete -force [file join $images $name.png]
    }
    set text "# RF Curves of the LNA Macro

The run of `$command` on $date failed, so this page gives no figure and no plot from it. The failures are listed below.

"
    foreach problem $problems {
        append text "- [string map {\n { }} $problem]\n"
    }
    if {[llength $runs]} {
        append text "\nThe signoff runs that were made are given in the following table.\n\n[run_table]\n"
    }
    sweep::write_text $doc $text
    foreach problem $problems {
        puts stderr "datasheet_plots.tcl: $problem"
    }
    puts stderr "datasheet_plots.tcl: wrote the failures into $doc"
    exit 1
}

proc run_table {} {
    global runs
    set rows {}
    foreach run $runs {
        set netlists [dict get $run netlists]
        if {$netlists eq ""} { set netlists "not printed" }
        set settings [lmap {option value} [dict get $run settings] {set value}]
        if {![llength $settings]} { set settings [list "those of the corner"] }
        lappend rows [list [join [dict get $run benches] {, }] [join [dict get $run corners] {, }] \
            [join $settings {, }] [dict get $run status] [format "%.0f s" [dict get $run seconds]] $netlists]
    }
    return [sweep::table {Benches Corners Settings {signoff exit} {Wall time} Netlists} $rows]
}

# An error anywhere below is a failure of the run, written into the page.
proc guarded {script} {
    if {[catch {uplevel 1 $script} message]} {
        lappend ::problems $message
        stop_if_failed
    }
}

# The old plots and page go first, so that none outlives a failed or
# stopped run.
foreach name $plots {
    file delete -force [file join $images $name.png]
}
sweep::write_text $doc "# RF Curves of the LNA Macro

The run of `$command` on $date did not finish, so this page gives no figure and no plot from it.
"

# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------

guarded {
    set locked [sweep::configuration $config]
    set locked_corners {}
    foreach corner [dict get $locked corner] {
        lappend locked_corners [dict get $corner name]
    }
    set locked_benches {}
    foreach bench [dict get $locked bench] {
        lappend locked_benches [dict get $bench name]
    }

    set lines [list \
        "# [string repeat - 76]" \
        "# [file tail $scratch] : datasheet curves, written by sweeps/datasheet_plots.tcl" \
        "# [string repeat - 76]" \
        "" \
        "include = \"$config\""]
    dict for {name bench} $benches {
        if {$name in $locked_benches} {
            error "$name is a bench of $config already"
        }
        foreach corner [dict get $bench corners] {
            if {$corner ni $locked_corners} {
                error "$config has no corner $corner"
            }
        }
        lappend lines "" {[[bench]]} "name = \"$name\"" "deck = \"[dict get $bench deck]\""
    }
    file delete -force $out_root
    file mkdir $out_root
    set validated [sweep::write_configuration $scratch $lines]
    puts "datasheet_plots.tcl: $validated"
    set corner_records [dict get [sweep::configuration $scratch] corner]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Benches that share their corners share one signoff run.

# The trim transfer is solved at the tester's settings, which replace the
# temperature and supplies of each corner.

set tester_settings {--at temp=27 --at vdd=1.8 --at vdd_core=1.8}
set groups [list \
    [list {curves_sp curves_noise} $rf_corners rf {}] \
    [list {curves_trim} $trim_corners trim $tester_settings] \
    [list {curves_p1db} [list $p1db_corner] p1db {}]]

foreach group $groups {
    lassign $group names corners folder settings
    set out [file join $out_root $folder]
    set output $out.out
    set arguments [list sim $scratch {*}$names --corner [join $corners ,] {*}$settings -j $jobs --out $out]
    puts "datasheet_plots.tcl: signoff [join $arguments]"
    guarded {
        lassign [sweep::run_signoff $arguments $output] status seconds
        set printed [sweep::read_output $output]
    }
    puts "datasheet_plots.tcl: exit $status after [format %.0f $seconds] s"
    lappend runs [dict create benches $names corners $corners settings $settings out $out status $status \
        seconds $seconds netlists [dict get $printed netlists] command "signoff [join $arguments]"]

    if {$status != 0} {
        lappend problems "signoff [join $arguments] exited with $status, see $output"
    }
    foreach line [concat [dict get $printed failures] [dict get $printed unread]] {
        lappend problems "$output: $line"
    }

    # lna_core and lna_bias must not be among the schematics
    set netlists [dict get $printed netlists]
    if {$netlists ne "Extracted netlists" &&
            !([regexp {^Schematic of (.*)$} $netlists -> cells] &&
              ![regexp {\m(lna_core|lna_bias)\M} $cells])} {
        lappend problems "$output: lna_core and lna_bias were not both extracted ($netlists)"
    }
}
stop_if_failed

# ----------------------------------------------------------------------------
# Curves and figures
# ----------------------------------------------------------------------------

# A run under --at has its settings after the corner in its folder name.
proc run_folder {bench corner} {
    global out_root
    set found {}
    foreach folder {rf trim p1db} {
        set parent [file join $out_root $folder spec $bench]
        lappend found {*}[glob -nocomplain -types d -directory $parent $corner ${corner}_temp_*]
    }
    if {[llength $found] != 1} {
        error "[llength $found] run folders of $bench at $corner"
    }
    return [lindex $found 0]
}

set curves  [dict create]
set figures [dict create]
dict for {name bench} $benches {
    foreach corner [dict get $bench corners] {
        if {[catch {
            set folder [run_folder $name $corner]
            set printed [sweep::read_figures [file join $folder run.log] [dict get $bench figures]]
            foreach figure [dict get $bench figures] {
                if {![dict exists $printed $figure]} {
                    error "$folder/run.log prints no $figure"
                }
            }
            dict set figures $name $corner $printed
            dict set curves $name $corner [curve::read_wrdata [file join $folder [dict get $bench file]] \
                [dict get $bench columns] [dict get $bench rows]]
        } message]} {
            lappend problems "$name at $corner: $message"
        }
    }
}
stop_if_failed

# The figures printed by the shared scripts must be those of the curves.
proc agree {what printed picked tolerance} {
    if {abs($printed - $picked) > $tolerance} {
        lappend ::problems "$what: printed $printed, the curve gives $picked"
    }
}

set results [dict create]
guarded {
    foreach corner $rf_corners {
        set sp [dict get $curves curves_sp $corner]
        set printed [dict get $figures curves_sp $corner]
        foreach name {s21_db s22_db s12_db} {
            set value [curve::value_at $sp $carrier $name]
            agree "$name at $corner" [dict get $printed $name] $value 0.01
            dict set results $corner $name $value
        }
        dict set results $corner s11_db [curve::value_at $sp $carrier s11_db]
        lassign [curve::worst_between $sp $band_low $band_high s11_db greatest] worst where
        agree "worst S11 in band at $corner" [dict get $printed s11_max_db] $worst 0.01
        dict set results $corner s11_max_db $worst
        dict set results $corner s11_max_at $where
        dict set results $corner trim_code [dict get $printed trim_code]

        set noise [dict get $curves curves_noise $corner]
        set value [curve::value_at $noise $carrier nf_db]
        agree "NF at $corner" [dict get $figures curves_noise $corner nf_db] $value 0.01
        dict set results $corner nf_db $value
        if {[dict get $figures curves_noise $corner trim_code] != [dict get $printed trim_code]} {
            lappend problems "the noise and sp decks trimmed to different codes at $corner"
        }
    }

    set p1db [dict get $curves curves_p1db $p1db_corner]
    set p1db_figures [dict get $figures curves_p1db $p1db_corner]
    set small_signal [lindex [dict get $p1db gain_db] 0]
    agree "small-signal gain at $p1db_corner" [dict get $p1db_figures gain_db] $small_signal 0.01
    set ip1db [dict get $p1db_figures ip1db_dbm]
    set pins [dict get $p1db pin_dbm]
    if {$ip1db <= [lindex $pins 0] || $ip1db >= [lindex $pins end]} {
        lappend problems "the 1 dB point $ip1db dBm lies outside the power steps"
    }

    # The tester's rule on the transfer must give the code that the decks chose.
    foreach corner $trim_corners {
        set transfer [dict get $curves curves_trim $corner]
        set codes {}
        foreach code [dict get $transfer code] {
            lappend codes [expr {int($code)}]
        }
        if {$codes ne {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} {
            error "trim transfer at $corner holds codes $codes"
        }
        foreach current [dict get $transfer core_ma] {
            if {$current <= 0} {
                error "trim transfer at $corner has a current of $current mA"
            }
        }
        set nearest [expr {int([curve::nearest $transfer core_ma $target_ma])}]
        dict set results $corner nearest_code $nearest
        dict set results $corner nearest_ma [lindex [dict get $transfer core_ma] $nearest]
        if {[dict exists $figures curves_sp $corner] && $nearest != [dict get $figures curves_sp $corner trim_code]} {
            lappend problems "the transfer at $corner is nearest 4.5 mA at code $nearest, the sp deck trimmed to [dict get $figures curves_sp $corner trim_code]"
        }
    }
}
stop_if_failed

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

set plot_dir [file join $out_root plot]
file mkdir $plot_dir
set colours [dict create tt "#000000" ss_hot "#c0392b" ss_cold "#1f5fbf" ff_cold "#1e8449"]

guarded {
    # data in GHz and mA, one file for each bench and corner
    dict for {name by_corner} $curves {
        dict for {corner table} $by_corner {
            set columns [dict keys $table]
            set lines {}
            set count [llength [dict get $table [lindex $columns 0]]]
            for {set index 0} {$index < $count} {incr index} {
                set row {}
                foreach column $columns {
                    set value [lindex [dict get $table $column] $index]
                    if {$column eq "frequency"} { set value [expr {$value/1e9}] }
                    lappend row $value
                }
                lappend lines [join $row " "]
            }
            sweep::write_text [file join $plot_dir ${name}_$corner.dat] "[join $lines \n]\n"
        }
    }

    set band_ghz [list [expr {$band_low/1e9}] [expr {$band_high/1e9}]]
    set target_low [expr {$target_ma*(1 - $band_pct/100.0)}]
    set target_high [expr {$target_ma*(1 + $band_pct/100.0)}]

    set script "set terminal pngcairo noenhanced size 640,400 font 'Sans,10' linewidth 1.5
set grid back lc rgb '#d0d0d0'
set key box opaque Left reverse
set border lw 0.7
"
    # S-parameters and noise figure
    foreach {name bench column ylabel key} {
        rf_s11 curves_sp    2 {S11 (dB)}            {top right}
        rf_s21 curves_sp    3 {S21 (dB)}            {bottom left}
        rf_s22 curves_sp    4 {S22 (dB)}            {bottom right}
        rf_nf  curves_noise 2 {Noise figure (dB)}   {top left}
    } {
        append script "
set output '[file join $images $name.png]'
set xlabel 'Frequency (GHz)'
set ylabel '$ylabel'
set xrange \[1.5:3.5\]
set autoscale y
set xtics 0.25
set key $key
unset object
set object 1 rect from [lindex $band_ghz 0], graph 0 to [lindex $band_ghz 1], graph 1 fc rgb '#e6e6e6' fs solid 1.0 noborder behind
plot keyentry with boxes fc rgb '#e6e6e6' fs solid 1.0 noborder title '2.40 to 2.48 GHz', \\
"
        set entries {}
        foreach corner $rf_corners {
            lappend entries "     '[file join $plot_dir ${bench}_$corner.dat]' using 1:$column with lines lc rgb '[dict get $colours $corner]' title '$corner'"
        }
        append script "[join $entries ", \\\n"]\n"
    }

    # compression at the typical corner
    set p1db_gain [expr {$small_signal - 1}]
    append script "
set output '[file join $images rf_compression.png]'
set xlabel 'Available input power (dBm)'
set ylabel 'Gain, output less input power (dB)'
set xrange \[-31:-3\]
set autoscale y
set xtics 2
set key bottom left
unset object
unset arrow
set arrow 1 from [format %.3f $ip1db], graph 0 to [format %.3f $ip1db], graph 1 nohead dt 2 lc rgb '#808080'
set label 1 'input 1 dB point [format %.2f $ip1db] dBm' at [format %.3f $ip1db], graph 0.45 right offset -0.8,0
plot '[file join $plot_dir curves_p1db_$p1db_corner.dat]' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '[dict get $colours $p1db_corner]' title '$p1db_corner, 2.44 GHz', \\
     [format %.4f $p1db_gain] with lines dt 3 lc rgb '#808080' title 'small-signal gain less 1 dB', \\
     '-' using 1:2 with points pt 6 ps 2 lc rgb '#c0392b' title '1 dB point'
[format %.4f $ip1db] [format %.4f $p1db_gain]
e
unset label
unset arrow
"

    # trim transfer
    append script "
set output '[file join $images trim_transfer.png]'
set xlabel 'Trim code'
set ylabel 'VDD_CORE current (mA)'
set xrange \[-0.5:15.5\]
set autoscale y
set xtics 1
set key top left
unset object
set object 1 rect from graph 0, first $target_low to graph 1, first $target_high fc rgb '#e6e6e6' fs solid 1.0 noborder behind
plot keyentry with boxes fc rgb '#e6e6e6' fs solid 1.0 noborder title '[format %.3f $target_low] to [format %.3f $target_high] mA ($band_pct%)', \\
     $target_ma with lines dt 2 lc rgb '#808080' title 'target $target_ma mA', \\
"
    set entries {}
    foreach corner $trim_corners {
        lappend entries "     '[file join $plot_dir curves_trim_$corner.dat]' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    append script "[join $entries ", \\\n"]\n"

    set script_path [file join $plot_dir curves.gp]
    sweep::write_text $script_path $script
    if {[catch {exec gnuplot $script_path 2>@1} message]} {
        error "gnuplot failed on $script_path: [string trim $message]"
    }

    foreach name $plots {
        set path [file join $images $name.png]
        if {![file isfile $path]} {
            error "gnuplot wrote no $path"
        }
        set handle [open $path rb]
        set signature [read $handle 8]
        close $handle
        if {$signature ne "\x89PNG\r\n\x1a\n"} {
            error "$path is not a PNG"
        }
        if {[file size $path] > $plot_limit} {
            error "$path is [file size $path] bytes, above $plot_limit"
        }
    }
}
stop_if_failed

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

proc fixed {value digits} {
    return [format "%.${digits}f" $value]
}

guarded {
    set corner_rows {}
    foreach record $corner_records {
        set name [dict get $record name]
        if {$name ni $rf_corners} { continue }
        set passives [expr {[dict exists $record res] ? "[dict get $record res] res, [dict get $record cap] cap" : "typical"}]
        lappend corner_rows [list $name [dict get $record process] "[dict get $record vdd] V" \
            "[dict get $record params vdd_core] V" "[dict get $record temp] C" $passives]
    }

    set rf_rows {}
    foreach corner $rf_corners {
        set result [dict get $results $corner]
        lappend rf_rows [list $corner [expr {int([dict get $result trim_code])}] \
            [fixed [dict get $result s11_db] 2] [fixed [dict get $result s11_max_db] 2] \
            [fixed [dict get $result s21_db] 2] [fixed [dict get $result s22_db] 2] \
            [fixed [dict get $result s12_db] 2] [fixed [dict get $result nf_db] 2]]
    }

    set trim_rows {}
    for {set code 0} {$code < 16} {incr code} {
        set row [list $code]
        foreach corner $trim_corners {
            set current [fixed [lindex [dict get $curves curves_trim $corner core_ma] $code] 3]
            if {$code == [dict get $results $corner nearest_code]} {
                set current "**$current**"
            }
            lappend row $current
        }
        lappend trim_rows $row
    }
    set trim_header [list Code]
    foreach corner $trim_corners {
        lappend trim_header "$corner (mA)"
    }
    set chosen {}
    foreach corner $trim_corners {
        set error_pct [expr {100.0*([dict get $results $corner nearest_ma]/$target_ma - 1)}]
        lappend chosen "code [dict get $results $corner nearest_code] at $corner ([format %+.2f $error_pct]%)"
    }
    set chosen_text "[join [lrange $chosen 0 end-1] {, }] and [lindex $chosen end]"

    set p1db_rows [list [list $p1db_corner [fixed $small_signal 2] [fixed $ip1db 2] \
        [fixed [expr {$ip1db + $small_signal - 1}] 2]]]

    set text "# RF Curves of the LNA Macro

The figures and plots below describe the trimmed macro in its bench environment: a 50 ohm source and load, the off-chip gate coil Lg (6.6 nH, Q = 30) and the 1 nH RF_IN bond, and the package and ground model. Every figure comes from the extracted layout of lna_core, lna_bias and rf_pad (capacitance only), with the coils, the package and the control gates of lna_ctrl as schematics. The S-parameter, noise and compression decks first trim the part to the code whose VDD_CORE current is nearest 4.5 mA at 27 C and 1.8 V, as the benches do, and then return to the corner. The figures at 2.44 GHz are computed by the benches' own measurement scripts and agree with the plotted curves within 0.01 dB.

This page and its plots were written by sweeps/datasheet_plots.tcl in the run of `$command` on $date.

## 1 Corners

The corners are those of the specification, given in the following table.

[sweep::table {Corner Process VDD VDD_CORE Temperature Passives} $corner_rows]

## 2 Small-Signal Figures

The following table gives the S-parameters and the noise figure at 2.44 GHz, the worst S11 from 2.40 to 2.48 GHz, and the trim code that each corner took.

[sweep::table {Corner {Trim code} {S11 (dB)} {Worst S11 in band (dB)} {S21 (dB)} {S22 (dB)} {S12 (dB)} {NF (dB)}} $rf_rows]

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

A 2.44 GHz tone is stepped from -30 dBm in 2 dB steps of 16 periods, and each step is read over its last 10 periods. The gain is the output power into 50 ohm less the available input power. The following table gives the small-signal gain and the input 1 dB compression point at $p1db_corner.

[sweep::table {Corner {Small-signal gain (dB)} {Input 1 dB point (dBm)} {Output power at that point (dBm)}} $p1db_rows]

!\[Gain against input power\](img/rf_compression.png)

*Figure 5: Gain against available input power at $p1db_corner, 2.44 GHz.*

## 5 Bias Trim

The VDD_CORE current is solved at every trim code with both supplies at 1.8 V and 27 C, at one corner of each process and without mismatch. The following table gives the current at each code, with the code nearest 4.5 mA in bold.

[sweep::table $trim_header $trim_rows]

The code nearest 4.5 mA is $chosen_text, the same codes that the decks of sections 2 to 4 took at those corners.

!\[VDD_CORE current against trim code\](img/trim_transfer.png)

*Figure 6: VDD_CORE current against trim code at 27 C and 1.8 V, with the 4.5 mA target and its 5% band.*

## 6 Runs

The runs were made with `signoff sim` on the scratch configuration $scratch, which includes $config and adds the four curve benches (decks in sweeps/decks). Each run is given in the following table with the netlists that signoff reported.

[run_table]
"

}

sweep::write_text $doc $text
puts "datasheet_plots.tcl: wrote $doc and [llength $plots] plots in $images"
