# Codes 0 and 63 at the coarse setting that the rule keeps, from transistor runs at every setting
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require model
source [file join [file dirname [file normalize [info script]]] post oscillator.tcl]

set work $env(SIGNOFF_DIR)
set target 2.0e6

# The rule only has to tell settings some 11% apart, so every setting runs to 12 us
# and counts whole cycles from 8 us. The kept setting's two codes then run to 31 us
# for the settled figures.
set rule_start 8e-6
set rule_stop 12e-6
set final_stop 31e-6

if {[catch {
    set channels {}
    model::reserve 8
    foreach setting {0 1 2 3} {
        foreach code {0 63} {
            dict set channels $setting $code [model::transistor_run [file join $work rule_cb${setting}_code$code] \
                $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $code $rule_stop v(vo1) 0 $setting 0]
        }
    }
    set ends {}
    dict for {setting codes} $channels {
        foreach code {0 63} {
            set frequency [model::frequency [model::finish [dict get $codes $code] wave.txt] $rule_start]
            dict lappend ends $setting $frequency
            puts [format "setting%d_f_code%d_mhz = %.6g" $setting $code [expr {$frequency / 1e6}]]
        }
    }
    set kept [model::nearest_setting $ends $target]
    puts "kept_setting = $kept"

    set channels {}
    model::reserve 2
    foreach code {0 63} {
        dict set channels $code [model::transistor_run [file join $work kept_code$code] \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $code $final_stop "v(vo1) v(vo2)" 0 $kept 0]
    }
    set amplitudes {}
    dict for {code channel} $channels {
        model::finish $channel wave.txt
        set result [settled_figures [file join $work kept_code$code wave.txt] 20e-6]
        puts [format "f_code%d_mhz = %.6g" $code [dict get $result f_mhz]]
        lappend amplitudes [dict get $result amplitude_mv]
    }
    puts [format "amplitude_mv = %.6g" [wave::least $amplitudes]]
} message]} {
    puts stderr "ends: $message"
    model::stop_all
    exit 1
}
