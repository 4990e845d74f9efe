# FOUT divider through OpenROAD-flow-scripts, judged at the slow and fast corners

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc last_count {file pattern} {
    if {![file exists $file]} {fail "missing $file"}
    set channel [open $file]
    set text [read $channel]
    close $channel
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {fail "no line like '$pattern' in $file"}
    return [lindex $matches end]
}

proc count_lines {file pattern} {
    if {![file exists $file]} {fail "missing $file"}
    set channel [open $file]
    set text [read $channel]
    close $channel
    return [regexp -all -line $pattern $text]
}

foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {fail "$name is not set"}
}
foreach tool {make openroad} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on PATH"}
}

set root [pwd]
set config [file join $root flow fout_divider config.mk]
set constraints [file join $root flow fout_divider constraint.sdc]
set sta_script [file join $root flow fout_divider sta.tcl]
set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set run_dir [file normalize $::env(SIGNOFF_DIR)]
set work [file join $run_dir orfs]
set results [file join $work results sky130hd fout_divider base]
set reports [file join $work reports sky130hd fout_divider base]
set logs [file join $work logs sky130hd fout_divider base]

# stock flow
# The flow runs from the run folder, because OpenRCX drops a scratch file in
# the current directory and ORFS would otherwise run in $FLOW_HOME.
file delete -force $work
file mkdir $work
cd $work
set start [clock milliseconds]
set status [catch {
    exec make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
        WORK_HOME=$work NUM_CORES=2 finish >& [file join $run_dir flow.log]
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
cd $root
puts [format "flow: wall time %.0f s" $seconds]
if {$status} {
    catch {exec tail -n 30 [file join $run_dir flow.log]} tail
    puts stderr $tail
    fail "ORFS stopped: see [file join $run_dir flow.log]"
}
foreach file {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $file]]} {fail "missing $file"}
}

# violations after detailed routing
# Both reports are empty on a clean route, so the route log's own summary
# lines must be there as well.
set route_log [file join $logs 5_2_route.log]
set drc_report [count_lines [file join $reports 5_route_drc.rpt] {^\s*violation type:}]
regexp {= (\d+)} [last_count $route_log {Number of violations = \d+}] -> drc_log
set antenna_report [count_lines [file join $reports drt_antennas.log] {^\s*Net:}]
regexp {Found (\d+)} [last_count $route_log {Found \d+ net violations}] -> antenna_log
set drc [expr {max($drc_report, $drc_log)}]
set antenna [expr {max($antenna_report, $antenna_log)}]
puts "flow: $drc routing violations, $antenna antenna violations"

# sign-off timing, one corner at a time
set corners [dict create \
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
set setup {}
set hold {}
dict for {corner lib} $corners {
    set ::env(FLOW_ODB) [file join $results 6_final.odb]
    set ::env(FLOW_SPEF) [file join $results 6_final.spef]
    set ::env(FLOW_SDC) $constraints
    set ::env(FLOW_LIB) [file join $lib_dir $lib]
    set ::env(FLOW_REPORT) [file join $run_dir sta_$corner.rpt]
    set sta_log [file join $run_dir sta_$corner.log]
    if {[catch {
        exec openroad -no_init -no_splash -threads 2 -exit $sta_script >& $sta_log
    } message]} {
        fail "openroad STA at $corner failed: see $sta_log"
    }
    regexp {sta: setup (\S+)} [last_count $sta_log {^sta: setup \S+$}] -> corner_setup
    regexp {sta: hold (\S+)} [last_count $sta_log {^sta: hold \S+$}] -> corner_hold
    foreach value [list $corner_setup $corner_hold] {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            fail "unparsed slack '$value' at $corner"
        }
    }
    puts "flow: $corner setup $corner_setup ns, hold $corner_hold ns"
    lappend setup $corner_setup
    lappend hold $corner_hold
}

puts "violations = [expr {$drc + $antenna}]"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
