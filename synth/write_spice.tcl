# ----------------------------------------------------------------------------
# write_spice.tcl : gate-level Verilog to a sky130_fd_sc_hd SPICE subcircuit
# ----------------------------------------------------------------------------

# Cell supply pins
set supply_map {VPWR vdd VPB vdd VGND vss VNB vss}
set power_nets {vdd vss}

proc fail {message} {
    puts stderr "write_spice: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh synth/write_spice.tcl NETLIST.v OUTPUT.spice"
}
lassign $argv verilog_path spice_path

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set library_path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# ----------------------------------------------------------------------------
# Cell pin orders
# ----------------------------------------------------------------------------

proc read_library {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read cell library $path"
    }
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set pins [dict create]
    foreach line $lines {
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            continue
        }
        set order {}
        foreach token $rest {
            if {[string first "=" $token] >= 0} {
                break
            }
            lappend order $token
        }
        dict set pins $name $order
    }
    if {[dict size $pins] == 0} {
        fail "no .subckt found in $path"
    }
    return $pins
}

# ----------------------------------------------------------------------------
# Verilog tokens
# ----------------------------------------------------------------------------

proc tokenize {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    regsub -all {//[^\n]*} $text " " text

    set tokens {}
    set position 0
    set length [string length $text]
    set patterns {
        {^\s+}                              space
        {^\\\S+}                            escaped
        {^[A-Za-z_][A-Za-z0-9_$]*}          identifier
        {^[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+} constant
        {^[0-9]+}                           number
        {^[()\[\]{}.,;:=]}                  punctuation
    }
    while {$position < $length} {
        set rest [string range $text $position end]
        set matched 0
        foreach {pattern kind} $patterns {
            if {[regexp $pattern $rest token]} {
                if {$kind eq "escaped"} {
                    lappend tokens [list identifier [string range $token 1 end]]
                } elseif {$kind ne "space"} {
                    lappend tokens [list $kind $token]
                }
                incr position [string length $token]
                set matched 1
                break
            }
        }
        if {!$matched} {
            set line [expr {[regexp -all "\n" [string range $text 0 $position]] + 1}]
            fail "unparsed text at line $line: [string range $rest 0 30]"
        }
    }
    return $tokens
}

# ----------------------------------------------------------------------------
# Token stream
# ----------------------------------------------------------------------------

set stream {}
set cursor 0

proc peek {} {
    global stream cursor
    if {$cursor >= [llength $stream]} {
        return {end {}}
    }
    return [lindex $stream $cursor]
}

proc next_token {} {
    global cursor
    set token [peek]
    incr cursor
    return $token
}

proc expect {text} {
    lassign [next_token] kind value
    if {$value ne $text} {
        fail "expected '$text', found '$value'"
    }
}

proc expect_kind {wanted} {
    lassign [next_token] kind value
    if {$kind ne $wanted} {
        fail "expected $wanted, found '$value'"
    }
    return $value
}

proc parse_range {} {
    if {[lindex [peek] 1] ne "\["} {
        return {}
    }
    expect "\["
    set msb [expect_kind number]
    expect ":"
    set lsb [expect_kind number]
    expect "\]"
    return [list $msb $lsb]
}

# Net reference: a scalar, one bit of a vector, or a failure
# A comma-separated list of names up to the closing semicolon.
proc parse_names {} {
    set names {}
    while 1 {
        lappend names [expect_kind identifier]
        if {[lindex [peek] 1] ne ","} {
            break
        }
        next_token
    }
    expect ";"
    return $names
}

proc parse_net {} {
    lassign [next_token] kind value
    if {$kind eq "constant" || $kind eq "number"} {
        fail "constant $value in the netlist; constants must come from tie cells"
    }
    if {$value eq "\{"} {
        fail "concatenation in the netlist cannot be mapped"
    }
    if {$kind ne "identifier"} {
        fail "expected a net, found '$value'"
    }
    if {[lindex [peek] 1] eq "\["} {
        expect "\["
        set bit [expect_kind number]
        expect "\]"
        return [list $value $bit]
    }
    return [list $value {}]
}

# ----------------------------------------------------------------------------
# Module
# ----------------------------------------------------------------------------

proc parse_module {} {
    expect module
    set module_name [expect_kind identifier]
    set header_ports {}
    expect "("
    while {[lindex [peek] 1] ne ")"} {
        lappend header_ports [expect_kind identifier]
        if {[lindex [peek] 1] eq ","} {
            next_token
        }
    }
    expect ")"
    expect ";"

    set directions [dict create]
    set widths [dict create]
    set instances {}
    set aliases {}

    while 1 {
        lassign [peek] kind value
        switch -- $value {
            endmodule {
                next_token
                break
            }
            input - output - inout {
                next_token
                if {[lindex [peek] 1] eq "wire"} {
                    next_token
                }
                set range [parse_range]
                foreach name [parse_names] {
                    dict set directions $name $value
                    dict set widths $name $range
                }
            }
            wire {
                next_token
                set range [parse_range]
                foreach name [parse_names] {
                    if {![dict exists $widths $name]} {
                        dict set widths $name $range
                    }
                }
            }
            assign {
                next_token
                set left [parse_net]
                expect "="
                set right [parse_net]
                expect ";"
                lappend aliases [list $left $right]
            }
            default {
                if {$kind ne "identifier"} {
                    fail "unparsed statement starting with '$value'"
                }
                set cell [expect_kind identifier]
                set instance [expect_kind identifier]
                expect "("
                set connections {}
                while {[lindex [peek] 1] ne ")"} {
                    expect "."
                    set pin [expect_kind identifier]
                    expect "("
                    if {[lindex [peek] 1] eq ")"} {
                        fail "pin $pin of $instance is left open"
                    }
                    lappend connections $pin [parse_net]
                    expect ")"
                    if {[lindex [peek] 1] eq ","} {
                        next_token
                    }
                }
                expect ")"
                expect ";"
                lappend instances [list $cell $instance $connections]
            }
        }
    }
    if {[lindex [peek] 0] ne "end"} {
        fail "text after endmodule: [lindex [peek] 1]"
    }
    return [list $module_name $header_ports $directions $widths $instances $aliases]
}

# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

# One bit of a vector becomes the name followed by its index (trim[2] to
# trim2), and an escaped scalar such as \trim[2] is written the same way.
proc spice_net {reference widths} {
    lassign $reference name bit
    if {![dict exists $widths $name]} {
        fail "net $name is not declared"
    }
    set range [dict get $widths $name]
    if {$bit eq ""} {
        if {$range ne ""} {
            fail "vector $name is connected whole to a one-bit pin"
        }
        set spice $name
    } else {
        if {$range eq ""} {
            fail "bit select on scalar $name"
        }
        lassign $range msb lsb
        if {$bit < min($msb, $lsb) || $bit > max($msb, $lsb)} {
            fail "bit $bit of $name is out of range"
        }
        set spice $name$bit
    }
    regexp {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $spice -> base index
    if {[info exists base]} {
        set spice $base$index
    }
    if {![regexp {^[A-Za-z0-9_]+$} $spice]} {
        fail "net name $spice cannot be written to SPICE"
    }
    return [string tolower $spice]
}

proc port_bits {name widths} {
    set range [dict get $widths $name]
    if {$range eq ""} {
        return [list [list $name {}]]
    }
    lassign $range msb lsb
    set bits {}
    for {set bit [expr {min($msb, $lsb)}]} {$bit <= max($msb, $lsb)} {incr bit} {
        lappend bits [list $name $bit]
    }
    return $bits
}

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------

set library [read_library $library_path]

if {[catch {open $verilog_path r} channel]} {
    fail "cannot read $verilog_path"
}
set stream [tokenize [read $channel]]
close $channel

lassign [parse_module] module_name header_ports directions widths instances aliases

# Ports, vector bits in ascending order
set ports {}
foreach name $header_ports {
    if {![dict exists $directions $name]} {
        fail "port $name has no direction"
    }
    foreach reference [port_bits $name $widths] {
        lappend ports [spice_net $reference $widths]
    }
}
foreach name [dict keys $directions] {
    if {$name ni $header_ports} {
        fail "$name is declared as a port but is not in the module header"
    }
}
foreach net $power_nets {
    if {$net in $ports} {
        fail "signal port $net clashes with a supply net"
    }
}

# Aliases from assign statements
set alias [dict create]
proc resolve {net} {
    global alias
    while {[dict exists $alias $net]} {
        set net [dict get $alias $net]
    }
    return $net
}
foreach pair $aliases {
    set left  [resolve [spice_net [lindex $pair 0] $widths]]
    set right [resolve [spice_net [lindex $pair 1] $widths]]
    if {$left eq $right} {
        continue
    }
    if {$left in $ports && $right in $ports} {
        fail "ports $left and $right are joined by an assign; a buffer cell is needed"
    }
    if {$left in $ports} {
        dict set alias $right $left
    } else {
        dict set alias $left $right
    }
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

set body {}
set cell_count [dict create]
set instance_names {}
foreach entry $instances {
    lassign $entry cell instance connections
    if {![dict exists $library $cell]} {
        fail "cell $cell of $instance is not in $library_path"
    }

    set pin_nets [dict create]
    foreach {pin reference} $connections {
        if {[dict exists $supply_map $pin]} {
            fail "supply pin $pin of $instance is connected in the netlist"
        }
        if {[dict exists $pin_nets $pin]} {
            fail "pin $pin of $instance is connected twice"
        }
        dict set pin_nets $pin [resolve [spice_net $reference $widths]]
    }

    set nodes {}
    foreach pin [dict get $library $cell] {
        if {[dict exists $supply_map $pin]} {
            lappend nodes [dict get $supply_map $pin]
        } elseif {[dict exists $pin_nets $pin]} {
            lappend nodes [dict get $pin_nets $pin]
            dict unset pin_nets $pin
        } else {
            fail "pin $pin of $instance ($cell) is not connected"
        }
    }
    if {[dict size $pin_nets] > 0} {
        fail "$instance connects pins that $cell does not have: [dict keys $pin_nets]"
    }

    regsub -all {[^A-Za-z0-9_]} $instance "_" clean
    set name [string tolower "x$clean"]
    if {$name in $instance_names} {
        fail "instance name $name is used twice"
    }
    lappend instance_names $name
    lappend body "$name [join $nodes " "] $cell"
    dict incr cell_count $cell
}
if {[llength $body] == 0} {
    fail "no cell instances in $verilog_path"
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

set rule "* [string repeat - 76]"
set text {}
lappend text $rule
lappend text "* [file tail $spice_path] : generated gate-level netlist of $module_name"
lappend text $rule
lappend text "* Generated by synth/write_spice.tcl from $verilog_path. Do not edit."
lappend text "* Cells:"
foreach cell [lsort [dict keys $cell_count]] {
    lappend text [format "*   %-32s %d" $cell [dict get $cell_count $cell]]
}
lappend text ""
lappend text ".subckt $module_name [join $ports " "] [join $power_nets " "]"
lappend text {*}$body
lappend text ".ends $module_name"

set partial $spice_path.partial
if {[catch {
    set channel [open $partial w]
    puts $channel [join $text "\n"]
    close $channel
    file rename -force $partial $spice_path
} message]} {
    file delete -force $partial
    fail "cannot write $spice_path: $message"
}
