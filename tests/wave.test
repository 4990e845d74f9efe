package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require wave

set cases [file join $here cases]
set pair [wave::read_table [file join $cases sine_pair.txt]]
set times [wave::column $pair time]
set vo1 [wave::column $pair v(vo1)]
set vo2 [wave::column $pair v(vo2)]
set result [wave::frequency $times $vo1 0.6 0.2e-6]
lassign $result frequency start cycles
set h1 [wave::fourier $times $vo1 $frequency $start $cycles]
set h2 [wave::fourier $times $vo2 $frequency $start $cycles]

test frequency-known {2.00 MHz over whole cycles} -body {
    expr {abs($frequency - 2.0e6) / 2.0e6 < 1e-4}
} -result 1

test frequency-cycles {whole cycles counted} -body {
    set cycles
} -result 7

test amplitude-known {100 mV and 80 mV fundamentals} -body {
    list [expr {abs([wave::amplitude $h1] - 0.1) < 1e-4}] \
        [expr {abs([wave::amplitude $h2] - 0.08) < 1e-4}]
} -result {1 1}

test thd-known {3% third harmonic on Vo1, none on Vo2} -body {
    list [expr {abs([wave::thd $h1] - 3.0) < 0.05}] [expr {[wave::thd $h2] < 0.05}]
} -result {1 1}

test phase-quadrature {Vo2 leads Vo1 by 90 degrees} -body {
    expr {abs([wave::phase_deg $h2 $h1] - 90.0) < 0.05}
} -result 1

test phase-error-zero {no quadrature error on the known pair} -body {
    expr {abs([wave::phase_error_deg $h1 $h2]) < 0.05}
} -result 1

test phase-swapped {swapping I and Q flips the sign of the phase} -body {
    expr {abs([wave::phase_deg $h1 $h2] + 90.0) < 0.05}
} -result 1

test phase-error-swapped {swapped outputs give a 180 degree error} -body {
    expr {abs(abs([wave::phase_error_deg $h2 $h1]) - 180.0) < 0.05}
} -result 1

test phase-shifted {a further 2 degree lag of Vo1 reads as +2 degrees} -body {
    set lagged {}
    foreach time $times {
        set w [expr {2 * acos(-1) * 2.0e6 * $time - 2.0 * acos(-1) / 180.0}]
        lappend lagged [expr {0.6 + 0.1 * sin($w)}]
    }
    set h3 [wave::fourier $times $lagged $frequency $start $cycles]
    expr {abs([wave::phase_error_deg $h3 $h2] - 2.0) < 0.05}
} -result 1

test least-both-orders {the smaller amplitude wins in either order} -body {
    list [wave::least {52.0 91.0}] [wave::least {91.0 52.0}]
} -result {52.0 52.0}

test nearest-both-orders {the code nearest the target wins in either order} -body {
    list [wave::nearest 2.0e6 {20 1.990e6 21 2.015e6}] [wave::nearest 2.0e6 {21 2.015e6 20 1.990e6}] \
        [wave::nearest 2.0e6 {20 1.985e6 21 2.012e6}] [wave::nearest 2.0e6 {21 2.012e6 20 1.985e6}]
} -result {20 20 21 21}

test nearest-empty-fails {an empty choice is refused} -body {
    wave::nearest 2.0e6 {}
} -returnCodes error -match glob -result {*nothing*}

test truncated-fails {a record cut in the middle of a line is refused} -body {
    wave::read_table [file join $cases truncated.txt]
} -returnCodes error -match glob -result {*fields*}

test garbled-fails {a value that is not a number is refused} -body {
    wave::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*bad number*}

test missing-fails {a missing record is refused} -body {
    wave::read_table [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*cannot read*}

test short-record-fails {too few cycles for a frequency} -body {
    wave::frequency $times $vo1 0.6 3.5e-6
} -returnCodes error -match glob -result {*whole cycles*}

test window-outside-fails {a Fourier window past the record's end is refused} -body {
    wave::fourier $times $vo1 $frequency $start [expr {$cycles + 2}]
} -returnCodes error -match glob -result {*outside the record*}

test missing-column-fails {an absent signal is refused} -body {
    wave::column $pair v(fout)
} -returnCodes error -match glob -result {*no column*}

# 2.00 MHz sines around 0.6 V with a given envelope, 10 ns samples from 0 to 20 us
proc enveloped {shape} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend times $t
        lappend values [expr {0.6 + [apply $shape $t] * sin(2 * acos(-1) * 2.0e6 * $t)}]
    }
    return [list $times $values]
}

# 2.5 times overshoot held to 3 us, then a 1 us decay: within 10% from 5.71 us
set overshoot {{t} {expr {$t < 3e-6 ? 0.25 * min($t / 1e-6, 1.0) : 0.1 + 0.15 * exp(-($t - 3e-6) / 1e-6)}}}
# rising from below with a 1 us time constant: within 10% from 2.30 us
set rising {{t} {expr {0.1 * (1.0 - exp(-$t / 1e-6))}}}

test settling-overshoot {an overshoot settles where its decay enters the band} -body {
    lassign [enveloped $overshoot] t v
    lassign [wave::settling $t $v 0.6 0.0 15e-6] time swing
    list [expr {$time > 5.2e-6 && $time < 6.3e-6}] [expr {abs($swing - 0.1) < 0.002}]
} -result {1 1}

test settling-from-below {a rising envelope settles at 2.3 us, not at its first cycle} -body {
    lassign [enveloped $rising] t v
    lassign [wave::settling $t $v 0.6 0.0 15e-6] time
    expr {$time > 1.8e-6 && $time < 2.9e-6}
} -result 1

test settling-band {a wider band settles earlier} -body {
    lassign [enveloped $overshoot] t v
    lassign [wave::settling $t $v 0.6 0.0 15e-6 0.1] narrow
    lassign [wave::settling $t $v 0.6 0.0 15e-6 0.3] wide
    expr {$wide < $narrow - 0.5e-6}
} -result 1

test settling-from-enable {the time counts from the enable edge} -body {
    lassign [enveloped $rising] t v
    lassign [wave::settling $t $v 0.6 0.0 15e-6] from_zero
    lassign [wave::settling $t $v 0.6 1e-6 15e-6] from_one
    expr {abs(($from_zero - $from_one) - 1e-6) < 1e-9}
} -result 1

test settling-unsettled-fails {an envelope still growing at the end of the record is refused} -body {
    lassign [enveloped {{t} {expr {0.01 * exp($t / 4e-6)}}}] t v
    wave::settling $t $v 0.6 0.0 15e-6
} -returnCodes error -match glob -result {*outside*}

test settling-short-fails {too few settled cycles are refused} -body {
    lassign [enveloped $rising] t v
    wave::settling $t $v 0.6 0.0 19e-6
} -returnCodes error -match glob -result {*whole cycles*}

test interpolate-cubic-exact {a cubic is read back exactly between uneven samples} -body {
    set t {0.0 0.3 1.1 1.5 2.6 3.0 4.2}
    set v [lmap x $t {expr {1.0 - 2.0 * $x + 0.5 * $x ** 3}}]
    set index 0
    set value [wave::interpolate_cubic $t $v 1.9 index]
    expr {abs($value - (1.0 - 3.8 + 0.5 * 1.9 ** 3)) < 1e-12}
} -result 1

test interpolate-cubic-closer {on an uneven grid a sine reads closer than by the linear rule} -body {
    set t {}
    set x 0.0
    set k 0
    while {$x < 1e-6} {
        lappend t $x
        set x [expr {$x + ($k % 3 == 0 ? 3e-9 : 1e-9)}]
        incr k
    }
    set v [lmap time $t {expr {sin(2 * acos(-1) * 2e6 * $time)}}]
    set cubic 0.0
    set linear 0.0
    set i 0
    set j 0
    for {set n 0} {$n < 400} {incr n} {
        set time [expr {0.1e-6 + $n * 2e-9}]
        set exact [expr {sin(2 * acos(-1) * 2e6 * $time)}]
        set cubic [expr {max($cubic, abs([wave::interpolate_cubic $t $v $time i] - $exact))}]
        set linear [expr {max($linear, abs([wave::interpolate $t $v $time j] - $exact))}]
    }
    expr {$cubic < $linear / 20.0}
} -result 1

cleanupTests
