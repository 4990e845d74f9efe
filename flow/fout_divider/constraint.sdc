# FOUT divider constraints

set clock_period 250.0
set io_fraction 0.2

# comparator output, with margin over code 63 at about 3.1 MHz
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [get_ports tm]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [get_ports fout]
set_load 0.05 [get_ports fout]

# TM comes from the tester with no relation to clk. It only reaches the
# asynchronous clears of the release synchroniser: the assertion is meant to
# be asynchronous and the release is resynchronised by two flip-flops, so
# recovery and removal from TM are not timed. The counter's clear comes from
# the synchroniser's second stage and stays timed.
set_false_path -from [get_ports tm]
