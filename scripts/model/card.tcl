# Characterise the blocks and write the model card: tclsh card.tcl WORK HEADER NETLIST VDD CARD
lappend auto_path [file join [file dirname [file normalize [info script]]] ..]
package require model

lassign $argv work header netlist vdd path
if {[catch {
    lassign [model::cached_card $work $header $netlist $vdd] card folder
    set handle [open $path w]
    puts -nonewline $handle $card
    close $handle
} message]} {
    puts stderr "card: $message"
    model::stop_all
    exit 1
}
