package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts divider_spice.tcl]
set cases [file join $here cases]
set output [file normalize [file join $here .. build tests]]
file mkdir $output

proc convert {name} {
    global script cases output
    set spice [file join $output $name.spice]
    file delete $spice
    set status [catch {exec [info nameofexecutable] $script [file join $cases $name.v] $spice} message]
    return [list $status $message [file exists $spice]]
}

test open-input-fails {an unconnected input stops the netlist and names the cell and pin} -body {
    lassign [convert divider_open_input] status message written
    list $status [string match {*input B of cell _01_ (sky130_fd_sc_hd__nand2_1)*} $message] $written
} -result {1 1 0}

test open-output-passes {an unconnected output stays open} -body {
    lassign [convert divider_open_output] status message written
    set file [open [file join $output divider_open_output.spice]]
    set text [read $file]
    close $file
    list $status $written [regexp -line {^X00 VSS VSS VDD VDD _01_ open_00_LO sky130_fd_sc_hd__conb_1$} $text]
} -result {0 1 1}

cleanupTests
