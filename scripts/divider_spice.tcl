#!/usr/bin/env tclsh
# Turns the synthesised divider into a SPICE subcircuit of sky130_fd_sc_hd cells.
# Usage: tclsh scripts/divider_spice.tcl build/digital/fout_divider.v build/digital/fout_divider.spice

if {[llength $argv] != 2} {
    puts stderr "usage: divider_spice.tcl NETLIST.v OUTPUT.spice"
    exit 2
}
lassign $argv verilog_path spice_path

set cell_library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set cell_verilog $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}
set top_ports {clk CLK tm TM fout FOUT}

proc fail {message} {
    puts stderr "divider_spice: $message"
    exit 1
}

# read the netlist
set file [open $verilog_path]
set text [read $file]
close $file
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

# Escaped identifiers become plain names with their brackets kept as text.
regsub -all {\\(\S+)\s} $text {\1 } text

# declared widths
array set low {}
array set high {}
foreach {- msb lsb names} [regexp -all -inline {(?:input|output|wire)\s+\[(\d+):(\d+)\]\s+([^;]+);} $text] {
    foreach name [split $names ", "] {
        if {$name eq ""} continue
        set high($name) [expr {max($msb, $lsb)}]
        set low($name) [expr {min($msb, $lsb)}]
    }
}

# Expand a Verilog expression into its bits, most significant first.
proc bits {expression} {
    global low high
    set expression [string trim $expression]
    if {[regexp {^\{(.*)\}$} $expression - inner]} {
        set result {}
        foreach part [split $inner ,] {
            lappend result {*}[bits $part]
        }
        return $result
    }
    if {[regexp {^([A-Za-z_][\w$.]*)\s*\[(\d+):(\d+)\]$} $expression - name msb lsb]} {
        set result {}
        set step [expr {$msb >= $lsb ? -1 : 1}]
        for {set i $msb} {$i != $lsb + $step} {incr i $step} {
            lappend result "${name}_$i"
        }
        return $result
    }
    if {[regexp {^([A-Za-z_][\w$.]*)\s*\[(\d+)\]$} $expression - name index]} {
        return [list "${name}_$index"]
    }
    if {[regexp {^[A-Za-z_][\w$.]*$} $expression]} {
        if {[info exists high($expression)]} {
            return [bits "$expression\[$high($expression):$low($expression)\]"]
        }
        return [list $expression]
    }
    fail "can't map '$expression' to nets (constants must come from tie cells)"
}

# net aliases from assign statements
array set parent {}
proc find {net} {
    global parent
    while {[info exists parent($net)]} {
        set net $parent($net)
    }
    return $net
}
proc join_nets {first second} {
    global parent top_ports
    set first [find $first]
    set second [find $second]
    if {$first eq $second} return
    # A top-level port keeps its name, and a named net wins over one of Yosys's.
    if {[dict exists $top_ports $second]
        || (![dict exists $top_ports $first] && [string index $first 0] eq "_")} {
        set parent($first) $second
    } else {
        set parent($second) $first
    }
}

foreach {- left right} [regexp -all -inline {assign\s+([^=;]+?)\s*=\s*([^;]+);} $text] {
    set left_bits [bits $left]
    set right_bits [bits $right]
    if {[llength $left_bits] != [llength $right_bits]} {
        fail "widths differ in 'assign $left = $right'"
    }
    foreach a $left_bits b $right_bits {
        join_nets $a $b
    }
}

# cell instances
set instances {}
foreach {- type name connections} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\)\s*;} $text] {
    set pins {}
    foreach {- pin expression} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        if {[string trim $expression] eq ""} continue
        set net [bits $expression]
        if {[llength $net] != 1} {
            fail "pin $pin of $name connects to [llength $net] bits"
        }
        dict set pins $pin [lindex $net 0]
    }
    lappend instances [list $type $name $pins]
}
if {[llength $instances] == 0} {
    fail "no sky130_fd_sc_hd cells in $verilog_path"
}

# port order of each cell in the kit
set file [open $cell_library]
array set order {}
while {[gets $file line] >= 0} {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line - cell ports]} {
        set order($cell) $ports
    }
}
close $file

# pin directions of each cell in the kit
set file [open $cell_verilog]
set stubs [read $file]
close $file
regsub -all {/\*.*?\*/} $stubs {} stubs
regsub -all {//[^\n]*} $stubs {} stubs
array set direction {}
foreach body [split [string map {endmodule \x01} $stubs] \x01] {
    if {![regexp {\mmodule\s+(sky130_fd_sc_hd__\w+)} $body - cell]} continue
    foreach {- kind names} [regexp -all -inline {\m(input|output|inout)\s+([^;]+);} $body] {
        foreach pin [split $names ", \t\n"] {
            if {$pin ne ""} {
                set direction($cell,$pin) $kind
            }
        }
    }
}

# Every pin that the netlist names must exist, and every input must be driven.
# An unconnected output stays open.
set open_inputs {}
foreach instance $instances {
    lassign $instance type name pins
    if {![info exists order($type)]} {
        fail "$type is not in $cell_library"
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $order($type)} {
            fail "pin $pin of cell $name ($type) is not a port of $type"
        }
    }
    foreach port $order($type) {
        if {[dict exists $supplies $port] || [dict exists $pins $port]} continue
        if {![info exists direction($type,$port)]} {
            fail "no direction for pin $port of $type in $cell_verilog"
        }
        if {$direction($type,$port) ne "output"} {
            lappend open_inputs "$direction($type,$port) $port of cell $name ($type)"
        }
    }
}
if {[llength $open_inputs] > 0} {
    fail "unconnected [join $open_inputs {, }]"
}

# subcircuit
proc spice_name {net} {
    global top_ports
    set net [find $net]
    if {[dict exists $top_ports $net]} {
        return [dict get $top_ports $net]
    }
    return [string map {[ _ ] _ . _ $ _} $net]
}

set lines {}
lappend lines "* Generated by scripts/divider_spice.tcl from $verilog_path. Do not edit."
lappend lines ".include $cell_library"
lappend lines ""
lappend lines ".subckt fout_divider VDD VSS CLK TM FOUT"
foreach instance $instances {
    lassign $instance type name pins
    set nodes {}
    foreach port $order($type) {
        if {[dict exists $supplies $port]} {
            lappend nodes [dict get $supplies $port]
        } elseif {[dict exists $pins $port]} {
            lappend nodes [spice_name [dict get $pins $port]]
        } else {
            lappend nodes "open_[string trim $name _]_$port"
        }
    }
    lappend lines "X[string trim $name _] [join $nodes] $type"
}
lappend lines ".ends fout_divider"

file mkdir [file dirname $spice_path]
set file [open $spice_path w]
puts $file [join $lines \n]
close $file
