# FOUT divider benches in Icarus: random TM against the model, and power-up unknowns

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {fail "SIGNOFF_DIR is not set"}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
}

set run_dir [file normalize $::env(SIGNOFF_DIR)]
file mkdir $run_dir

# bench, its final line, and the figure it gives
set benches {
    fout_divider_tb {^fout_divider_tb: (\d+) checks, (\d+) mismatches, (\d+) FOUT rises} failures
    fout_divider_reset_tb {^fout_divider_reset_tb: (\d+) checks, (\d+) unknowns, (\d+) FOUT rises} unknowns
}

set figures {}
foreach {bench pattern figure} $benches {
    set image [file join $run_dir $bench.vvp]
    set compile_log [file join $run_dir $bench.compile.log]
    set run_log [file join $run_dir $bench.log]
    file delete $image

    if {[catch {
        exec iverilog -g2012 -Wall -Wno-timescale -o $image -s $bench tb/$bench.sv rtl/fout_divider.sv >& $compile_log
    }] || ![file exists $image]} {
        catch {exec cat $compile_log} text
        puts stderr $text
        fail "$bench does not compile"
    }

    if {[catch {exec vvp -n $image >& $run_log}]} {
        fail "$bench stopped: see $run_log"
    }

    set channel [open $run_log]
    set text [read $channel]
    close $channel
    if {![regexp -line $pattern $text line checks count rises]} {
        fail "$bench gave no final line: see $run_log"
    }
    # a bench that never saw FOUT toggle has judged nothing
    if {$checks == 0 || $rises == 0} {
        fail "$bench judged nothing ($checks checks, $rises FOUT rises)"
    }
    puts "logic: $line"
    dict set figures $figure $count
}

puts "failures = [dict get $figures failures]"
puts "unknowns = [dict get $figures unknowns]"
