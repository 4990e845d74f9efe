package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots plots.tcl]

# Sine pair at 2.00 MHz on an uneven time grid, like an ngspice transient.
# Vo1 carries a 2nd harmonic at -40 dBc and a 3rd at -50 dBc, Vo2 a 3rd at -30 dBc.
proc sine_pair {cycles} {
    set pi [expr {acos(-1)}]
    set times {}
    set vo1 {}
    set vo2 {}
    set time 0.0
    set k 0
    while {$time <= $cycles / 2.0e6} {
        set w [expr {2.0 * $pi * 2.0e6 * $time}]
        lappend times $time
        lappend vo1 [expr {0.6 + 0.1 * sin($w) + 0.001 * sin(2.0 * $w) + 0.000316228 * sin(3.0 * $w + 0.4)}]
        lappend vo2 [expr {0.6 + 0.08 * cos($w) + 0.00252982 * cos(3.0 * $w)}]
        set time [expr {$time + 2e-9 * (1.0 + 0.5 * sin($k * 0.37))}]
        incr k
    }
    return [list $times $vo1 $vo2]
}

# sweep tables go to a temporary file, not the working directory
proc table_file {text} {
    set handle [file tempfile path plots_table.txt]
    puts $handle $text
    close $handle
    return $path
}

lassign [sine_pair 40] times vo1 vo2
set result [plots::record_spectrum $times $vo1 $vo2 32]
lassign [plots::harmonics $result] harmonics1 harmonics2

test spectrum-frequency {fundamental read as 2.00 MHz} -body {
    expr {abs([dict get $result frequency] - 2.0e6) / 2.0e6 < 1e-5}
} -result 1

test spectrum-fundamental {100 mV and 80 mV fundamentals} -body {
    lassign [dict get $result fundamental] one two
    list [expr {abs($one - 0.1) < 1e-4}] [expr {abs($two - 0.08) < 1e-4}]
} -result {1 1}

# A factor of 2 on a harmonic is 6 dB, so 0.1 dB catches it
test spectrum-harmonics-vo1 {Vo1 2nd at -40 dBc and 3rd at -50 dBc within 0.1 dB} -body {
    list [expr {abs([lindex $harmonics1 0] + 40.0) < 0.1}] [expr {abs([lindex $harmonics1 1] + 50.0) < 0.1}]
} -result {1 1}

test spectrum-harmonics-vo2 {Vo2 3rd at -30 dBc and no 2nd, so the columns are not swapped} -body {
    list [expr {[lindex $harmonics2 0] < -90.0}] [expr {abs([lindex $harmonics2 1] + 30.0) < 0.1}]
} -result {1 1}

test spectrum-between {no leakage halfway between the 2nd and 3rd harmonics} -body {
    set bin [expr {round(2.5 * [dict get $result cycles])}]
    expr {[lindex [dict get $result levels] 0 $bin] < -90.0}
} -result 1

test spectrum-too-short {a record of 10 cycles is refused for a 32-cycle spectrum} -body {
    lassign [sine_pair 10] short1 short2 short3
    plots::record_spectrum $short1 $short2 $short3 32
} -returnCodes error -match glob -result {*only 8 whole cycles*need 32*}

test code-table-header {a sweep table with the wrong header is refused} -setup {
    set path [table_file "code f_hz amplitude_mv\n0 1.3e6 60"]
} -body {
    plots::read_code_table $path {code f_mhz amplitude_mv}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*header*}

test code-table-short {a sweep table with 63 codes is refused} -setup {
    set lines [list "code f_mhz amplitude_mv"]
    for {set code 0} {$code < 63} {incr code} {
        lappend lines "$code [expr {1.3 + 0.02 * $code}] 60"
    }
    set path [table_file [join $lines \n]]
} -body {
    plots::read_code_table $path {code f_mhz amplitude_mv}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*63 codes, expected 64*}

# 63.5 units over 63 steps: the wide step reads 1.5 / (63.5 / 63) - 1, the others 1 / (63.5 / 63) - 1
test dnl-known {one step of 1.5 units among steps of 1} -body {
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lappend currents [expr {$code < 32 ? $code : $code + 0.5}]
    }
    set steps [plots::dnl $currents]
    list [llength $steps] [format %.4f [lindex $steps 31]] [format %.4f [lindex $steps 30]]
} -result {63 0.4882 -0.0079}

cleanupTests
