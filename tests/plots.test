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

# Sweep tables of every corner, range and setting. Each setting's geometric middle
# sqrt(f(0) f(63)) is the range's target times the factor given, so the coarse rule
# keeps CB 1 at slow (below the target), CB 1 at tt (above) and CB 3 at fast.
set middles {slow {1.10 0.98 0.87 0.78} tt {1.15 1.03 0.92 0.82} fast {1.40 1.25 1.12 0.995}}

# sweep folders, records and drawings go to a scratch folder, not the working directory
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots_test_[pid]]
file mkdir $scratch

proc sweep_folder {} {
    global middles scratch
    set folder [file join $scratch sweeps_[incr ::folders]]
    file mkdir $folder
    foreach range {0 1} target {2.0 1.0} {
        dict for {corner factors} $middles {
            foreach setting {0 1 2 3} factor $factors {
                set handle [open [file join $folder sweep_${corner}_rng${range}_cb$setting.txt] w]
                puts $handle "code f_mhz amplitude_mv"
                for {set code 0} {$code < 64} {incr code} {
                    set frequency [expr {$target * $factor * (0.8 + 0.5 * $code / 63.0) / sqrt(0.8 * 1.3)}]
                    puts $handle [format "%d %.6f 70.0" $code $frequency]
                }
                close $handle
            }
        }
    }
    return $folder
}
set folders 0

test sweeps-kept {the coarse rule keeps CB 1, 1 and 3 in both ranges} -setup {
    set folder [sweep_folder]
} -body {
    set sweeps [plots::read_sweeps $folder]
    list [dict get $sweeps 0 kept] [dict get $sweeps 1 kept] [llength [dict get $sweeps 1 columns]]
} -cleanup {
    file delete -force $folder
} -result {{slow 1 tt 1 fast 3} {slow 1 tt 1 fast 3} 12}

test sweeps-columns {columns run CB 0 to 3 at slow, tt and fast, 1.00 MHz range at half} -setup {
    set folder [sweep_folder]
} -body {
    set sweeps [plots::read_sweeps $folder]
    # tt, CB 2, code 63 in each range
    list [format %.4f [lindex [dict get $sweeps 0 columns] 6 63]] [format %.4f [lindex [dict get $sweeps 1 columns] 6 63]]
} -cleanup {
    file delete -force $folder
} -result [list [format %.4f [expr {2.0 * 0.92 * 1.3 / sqrt(0.8 * 1.3)}]] [format %.4f [expr {0.92 * 1.3 / sqrt(0.8 * 1.3)}]]]

test sweeps-missing-row {a sweep table without code 17 is refused} -setup {
    set folder [sweep_folder]
    set path [file join $folder sweep_fast_rng1_cb2.txt]
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set handle [open $path w]
    puts $handle [join [lreplace $lines 18 18] \n]
    close $handle
} -body {
    plots::read_sweeps $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*sweep_fast_rng1_cb2.txt line 19 has code 18, expected 17*}

test sweeps-missing-table {a folder without the slow, CB 3 table of the 1.00 MHz range is refused} -setup {
    set folder [sweep_folder]
    file delete [file join $folder sweep_slow_rng1_cb3.txt]
} -body {
    plots::read_sweeps $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*cannot read*sweep_slow_rng1_cb3.txt*}

# Record of a start-up with a known envelope: EN at 1 us, 2.00 MHz, both outputs
# at twice their settled swing until a rising crossing of their own (6.25 us for
# Vo1, 6.625 us for Vo2), then 100 mV and 80 mV. Every cycle from the first one
# holds 90%, so start-up ends with the first whole cycle of Vo1 (0.75 us after EN),
# and settling with the last large cycle of Vo2 (5.625 us after EN).
proc startup_record {} {
    set pi [expr {acos(-1)}]
    set path [file join $::scratch startup_[incr ::records].txt]
    set handle [open $path w]
    puts $handle "time v(vo1) v(vo2)"
    set time 0.0
    set k 0
    while {$time <= 20e-6} {
        set phase [expr {2.0 * $pi * 2.0e6 * ($time - 1.25e-6)}]
        if {$time < 1e-6} {
            set one 0.6
            set two 0.6
        } else {
            set one [expr {0.6 + ($time < 6.25e-6 ? 0.2 : 0.1) * sin($phase)}]
            set two [expr {0.6 + ($time < 6.625e-6 ? 0.16 : 0.08) * cos($phase)}]
        }
        puts $handle [format "%.12e %.9f %.9f" $time $one $two]
        set time [expr {$time + 2e-9 * (1.0 + 0.5 * sin($k * 0.37))}]
        incr k
    }
    close $handle
    return $path
}
set records 0

test settling-known {start-up 0.75 us, settling 5.625 us, settled swings 100 and 80 mV} -setup {
    set path [startup_record]
} -body {
    set figures [plots::settling_figures $path 1e-6 10e-6]
    list [format %.3f [dict get $figures startup_us]] [format %.3f [dict get $figures settle_us]] \
        [format %.1f [dict get $figures vo1_mv]] [format %.1f [dict get $figures vo2_mv]]
} -cleanup {
    file delete $path
} -result {0.750 5.625 100.0 80.0}

test settling-envelope {the envelope starts after EN and reads 200 mV, then 100 mV on Vo1} -setup {
    set path [startup_record]
} -body {
    set envelope [dict get [plots::settling_figures $path 1e-6 10e-6] vo1_envelope]
    list [expr {[lindex $envelope 0] > 0}] [format %.1f [lindex $envelope 1]] [format %.1f [lindex $envelope end]]
} -cleanup {
    file delete $path
} -result {1 200.0 100.0}

test settling-short {a record that ends before its settled window is refused} -setup {
    set path [startup_record]
} -body {
    plots::settling_figures $path 1e-6 19.5e-6
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*whole cycles*}

test settling-draw {two panels drawn from two records} -setup {
    set first [startup_record]
    set second [startup_record]
    set work [file join $scratch settling_work]
} -body {
    plots::plot_settling [dict create -input [list $first $second] -settled 10e-6 -enable 1e-6 \
        -label "synthetic" -output [file join $work settling.png] -work $work]
    expr {[file size [file join $work settling.png]] > 1000}
} -cleanup {
    file delete $first $second
    file delete -force $work
} -result 1

test frequency-draw {two panels drawn from the sweep folder} -setup {
    set folder [sweep_folder]
    set work [file join $scratch frequency_work]
} -body {
    plots::plot_frequency [dict create -input $folder -label "synthetic" \
        -output [file join $work frequency.png] -work $work]
    expr {[file size [file join $work frequency.png]] > 1000}
} -cleanup {
    file delete -force $folder $work
} -result 1

test options-start-count {three start times for two records are refused} -body {
    plots::per_record [dict create -input {a b} -start {1e-6 2e-6 3e-6}] -start
} -returnCodes error -match glob -result {*3 values for 2 records*}

file delete -force $scratch
cleanupTests
