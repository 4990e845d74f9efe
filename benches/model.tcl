# Model against transistors at codes 0, 32 and 63, at the coarse setting that the model keeps
lappend auto_path [file join [file dirname [file normalize [info script]]] .. scripts]
package require model

set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set codes {0 32 63}
set rng 0
lassign [model::window $rng] start stop

if {[catch {
    lassign [model::cached_card [file join $work blocks] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd] \
        card folder
    set handle [open [file join $work siaquad_$env(SIGNOFF_CORNER).mod] w]
    puts $handle "* Siaquad model card at $env(SIGNOFF_CORNER), written by benches/model.tcl"
    puts $handle "* blocks characterised in $folder"
    puts -nonewline $handle $card
    close $handle

    # coarse rule in the 2.00 MHz range, as the tester applies it
    lassign [model::coarse_setting [file join $work coarse] $card $vdd $rng] cb frequencies
    dict for {setting pair} $frequencies {
        lassign $pair low high
        puts [format "model_cb%d_f_code0_mhz = %.6g" $setting [expr {$low / 1e6}]]
        puts [format "model_cb%d_f_code63_mhz = %.6g" $setting [expr {$high / 1e6}]]
    }
    puts "kept_cb = $cb"

    # transistors at the kept setting; the rule's runs give the model's codes 0 and 63
    set transistors {}
    foreach code $codes {
        dict set transistors $code [model::transistor_run [file join $work transistor_code$code] \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $code $stop v(vo1) 0 $cb $rng]
    }
    set middle [model::model_run [file join $work model_code32] $card $vdd 32 $stop 0 {} $cb $rng]
    set model_records [dict create 32 [model::finish $middle wave.txt]]
    foreach code {0 63} {
        dict set model_records $code [wave::read_table [file join $work coarse cb${cb}_code$code wave.txt]]
    }

    set worst {}
    foreach code $codes {
        set model_data [dict get $model_records $code]
        # the rule's runs are longer, so both sides count cycles in the same window
        set model_f [model::frequency $model_data $start $stop]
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
