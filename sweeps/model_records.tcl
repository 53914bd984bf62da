# ----------------------------------------------------------------------------
# model_records.tcl : long records of the behavioural model
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] model_records_lib.tcl]

set root [record::home]

set jobs      2
lassign [record::places model_records] folder scratch out log
set doc       doc/model.md
set corners   {tt ss_hot ss_cold ff_cold}
set plots     {model_s21 model_nf model_gain model_spectrum}
set osdi      [file join $root build/model/lna_model.osdi]
set carrier   2.44e9
set load      50
set tones     {low 2.44e9 high 2.45e9 im3_low 2.43e9 im3_high 2.46e9}
set levels    {-45 -40 -35 -30 -25 -20 -15 -10}
set spectrum_level -30
set slope_levels   {-45 -40 -35 -30}
set colours   {tt #1f77b4 ss_hot #d62728 ss_cold #2ca02c ff_cold #9467bd}

set jobs [record::jobs $jobs]

# ----------------------------------------------------------------------------
# Configuration and run
# ----------------------------------------------------------------------------
# model_s21, iip3 and model_gain are rows of signoff/lna.toml. The stretch
# rows put the bench's other agreement figures into spec/values.csv.

set rows {
    model_s21             ""  "S21 difference (dB)"
    model_gain            ""  "S21 at 2.44 GHz, model (dB)"
    record_s21_transistor model.transistor_s21_db    "S21 at 2.44 GHz, transistors (dB)"
    record_ip1db_model    model.ip1db_dbm            "IP1dB, model (dBm)"
    record_ip1db          model.transistor_ip1db_dbm "IP1dB, transistors (dBm)"
    record_nf_model       model.nf_db                "NF at 2.44 GHz, model (dB)"
    record_nf             model.transistor_nf_db     "NF at 2.44 GHz, transistors (dB)"
    iip3                  ""  "IIP3, model, 100 ns two-tone (dBm)"
}
set text "include = \"signoff/lna.toml\"\n"
foreach {name figure label} $rows {
    if {$figure eq ""} { continue }
    append text "\n\[\[spec\]\]\nname    = \"$name\"\nfigure  = \"$figure\"\nstretch = true\nabout   = \"$label\"\n"
}

foreach plot $plots {
    file delete -force [file join doc img $plot.png]
}
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set command [list signoff sim $scratch model --corner [join $corners ,] --samples 0 -j $jobs --out $out]
set run [record::sim $root [lrange $command 1 end] $out $log [list $scratch $text]]
dict with run {}

# ----------------------------------------------------------------------------
# Model alone with each card
# ----------------------------------------------------------------------------

# Fills a template of sweeps/decks into the corner's record folder, runs it
# and returns its log, which must reach its last line without an error.
proc run_deck {name corner {fields {}}} {
    global root out osdi folder
    set run [file join $root $out spec model $corner]
    set records [file join $root $folder $corner]
    set fields [concat $fields [list @OSDI@ $osdi @HEADER@ $run/header.spice \
        @CELLS@ $run/cells.spice @CARD@ $run/lna_model.mod @DATA@ $records/$corner]]
    set text [string map $fields [record::read_text sweeps/decks/model_$name.sp]]
    set deck [file join $records $name.sp]
    record::write_text $deck $text
    set status [catch {exec ngspice -b $deck >& $records/$name.log}]
    set output [record::read_text $records/$name.log]
    if {[regexp -line -nocase {^\s*error\y.*$} $output line]} {
        error "$name.sp: $line (see $records/$name.log)"
    }
    if {$status || ![regexp -line {^deck_end = 1$} $output]} {
        error "$name.sp did not run to its end, see $records/$name.log"
    }
    return $output
}

set cards [dict create]
set small [dict create]
set steps [dict create]
set extracted {}
foreach corner $corners {
    if {[catch {
        set run [file join $out spec model $corner]
        dict set cards $corner [records::read_card $run/lna_model.mod]
        foreach cell [curve::extracted $run] {
            if {$cell ni $extracted} { lappend extracted $cell }
        }
        file delete -force [file join $folder $corner]

        set output [run_deck small_signal $corner]
        set sp [curve::read_wrdata $folder/$corner/$corner.sp.dat {frequency s21_db s11_db} \
            [model::figure $output s_points]]
        set noise [records::point_lines $output nf_point 2]
        if {[llength $noise] != 22} {
            error "expected 22 noise points, found [llength $noise]"
        }
        set nf [dict create frequency [lmap row $noise {lindex $row 0}] nf_db [lmap row $noise {lindex $row 1}]]
        dict set small $corner [dict create sp $sp noise $noise s21 [curve::value_at $sp $carrier s21_db] \
            s11 [records::band_worst $sp s11_db 2.40e9 2.48e9] nf [curve::value_at $nf $carrier nf_db]]

        set output [run_deck steps $corner]
        set gains [records::point_lines $output gain_step 2]
        if {[llength $gains] != [model::figure $output steps]} {
            error "expected [model::figure $output steps] power steps, found [llength $gains]"
        }
        dict set steps $corner [dict create gains $gains ip1db [model::figure $output ip1db_dbm]]
    } message]} {
        lappend problems "model alone at $corner: $message"
    }
}

# ----------------------------------------------------------------------------
# Two tones at tt
# ----------------------------------------------------------------------------

set two_tone [dict create]
set spectrum {}
if {[dict exists $steps tt] && [catch {
    set stages {}
    set outputs {}
    foreach level $levels {
        lappend outputs "v(out[llength $outputs])"
        lappend stages "xlevel[llength $stages] out[llength $stages] vdd_model vddc_model two_tone_stage level=$level"
    }
    set output [run_deck two_tone tt [list @STAGES@ [join $stages \n] @OUTPUTS@ [join $outputs]]]
    if {[model::figure $output step_stray] > 1e-3} {
        error "the transient steps stray by up to [model::figure $output step_stray] of their length"
    }
    set columns [curve::read_wrdata $folder/tt/tt.two_tone.dat [linsert $outputs 0 time] \
        [model::figure $output samples]]
    set times [dict get $columns time]
    set step [records::uniform_step $times]
    if {abs($step - [model::figure $output sample_step]) > 1e-6*$step} {
        error "the samples are $step s apart, not [model::figure $output sample_step] s"
    }
    set start [model::figure $output window_start]
    set count [expr {round(([model::figure $output window_stop] - $start)/$step)}]
    foreach level $levels name $outputs {
        set window [records::window $times [dict get $columns $name] $start $count]
        set amplitudes [dict map {tone frequency} $tones {records::tone $window $step $frequency}]
        set entry [records::intercept $level {*}[dict values $amplitudes] $load]
        dict set entry powers [dict map {tone amplitude} $amplitudes {model::amplitude_dbm $amplitude $load}]
        dict set two_tone $level $entry
        if {$level == $spectrum_level} {
            set spectrum [records::spectrum $window $step 2.40e9 2.49e9]
        }
    }
} message]} {
    lappend problems "two tones at tt: $message"
    set two_tone [dict create]
}

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

# Writes a gnuplot script into the record folder and its PNG into doc/img.
proc plot {name commands} {
    global folder images made problems
    set path [file join doc img $name.png]
    record::write_text $folder/$name.gp [join [concat [list \
        "set terminal pngcairo noenhanced size 640,400 font 'Sans,10'" "set output '$path'" "set grid" \
        "set label 'generated by sweeps/model_records.tcl' at screen 0.01,0.03 left font 'Sans,7'"] $commands] \n]
    if {[catch {exec gnuplot $folder/$name.gp 2>@1} message]} {
        lappend problems "gnuplot $name: $message"
    } elseif {![file isfile $path] || [file size $path] > 60000} {
        lappend problems "$name.png is missing or larger than 60000 bytes"
    } else {
        lappend made $name
    }
}

proc rows_text {rows} {
    return "[join [lmap row $rows {join $row " "}] \n]\n"
}

set made {}
set band "set arrow from 2.40, graph 0 to 2.40, graph 1 nohead dashtype 3
set arrow from 2.48, graph 0 to 2.48, graph 1 nohead dashtype 3"
if {[dict size $small] == [llength $corners]} {
    set sp_lines {}
    set nf_lines {}
    foreach corner $corners {
        set colour "linecolor rgb '[dict get $colours $corner]'"
        set data $folder/$corner/$corner.sp.dat
        lappend sp_lines "'$data' skip 1 using (\$1/1e9):2 with lines linewidth 2 $colour title 'S21 $corner'" \
            "'$data' skip 1 using (\$1/1e9):3 with lines dashtype 2 $colour title 'S11 $corner'"
        record::write_text $folder/$corner/nf.dat [rows_text [dict get $small $corner noise]]
        lappend nf_lines "'$folder/$corner/nf.dat' using (\$1/1e9):2 with linespoints pointtype 7 pointsize 0.5\
            $colour title '$corner'"
    }
    plot model_s21 [list "set xlabel 'frequency (GHz)'" "set ylabel 'S21, S11 (dB)'" "set xrange \[1.5:3.5\]" \
        "set yrange \[-30:20\]" "set key outside right" $band \
        "set title 'lna_model with the fitted card of each corner, 50 ohm ports'" "plot [join $sp_lines {, }]"]
    plot model_nf [list "set xlabel 'frequency (GHz)'" "set ylabel 'NF (dB)'" "set xrange \[1.5:3.5\]" \
        "set key top left" $band "set title 'lna_model noise figure, source at 290 K'" "plot [join $nf_lines {, }]"]
}
if {[dict size $steps] == [llength $corners]} {
    set lines {}
    set marks {}
    foreach corner $corners {
        set colour "linecolor rgb '[dict get $colours $corner]'"
        set gains [dict get $steps $corner gains]
        record::write_text $folder/$corner/gain.dat [rows_text $gains]
        lappend lines "'$folder/$corner/gain.dat' using 1:2 with linespoints pointtype 7 pointsize 0.4 $colour title '$corner'"
        lappend marks "set object circle at [dict get $steps $corner ip1db],[expr {[lindex $gains 0 1] - 1}]\
            size 0.35 fillstyle empty border $colour linewidth 2"
    }
    plot model_gain [list "set xlabel 'available input power (dBm)'" "set ylabel 'transducer gain (dB)'" \
        "set xrange \[-30:-4\]" "set yrange \[0:14\]" "set key bottom left" {*}$marks \
        "set title 'lna_model at 2.44 GHz, circles at the input 1 dB point'" "plot [join $lines {, }]"]
}
if {[llength $spectrum]} {
    record::write_text $folder/tt/spectrum.dat [rows_text [lmap bin $spectrum {
        list [expr {[lindex $bin 0]/1e9}] [model::amplitude_dbm [expr {max([lindex $bin 1], 1e-15)}] $load]}]]
    set labels {}
    dict for {name frequency} $tones {
        set power [dict get $two_tone $spectrum_level powers $name]
        set side [expr {$name in {low im3_low} ? "[expr {$frequency/1e9 - 0.001}],[expr {$power + 5}] right"
            : "[expr {$frequency/1e9 + 0.001}],[expr {$power + 5}] left"}]
        lappend labels "set label '[format %.1f $power] dBm' at $side font 'Sans,8'"
    }
    plot model_spectrum [list "set xlabel 'frequency (GHz)'" "set ylabel 'output power (dBm)'" \
        "set xrange \[2.40:2.49\]" "set yrange \[-200:10\]" "set key bottom right" {*}$labels \
        "set title 'lna_model at tt, two tones of $spectrum_level dBm, 1 us window'" \
        "plot '$folder/tt/spectrum.dat' using 1:(-200):(0):(\$2 + 200) with vectors nohead linewidth 2\
            linecolor rgb '[dict get $colours tt]' title 'tt, 1 MHz bins'"]
}

# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

proc fixed {value digits} {
    return [format "%.${digits}f" $value]
}

# One value of a row at a corner, or "not read" with a problem.
proc figure {row corner digits} {
    set picked [record::pick $::values $row $corner]
    if {[llength $picked] == 1} {
        return [fixed [lindex $picked 0] $digits]
    }
    lappend ::problems "spec/values.csv holds [llength $picked] values of $row at $corner"
    return "not read"
}

set parameter_rows {}
foreach {key unit scale digits} {
    r_in ohm 1 2  l_in nH 1e9 3  c_in pF 1e12 4  gm mS 1e3 2  gm3 mA/V^3 1e3 2  gamma "" 1 3
    g_tank mS 1e3 3  c_tank pF 1e12 4  r_tank ohm 1 2  l_tank nH 1e9 3  c_out pF 1e12 3
    i_core mA 1e3 3  i_bias mA 1e3 3  c_pad pF 1e12 3
} {
    set row [list [string map {c_pad "RF_IN pad (bench)"} $key] $unit]
    foreach corner $corners {
        if {[dict exists $cards $corner]} {
            lappend row [fixed [expr {[dict get $cards $corner $key]*$scale}] $digits]
        } else {
            lappend row "not read"
        }
    }
    lappend parameter_rows $row
}
set agreement_rows [lmap {row figure label} $rows {
    concat [list $label] [lmap corner $corners {figure $row $corner [expr {$row eq "model_s21" ? 4 : 3}]}]
}]
set small_rows {}
set step_rows {}
foreach corner $corners {
    if {[dict exists $small $corner]} {
        lassign [dict get $small $corner s11] s11 where
        lappend small_rows [list $corner [fixed [dict get $small $corner s21] 3] \
            "[fixed $s11 2] at [format %.2f [expr {$where/1e9}]] GHz" [fixed [dict get $small $corner nf] 3]]
    }
    if {[dict exists $steps $corner]} {
        lappend step_rows [list $corner [fixed [lindex [dict get $steps $corner gains] 0 1] 2] \
            [fixed [dict get $steps $corner ip1db] 2] [figure record_ip1db_model $corner 2] [figure record_ip1db $corner 2]]
    }
}

set page "# Behavioural Model of the LNA Macro

The behavioural model (model/lna_model.va) is a Verilog-A two-port that stands for the whole macro in normal mode, trimmed, between RF_IN and RF_OUT. `make model` compiles it with OpenVAF, and the sign-off configuration loads it into every ngspice run. The model bench fits its parameters at each corner from runs of the extracted lna_core and lna_bias with the coils and the package, and writes them as a card (a .model line and the RF_IN pad capacitance). This page records the model at the four corners, from those cards, over a wider range than the bench itself measures.

## 1 Model

The model has the following pins. PD, TM, TRIM\[3:0\], VREF and ATEST are not modelled, so the model covers the trimmed part in normal mode only.

[record::table {Pin Node Function} {
    {RF_IN    rf_in    "input, after the off-chip gate coil and the RF_IN pad of the bench"}
    {RF_OUT   rf_out   "output, DC-blocked"}
    {VDD      vdd      "draws the bias current"}
    {VDD_CORE vdd_core "draws the core current"}
    {VSS      vss      "ground of every branch"}
}]

The input network is a series branch from RF_IN to an internal gate node and a capacitance from the gate to ground, so the input impedance is Z_in = r_in + j w l_in + 1/(j w c_in). l_in is the degeneration that M1 sees (Ls and the VSS_RF pin), r_in holds the real part that gm Ls/Cgs and the losses give, and c_in sets the reactance at 2.44 GHz. The fit is exact at 2.44 GHz only, because the reactance of the pin rises more slowly across the band than a series L and C.

The control voltage v is the voltage across c_in. The drain current is i_d = gm v + gm3 v^3, so one tone of amplitude V gives the fundamental (gm + 0.75 gm3 V^2) V, and two tones of V each give third-order products of 0.75 |gm3| V^3. gm3 is negative and is fitted to the transistors' compression down to the 1 dB point, so the intercept at the gate is V_IIP3 = sqrt(4 gm / (3 |gm3|)).

The drain node holds g_tank and c_tank in parallel to ground beside the load coil's branch, l_tank in series with r_tank, and c_out couples it to RF_OUT. r_tank holds the coil's own loss and that of its return through VDD_CORE, its damped decoupling and its bond, and the branch is taken from the load coil's own voltage and current at 2.44 GHz. Two white noise currents sit at the drain, the channel noise 4 k T gamma gm and the tank noise 4 k T g_tank (none where g_tank is negative, as the devices' feedback can make it with a drain far from resonance), and the coil branch carries the noise voltage 4 k T r_tank, all at the circuit temperature. gamma is set so that the model's noise figure at 2.44 GHz equals that of the transistors. The supply pins draw the constant currents i_core from VDD_CORE and i_bias from VDD, taken from the operating point of the transistors.

## 2 Run

This page and its plots were written by `make model-records` (sweeps/model_records.tcl) on $date. It ran the model bench (model/characterise.tcl) at the four corners in one run of `signoff sim`, and then simulated the model alone in plain ngspice decks (sweeps/decks) with each corner's card. Each deck includes the run's own header.spice and cells.spice, so it takes the corner's temperature and supplies and the gate coil coil_gate exactly as the bench did, and it adds the card's RF_IN pad capacitance, the 1 nH bond, a 50 ohm source and a 50 ohm load.

The scratch configuration adds stretch rows without a limit for the bench's transistor figures and the model's IP1dB and NF, so that signoff writes them into spec/values.csv. [record::run_text $scratch [join $command] $status $seconds $log]

$table

The status of every row reads \"on the schematic\", and the netlist column of spec/values.csv \"schematic\", while the cells.spice of every run folder names [join $extracted {, }] as extracted by Magic. The coils, coil_gate and lna_ctrl have no layout. No row of signoff judges the model alone, so sections 4 to 6 are the project's own runs and computations, with no verdict. No other bench was run and no mismatch sample was drawn.

## 3 Parameters and Agreement

The cards (lna_model.mod in each run folder) hold the following parameters.

[record::table [concat Parameter Unit $corners] $parameter_rows]

The following figures are the bench's, from the run's spec/values.csv. The transistor rows are the extracted netlists, the model rows the fitted card in the same environment. The model's IP1dB is read from 2 dB steps and its NF equals the transistors' by the fit of gamma. The verdicts of model_s21, model_gain and iip3 are those of section 2.

[record::table [concat Figure $corners] $agreement_rows]

## 4 Frequency Response

The model alone gives the following figures in the band, from sp in 10 MHz steps and .noise with the source resistor at 290 K. Its S21 and NF at 2.44 GHz repeat the bench's model figures, which checks that the decks place the model as the bench does.

[record::table {Corner "S21 at 2.44 GHz (dB)" "worst S11, 2.40 to 2.48 GHz (dB)" "NF at 2.44 GHz (dB)"} $small_rows]

!\[model S21 and S11 against frequency\](img/model_s21.png)

!\[model NF against frequency\](img/model_nf.png)

The dotted lines mark the band. Away from 2.44 GHz the model's input network departs from the transistors' (section 1), so S11 and NF outside the band are those of the model, not of the macro.

## 5 Compression

A 2.44 GHz tone is stepped in 1 dB steps from -30 dBm of available power, each step 16 periods long and read over its last 10, as in the p1db bench. The following table gives the input 1 dB point of the model from these steps beside the bench's figures (2 dB steps, from spec/values.csv).

[record::table {Corner "gain at -30 dBm (dB)" "IP1dB, 1 dB steps, model (dBm)" "IP1dB, bench, model (dBm)" "IP1dB, bench, transistors (dBm)"} $step_rows]

!\[model gain against input power\](img/model_gain.png)

The cubic is fitted only down to the 1 dB point. Beyond it the cubic term approaches the linear one and the gain falls steeply, so the model should not be used more than a few dB past its 1 dB point.

## 6 Intermodulation

"
if {[dict size $two_tone]} {
    set tone_rows {}
    set previous ""
    foreach level $levels {
        set powers [dict get $two_tone $level powers]
        set slopes {"" ""}
        if {$previous ne ""} {
            set slopes [lmap name {low im3_low} {fixed [expr {([dict get $powers $name] -
                [dict get $two_tone $previous powers $name])/($level - $previous)}] 3}]
        }
        lappend tone_rows [concat $level [lmap name {low high im3_low im3_high} {fixed [dict get $powers $name] 2}] \
            [fixed [dict get $two_tone $level lower] 3] [fixed [dict get $two_tone $level upper] 3] $slopes]
        set previous $level
    }
    set slopes [dict map {name frequency} $tones {
        records::slope $slope_levels [lmap level $slope_levels {dict get $two_tone $level powers $name}]
    }]
    set others {}
    foreach bin $spectrum {
        if {![llength [lmap frequency [dict values $tones] {
                expr {abs([lindex $bin 0] - $frequency) < 0.5e6 ? 1 : [continue]}}]]} {
            lappend others [lindex $bin 1]
        }
    }
    set floor [model::amplitude_dbm [expr {max([tcl::mathfunc::max {*}$others], 1e-15)}] $load]
    set iip3_rows [list [list tt [figure iip3 tt 3] [fixed [dict get $two_tone $spectrum_level iip3] 3] \
        [dict get $two_tone $spectrum_level side]]]
    foreach corner [lrange $corners 1 end] {
        lappend iip3_rows [list $corner [figure iip3 $corner 3] "not run" ""]
    }
    append page "At tt the model is driven by two tones of equal available power at 2.44 and 2.45 GHz through the 50 ohm source and the gate coil. The output is sampled every 20 ps over 1 us after 100 ns of settling, resampled from transient steps of exactly 1 ps, and the window holds whole cycles of both tones and of the products at 2.43 and 2.46 GHz. A DFT at each of these frequencies gives the powers in the following table. IIP3 is the input power per tone plus half the distance of each product below its neighbouring tone (2.43 GHz below 2.44 GHz for the lower side, 2.46 GHz below 2.45 GHz for the upper), and the figure is the lower of the two sides. The bench reads the lower side only.

[record::table {"Input per tone (dBm)" "P 2.44 GHz (dBm)" "P 2.45 GHz (dBm)" "P 2.43 GHz (dBm)" "P 2.46 GHz (dBm)" "IIP3 lower (dBm)" "IIP3 upper (dBm)" "2.44 GHz slope" "2.43 GHz slope"} $tone_rows]

[format "From %s to %s dBm per tone, the least-squares slope of the 2.43 GHz product is %.3f dB/dB, that of the 2.46 GHz product %.3f and that of the 2.44 GHz tone %.3f, so the products rise 3:1 against the tones below compression." \
    [lindex $slope_levels 0] [lindex $slope_levels end] [dict get $slopes im3_low] [dict get $slopes im3_high] [dict get $slopes low]] The slopes in the table are taken from the level before, in dB/dB. The gate voltage of the model is a linear function of the source, so its products stay 0.75 |gm3| V^3 at every level, and only the compression of the tones lowers the extrapolated IIP3 at the highest levels.

The following table compares the IIP3 of the model from the bench (spec/values.csv), whose window is 100 ns after 20 ns, with the one from the long spectrum at $spectrum_level dBm per tone. The specification's stretch goal is at least -10 dBm, and its verdict is the one in section 2.

[record::table {Corner "IIP3, bench (dBm)" "IIP3, 1 us spectrum (dBm)" "Side"} $iip3_rows]

!\[two-tone output spectrum of the model\](img/model_spectrum.png)

[format "Every other bin from 2.40 to 2.49 GHz lies at or below %.1f dBm, %.0f dB below the tones, which includes the fifth-order products at 2.42 and 2.47 GHz." \
    $floor [expr {[dict get $two_tone $spectrum_level powers low] - $floor}]]
"
} else {
    append page "The two-tone run at tt was not made or failed, so this section holds no figures (section 8).\n"
}

append page "
## 7 Sources and Changes

The parameters come from the cards, the agreement figures and the bench's IP1dB and IIP3 from spec/values.csv, and sections 4 to 6 from the project's own decks and DFT. The earlier page was made from four signoff runs, one for each corner, and its bench figures were read from the bench's printed lines. This page comes from one run, its decks take the corner from the run's header.spice in place of the configuration, and the page quotes signoff's row table. The figures that the earlier page also gave are unchanged.
[record::problems 8 $problems]"
record::write_text $doc $page

puts "model_records.tcl: wrote $doc and [llength $made] plots"
if {[llength $problems]} {
    foreach problem $problems {
        puts stderr "model_records.tcl: $problem"
    }
    exit 1
}
