package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require model

# a tanh sweep with a known range and offset, as the block decks write it
proc sweep {gm range offset} {
    set rows {}
    for {set k -60} {$k <= 60} {incr k} {
        set v [expr {$k * 0.005}]
        lappend rows [list $v [expr {$gm * $range * tanh(($v - $offset) / $range)}]]
    }
    return $rows
}

test least-squares-exact {three coefficients read back from exact data} -body {
    set rows {}
    set values {}
    foreach u {-1.0 -0.5 0.0 0.5 1.0 2.0} {
        lappend rows [list 1.0 $u [expr {$u * $u}]]
        lappend values [expr {0.3 - 1.2 * $u + 0.05 * $u * $u}]
    }
    lmap c [model::least_squares $rows $values] {format %.6f $c}
} -result {0.300000 -1.200000 0.050000}

test law-cubic {a cubic law in ln(I) read back at the fitted currents} -body {
    set values {}
    foreach current $model::currents {
        set u [expr {log($current / 10e-6)}]
        lappend values [expr {1.0 + 0.2 * $u - 0.03 * $u ** 3}]
    }
    lmap c [model::law $model::currents $values] {format %.4f $c}
} -result {1.0000 0.2000 0.0000 -0.0300}

test compression-tanh {range, slope and offset of a pure tanh sweep} -body {
    lassign [model::compression [sweep 150e-6 0.25 0.002] 0.1] offset gm range
    list [expr {abs($offset - 0.002) < 1e-4}] [expr {abs($gm / 150e-6 - 1) < 0.003}] \
        [expr {abs($range / 0.25 - 1) < 0.005}]
} -result {1 1 1}

test compression-linear {a sweep with no compression is refused} -body {
    set rows {}
    for {set k -60} {$k <= 60} {incr k} {
        lappend rows [list [expr {$k * 0.005}] [expr {1e-4 * $k * 0.005}]]
    }
    model::compression $rows 0.1
} -returnCodes error -match glob -result {*no compression*}

test compression-no-crossing {a sweep that never crosses zero is refused} -body {
    set rows {}
    for {set k -60} {$k <= 60} {incr k} {
        lappend rows [list [expr {$k * 0.005}] 1e-6]
    }
    model::compression $rows 0.1
} -returnCodes error -match glob -result {*never crosses zero*}

test pole-known {gain and time constant of a known first-order lag} -body {
    set omega [expr {2.0 * acos(-1) * $model::f_block}]
    set tau 3e-9
    set gain 2.0
    set re [expr {$gain / (1.0 + ($omega * $tau) ** 2)}]
    set im [expr {-$gain * $omega * $tau / (1.0 + ($omega * $tau) ** 2)}]
    lassign [model::pole $re $im] g t
    list [format %.6f $g] [format %.4e $t]
} -result {2.000000 3.0000e-09}

test printed-missing {a scalar that ngspice did not print is an error} -body {
    model::printed "a = 1.0\nb = 2.0\n" {a c}
} -returnCodes error -result {model: ngspice printed no c}

test harness-model {the model harness keeps the loads and replaces the transistors} -body {
    set text [model::harness]
    list [regexp -line {^ndut .* siaquad_card$} $text] [regexp -nocase {\.include} $text] \
        [regexp -line {^cvo1 } $text]
} -result {1 0 1}

test rest-subckt {the top level without its VDDDAs, IAGC on its own net} -body {
    set text [model::rest_subckt [model::top_lines]]
    list [regexp -line {^xap } $text] [regexp -line {^xli } $text] \
        [regexp -line {^xbias .* iagc icmp .* bias$} $text]
} -result {0 0 1}

test coarse-rule-middle {the setting whose geometric middle lies nearest the target, in both orders} -body {
    set settings {0 {2.2e6 3.0e6} 1 {1.9e6 2.6e6} 2 {1.7e6 2.3e6} 3 {1.5e6 2.1e6}}
    set reversed {}
    foreach cb {3 2 1 0} {
        dict set reversed $cb [dict get $settings $cb]
    }
    list [model::nearest_setting $settings 2.0e6] [model::nearest_setting $reversed 2.0e6] \
        [model::nearest_setting $settings 2.5e6] [model::nearest_setting $settings 1.0e6]
} -result {2 2 0 3}

test coarse-rule-not-code-32 {the rule reads sqrt(f(0) f(63)), not the middle code} -body {
    # setting 1 has f(32) nearer 2.00 MHz, setting 2 the geometric middle
    model::nearest_setting {1 {1.70e6 2.60e6} 2 {1.62e6 2.48e6}} 2.0e6
} -result 2

test coarse-rule-garbled {a setting without two frequencies is an error} -body {
    model::nearest_setting {0 {1.7e6 2.5e6} 1 {1.5e6}} 2.0e6
} -returnCodes error -match glob -result {*no frequency pair*}

test coarse-rule-other-range {the 1.00 MHz range judges against its own frequency} -body {
    model::nearest_setting {0 {0.90e6 1.35e6} 1 {0.81e6 1.22e6} 2 {0.73e6 1.10e6}} 1.0e6
} -result 1

test coarse-rule-empty {no setting to choose from is an error} -body {
    model::nearest_setting {} 2.0e6
} -returnCodes error -result {model: no bank setting to choose from}

test bank-settings-order {bank settings in the order of the model's parameters, cb + 4 rng} -body {
    set index 0
    set wrong 0
    foreach setting [model::bank_settings] {
        lassign $setting cb rng
        if {$cb + 4 * $rng != $index} {
            incr wrong
        }
        incr index
    }
    list $index $wrong
} -result {8 0}

test range-frequencies {the set point's frequencies scaled to the 1.00 MHz range} -body {
    list [model::agc_frequencies 0] [model::agc_frequencies 1] [model::bank_frequency 1]
} -result {{1250000.0 2750000.0} {625000.0 1375000.0} 1000000.0}

test static-terms-origin {the kept static terms have no value or slope at the origin} -body {
    set worst 0.0
    foreach knee {0.05 0.1} {
        set zero [lrange [model::static_terms 0.0 0.0 $knee] 3 end]
        set dcm [lrange [model::static_terms 1e-6 0.0 $knee] 3 end]
        set dvd [lrange [model::static_terms 0.0 1e-6 $knee] 3 end]
        foreach a $zero b $dcm c $dvd {
            set worst [expr {max($worst, abs($a), abs($b) / 1e-6, abs($c) / 1e-6)}]
        }
    }
    expr {$worst < 1e-5}
} -result 1

# an OTA with constant laws and a known static remainder, swept as the static deck does
proc static_sweep {which x0 knee coefficients} {
    lassign [model::static_grid $which $x0] half step low high cm_step
    set rows {}
    for {set j 0} {$low + $j * $cm_step <= $high} {incr j} {
        set cm [expr {$low + $j * $cm_step - $x0}]
        for {set k 0} {$k <= round(2.0 * $half / $step)} {incr k} {
            set vdh [expr {-$half + $k * $step}]
            set vd [expr {2.0 * $vdh}]
            set output [expr {$which == 1 ? $cm - $vd / 2.0 : $cm + $vd / 2.0}]
            set current [expr {-150e-6 * 0.3 * tanh(($vd - 0.002) / 0.3) + 4e-6 * $output + 1e-7}]
            foreach term [lrange [model::static_terms $cm $vd $knee] 3 end] c $coefficients {
                set current [expr {$current + $c * $term}]
            }
            set row [list $vdh]
            foreach current_k $model::currents {
                lappend row $current
            }
            lappend rows $row
        }
    }
    return $rows
}

test static-fit-known {knee and terms of a known static remainder read back at every current} -body {
    set p {}
    foreach which {1 2} linear {g1zz g2xx} {
        foreach {name value} [list gm$which [expr {log(150e-6)}] vl$which 0.3 $linear 4e-6] {
            dict set p ${name}_c0 $value
            foreach suffix {c1 c2 c3} {
                dict set p ${name}_$suffix 0.0
            }
        }
        dict set p voff$which 0.002
    }
    set coefficients {-3e-5 2e-5 4e-5 -1e-5}
    set result {}
    foreach which {1 2} {
        lassign [model::static_fit $p [static_sweep $which 0.6 0.08 $coefficients] $which 0.6] knee laws
        set wrong 0
        foreach name {cm cross swing even} c $coefficients {
            foreach value [dict get $laws h${which}_$name] {
                if {abs($value - $c) > 1e-3 * abs($c)} {
                    incr wrong
                }
            }
        }
        lappend result [format %.2f $knee] $wrong
    }
    set result
} -result {0.08 0 0.08 0}

test static-fit-short {a static sweep with missing points is refused} -body {
    model::static_fit {} [lrange [static_sweep 1 0.6 0.08 {0 0 0 0}] 1 end] 1 0.6
} -returnCodes error -match glob -result {*static sweep of VDDDA1 has*}

test set-point-crossing {the amplitude where the error current changes sign} -body {
    set text ""
    foreach k {0 1 2 3 4 5 6} error {-3e-9 -2e-9 -1e-9 1e-9 2e-9 3e-9 4e-9} {
        append text "g_err$k = $error\n"
    }
    format %.4f [model::set_point $text 2e6]
} -result 0.1550

test set-point-one-sign {an error current that keeps one sign is refused} -body {
    set text ""
    foreach k {0 1 2 3 4 5 6} {
        append text "g_err$k = 1e-9\n"
    }
    model::set_point $text 2e6
} -returnCodes error -match glob -result {*keeps one sign*}

test frequency-window {Vo1's frequency counted within a window, a later tone left out} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 5e-9}]
        set f [expr {$t < 12e-6 ? 1e6 : 1.5e6}]
        lappend times $t
        lappend values [expr {0.6 + 0.1 * sin(2.0 * acos(-1) * $f * $t)}]
    }
    set data [dict create time $times v(vo1) $values]
    list [format %.4f [expr {[model::frequency $data 2e-6 11.9e-6] / 1e6}]] \
        [expr {abs([model::frequency $data 2e-6] / 1e6 - 1.0) > 0.01}]
} -result {1.0000 1}

# the machine's run tokens, in a folder of the test's own
proc with_slots {count body} {
    set saved [list $model::slots $model::jobs]
    set model::slots [makeDirectory slots_test]
    set model::jobs $count
    try {
        uplevel 1 $body
    } finally {
        removeDirectory slots_test
        lassign $saved model::slots model::jobs
    }
}

test slot-free {the first free token is taken and holds this process's pid} -body {
    with_slots 2 {
        set token [model::take_slot]
        list [file tail $token] [string trim [viewFile $token]]
    }
} -result [list 0 [pid]]

test slot-held {a token held by a running bench is left alone} -body {
    with_slots 2 {
        model::take_slot
        file tail [model::take_slot]
    }
} -result 1

test slot-stale {a token whose run has exited is taken back} -body {
    with_slots 1 {
        set pipe [open "|true" r]
        set gone [pid $pipe]
        close $pipe
        makeFile $gone 0 $model::slots
        file tail [model::take_slot]
    }
} -result 0

test slot-queue-stale {a ticket left by a bench that has exited does not hold the queue} -body {
    with_slots 1 {
        set pipe [open "|true" r]
        set gone [pid $pipe]
        close $pipe
        file mkdir [file join $model::slots queue]
        makeFile {} 00000000000000000001-$gone-1 [file join $model::slots queue]
        list [file tail [model::take_slot]] [glob -nocomplain -tails -directory [file join $model::slots queue] *]
    }
} -result {0 {}}

test slot-queue-order {a live bench that asked first is served first} -body {
    with_slots 1 {
        set queue [file join $model::slots queue]
        file mkdir $queue
        # a waiting bench: a tclsh that leaves the queue after a second
        set pipe [open "|tclsh" r+]
        set ahead [file join $queue 00000000000000000001-[pid $pipe]-1]
        close [open $ahead w]
        puts $pipe "after 1000; file delete {$ahead}; exit"
        flush $pipe
        set start [clock milliseconds]
        set token [model::take_slot]
        set waited [expr {[clock milliseconds] - $start}]
        catch {close $pipe}
        list [file tail $token] [expr {$waited >= 900}]
    }
} -result {0 1}

test slot-reserve {places taken ahead are used in order and leave the queue empty} -body {
    with_slots 2 {
        model::reserve 2
        set first [lindex [lsort [glob -tails -directory [file join $model::slots queue] *]] 0]
        set reserved [file tail [lindex $model::reserved 0]]
        list [expr {$first eq $reserved}] [file tail [model::take_slot]] [file tail [model::take_slot]] \
            [glob -nocomplain -directory [file join $model::slots queue] *] $model::reserved
    }
} -result {1 0 1 {} {}}

test slot-none {no limit takes no token} -body {
    with_slots 0 {model::take_slot}
} -result {}


# a header and a netlist for the card's digest, in a folder of their own
proc card_inputs {netlist_text} {
    set folder [makeDirectory card_inputs]
    set header [file join $folder header.spice]
    set netlist [file join $folder netlist.spice]
    set handle [open $header w]
    puts $handle "* run at tt\n.temp 27\n.param vdd=1.8"
    close $handle
    set handle [open $netlist w]
    puts -nonewline $handle $netlist_text
    close $handle
    return [list $header $netlist]
}

test card-digest-comments {comment lines leave the digest alone, a device or the supply moves it} -body {
    lassign [card_inputs "* The cells of bench trim\nr1 a b 1k\n"] header netlist
    set first [model::card_digest $header $netlist 1.8]
    lassign [card_inputs "* The cells of bench model\nr1 a b 1k\n"] header netlist
    set renamed [model::card_digest $header $netlist 1.8]
    set supply [model::card_digest $header $netlist 1.71]
    lassign [card_inputs "* The cells of bench model\nr1 a b 2k\n"] header netlist
    set changed [model::card_digest $header $netlist 1.8]
    list [expr {$first eq $renamed}] [expr {$first ne $supply}] [expr {$first ne $changed}] [string length $first]
} -cleanup {
    removeDirectory card_inputs
} -result {1 1 1 64}

test card-cached {a kept card is returned with the folder that made it, and nothing runs} -body {
    lassign [card_inputs "* card-cached test netlist\nr1 a b 3.3k\n"] header netlist
    set path [file join $model::root build cards [model::card_digest $header $netlist 1.8].mod]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "* /somewhere/blocks"
    puts -nonewline $handle ".model siaquad_card siaquad (\n+ r = 1\n+ )\n"
    close $handle
    lassign [model::cached_card [makeDirectory card_work] $header $netlist 1.8] card folder
    list $folder [llength [split [string trim $card] \n]] $model::runs
} -cleanup {
    file delete $path
    removeDirectory card_inputs
    removeDirectory card_work
} -result {/somewhere/blocks 3 0}

test card-digest-missing {a missing input fails} -body {
    lassign [card_inputs "r1 a b 1k\n"] header netlist
    model::card_digest $header [file join [file dirname $netlist] absent.spice] 1.8
} -cleanup {
    removeDirectory card_inputs
} -returnCodes error -match glob -result {couldn't open *absent.spice*}

cleanupTests
