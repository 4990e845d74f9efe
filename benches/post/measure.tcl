# Figures of one oscillator record: tclsh benches/post/measure.tcl FILE ?options?
#   -start   start of the settled window (s)
#   -enable  time of the EN edge (s)
#   -figures which figures to print, separated by commas
source [file join [file dirname [file normalize [info script]]] oscillator.tcl]

set options [dict create -start 20e-6 -enable 1e-6 -figures {f_mhz amplitude_mv phase_error_deg}]
set path [lindex $argv 0]
if {[file pathtype $path] ne "absolute" && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) $path]
}
dict for {key value} [lrange $argv 1 end] {
    if {![dict exists $options $key]} {
        puts stderr "measure: unknown option $key"
        exit 2
    }
    dict set options $key [split $value ,]
}
if {[catch {
    set result [settled_figures $path [dict get $options -start]]
    if {"startup_us" in [dict get $options -figures]} {
        dict set result startup_us [startup_us $result [dict get $options -enable] [dict get $options -start]]
    }
    if {"settle_us" in [dict get $options -figures]} {
        dict set result settle_us [settle_us $result [dict get $options -enable] [dict get $options -start]]
    }
    foreach figure [dict get $options -figures] {
        puts [format "%s = %.6g" $figure [dict get $result $figure]]
    }
} message]} {
    puts stderr "measure: $message"
    exit 1
}
