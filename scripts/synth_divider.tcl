# Synthesis of the FOUT divider to sky130_fd_sc_hd (run with yosys -c)

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/digital/fout_divider.v

file mkdir [file dirname $output]

yosys read_liberty -lib $liberty
yosys read_slang rtl/fout_divider.sv --top fout_divider
yosys synth -top fout_divider -flatten

# cell mapping
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

yosys check -assert
yosys tee -o build/digital/fout_divider.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $output
