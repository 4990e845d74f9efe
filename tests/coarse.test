package require tcltest
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. scripts]
package require model

# four settings about 11% apart, fine range 1.5 at each
set ends {0 {1.80e6 2.70e6} 1 {1.62e6 2.43e6} 2 {1.46e6 2.19e6} 3 {1.31e6 1.97e6}}

test coarse-nearest-middle {the setting whose geometric middle is nearest 2.00 MHz} -body {
    model::coarse_setting $ends 2.0e6
} -result 1

test coarse-both-orders {the same pick with the settings in reverse order} -body {
    set reversed {}
    foreach setting [lreverse [dict keys $ends]] {
        dict set reversed $setting [dict get $ends $setting]
    }
    model::coarse_setting $reversed 2.0e6
} -result 1

test coarse-not-code-32 {a wide lower end moves the pick, as the middle and not one end decides} -body {
    # setting 0's middle is 1.98 MHz and setting 1's 2.06 MHz
    model::coarse_setting {0 {1.40e6 2.80e6} 1 {1.90e6 2.23e6}} 2.0e6
} -result 0

test coarse-other-range {the 1.00 MHz range judges against its own frequency} -body {
    model::coarse_setting {0 {0.90e6 1.35e6} 1 {0.81e6 1.22e6} 2 {0.73e6 1.10e6}} 1.0e6
} -result 1

test coarse-garbled-fails {a setting without two frequencies is refused} -body {
    model::coarse_setting {0 {1.7e6 2.5e6} 1 {1.5e6}} 2.0e6
} -returnCodes error -match glob -result {*no frequency pair*}

test coarse-empty-fails {no settings are refused} -body {
    model::coarse_setting {} 2.0e6
} -returnCodes error -match glob -result {*no setting*}

cleanupTests
