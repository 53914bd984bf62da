# ----------------------------------------------------------------------------
# trim_search.tcl : tester trim search on one mismatch sample
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] trim_lib.tcl]

set root [pwd]
set probe_m1 xlna.xmacro.xcore.cascode
set probe_mb xlna.xmacro.xcore.replica
set supplies {1.62 1.8 1.98}
set temperatures {-40 85}

proc fail {message} {
    puts stderr "trim_search.tcl: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) spice/lna_top.spice benches/fixture.spice] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder
set deck [file join $folder trim_search.sp]
set handle [open $deck w]
puts $handle "trim search deck for one sample, written by trim/trim_search.tcl"
puts $handle ".include \"[file normalize $env(SIGNOFF_HEADER)]\""
puts $handle ".include \"[file normalize $env(SIGNOFF_NETLIST)]\""
puts $handle ".include \"[file join $root spice lna_top.spice]\""
puts $handle ".include \"[file join $root benches fixture.spice]\""
puts $handle {
* control pins low
vpd  pd_source 0 0
rpd  pd_source pd 50
vtm  tm_source 0 0
rtm  tm_source tm 50

* RF ports terminated, no gate coil because only DC is solved
rsource  rf_bond  0 50
rload    rf_out   0 50

xlna rf_in rf_out atest vref pd tm trim0 trim1 trim2 trim3 vdd vdd_core vss vss_rf lna_top
.end}
close $handle

# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

proc set_code {code level} {
    set commands {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set high [expr {($code >> $bit) & 1}]
        lappend commands "alter vt$bit dc = [expr {$high ? $level : 0}]"
    }
    return [join $commands \n]
}

proc set_supply {level} {
    return "alter vvdd dc = $level\nalter vvddc dc = $level"
}

# One operating point, with the VDD_CORE current and the drain voltages.
proc operating_point {sessionName} {
    upvar 1 $sessionName session
    set reply [trim::spice_send session [join [list \
        op \
        "let trim_core = -i(vvddc)" \
        "let trim_vd_m1 = v($::probe_m1)" \
        "let trim_vd_mb = v($::probe_mb)" \
        "print trim_core trim_vd_m1 trim_vd_mb" \
        "destroy all"] \n]]
    return [list [trim::value $reply trim_core] [trim::value $reply trim_vd_m1] [trim::value $reply trim_vd_mb]]
}

set command [list stdbuf -oL -eL ngspice -p $deck]
if {[catch {
    set session [trim::spice_open $command [file join $folder trim_search.log]]
    trim::spice_send session "set num_threads=1"

    # Each operating point ends in gmin stepping after a failed direct Newton
    # run, so the search goes straight to it and factors with KLU.
    trim::spice_send session "option klu\noption noopiter"

    # tester's rule at 27 C and 1.8 V
    trim::spice_send session "option temp=27\n[set_supply 1.8]"
    set table [dict create]
    for {set code 0} {$code < 16} {incr code} {
        trim::spice_send session [set_code $code 1.8]
        dict set table $code [lindex [operating_point session] 0]
    }
    set chosen [trim::nearest_code $table]

    # supplies at the chosen code, 27 C
    set currents {}
    set vd_m1 {}
    set vd_mb {}
    foreach supply $supplies {
        trim::spice_send session "[set_supply $supply]\n[set_code $chosen $supply]"
        lassign [operating_point session] current drain_m1 drain_mb
        lappend currents $current
        lappend vd_m1 $drain_m1
        lappend vd_mb $drain_mb
        dict set at_supply $supply $current
    }

    # temperatures at the chosen code, 1.8 V
    trim::spice_send session "[set_supply 1.8]\n[set_code $chosen 1.8]"
    set drifted {}
    foreach temperature $temperatures {
        trim::spice_send session "option temp=$temperature"
        set current [lindex [operating_point session] 0]
        lappend drifted $current
        dict set at_temperature $temperature $current
    }

    trim::spice_close session
} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[catch {
    set error_pct     [trim::worst_error_pct $currents]
    set untrimmed_pct [trim::signed_error_pct [dict get $table 8]]
    set drift_pct     [trim::drift_pct [dict get $at_supply 1.8] $drifted]
    set lowest_m1     [tcl::mathfunc::min {*}$vd_m1]
    set lowest_mb     [tcl::mathfunc::min {*}$vd_mb]
    lassign [trim::drain_offsets_mv $vd_m1 $vd_mb] offset_trim offset_worst
} message]} {
    fail $message
}

puts "VDD_CORE current by code at 27 C, VDD and VDD_CORE at 1.8 V:"
dict for {code current} $table {
    puts [format "  code %2d  %7.4f mA" $code [expr {$current*1e3}]]
}
puts "chosen code $chosen, nearest 4.5 mA"
if {[set end [trim::range_end $chosen]] ne ""} {
    puts $end
}
foreach supply $supplies drain_m1 $vd_m1 drain_mb $vd_mb {
    puts [format "  %.2f V  %7.4f mA  M1 drain %.4f V  MB drain %.4f V" \
        $supply [expr {[dict get $at_supply $supply]*1e3}] $drain_m1 $drain_mb]
}
foreach temperature $temperatures {
    puts [format "  %4d C  %7.4f mA at 1.8 V" $temperature [expr {[dict get $at_temperature $temperature]*1e3}]]
}
puts "untrimmed_error_pct is signed, code 8 at 27 C and 1.8 V"
puts "vd_m1_v and vd_mb_v are the lowest over 1.62, 1.8 and 1.98 V at 27 C"
puts "vd_offset_mv is M1 less MB drain at 1.8 V, vd_offset_worst_mv the largest over the supplies"

puts "code = $chosen"
puts [format "error_pct = %.4f" $error_pct]
puts [format "untrimmed_error_pct = %.4f" $untrimmed_pct]
puts [format "drift_pct = %.4f" $drift_pct]
puts [format "vd_m1_v = %.4f" $lowest_m1]
puts [format "vd_mb_v = %.4f" $lowest_mb]
puts [format "vd_offset_mv = %.2f" $offset_trim]
puts [format "vd_offset_worst_mv = %.2f" $offset_worst]
