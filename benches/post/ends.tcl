# Figures of the ends bench: frequency at codes 0 and 63, and the smaller amplitude
source [file join [file dirname [file normalize [info script]]] oscillator.tcl]

if {[catch {
    set amplitudes {}
    foreach code {0 63} {
        set result [settled_figures [file join $env(SIGNOFF_DIR) code$code.txt] 20e-6]
        puts [format "f_code%d_mhz = %.6g" $code [dict get $result f_mhz]]
        lappend amplitudes [dict get $result amplitude_mv]
    }
    puts [format "amplitude_mv = %.6g" [wave::least $amplitudes]]
} message]} {
    puts stderr "ends: $message"
    exit 1
}
