package ifneeded wave 1.0 [list source [file join $dir wave.tcl]]
