# Model against transistors at codes 0, 32 and 63, with the model's parameters from block runs
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require model

set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set codes {0 32 63}
# transistor and model records both end at 18 us, and are measured from 15 us
set stop 18e-6
set start 15e-6

if {[catch {
    set transistors {}
    foreach code $codes {
        dict set transistors $code [model::transistor_run [file join $work transistor_code$code] \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $code $stop]
    }

    set parameters [model::characterise [file join $work blocks] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd]
    set card [model::card $parameters siaquad_card]
    set handle [open [file join $work siaquad_$env(SIGNOFF_CORNER).mod] w]
    puts $handle "* Siaquad model card at $env(SIGNOFF_CORNER), written by benches/model.tcl"
    puts -nonewline $handle $card
    close $handle

    set worst {}
    foreach code $codes {
        set model_data [model::finish [model::model_run [file join $work model_code$code] $card $vdd $code $stop] wave.txt]
        set model_f [model::frequency $model_data $start]
        set transistor_f [model::frequency [model::finish [dict get $transistors $code] wave.txt] $start]
        set error [expr {100.0 * ($model_f / $transistor_f - 1.0)}]
        puts [format "model_f_code%d_mhz = %.6g" $code [expr {$model_f / 1e6}]]
        puts [format "transistor_f_code%d_mhz = %.6g" $code [expr {$transistor_f / 1e6}]]
        puts [format "model_amplitude_code%d_mv = %.4g" $code [expr {1e3 * [model::amplitude $model_data $start]}]]
        puts [format "error_code%d_pct = %.4g" $code $error]
        if {$worst eq {} || abs($error) > abs($worst)} {
            set worst $error
        }
    }
    puts [format "error_pct = %.4g" $worst]
} message]} {
    puts stderr "model: $message"
    model::stop_all
    exit 1
}
