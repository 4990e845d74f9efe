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

cleanupTests
