yosys -import

foreach source {rtl/cal_fsm.sv scripts/fsm_spice.py} {
    if {![file exists $source]} { error "fsm_synth: $source is missing" }
}

set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/fsm
file mkdir $out

# synthesis
read_liberty -lib $liberty
read_slang rtl/cal_fsm.sv
hierarchy -check -top cal_fsm
synth -top cal_fsm -flatten
dfflibmap -liberty $liberty

# Power-gating and isolation cells are kept out because the logic has a
# single supply, and delay cells because nothing here is timed by them.
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
opt_clean -purge
check -assert
stat -liberty $liberty

# netlists
write_verilog -noattr $out/cal_fsm.v
write_json $out/cal_fsm.json
exec python3 scripts/fsm_spice.py $cells/spice/sky130_fd_sc_hd.spice $out/cal_fsm.spice --json $out/cal_fsm.json
exec python3 scripts/fsm_spice.py $cells/spice/sky130_fd_sc_hd.spice $out/cosim_cells.spice --cells sky130_fd_sc_hd__buf_2

# co-simulation model
exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s cal_fsm -o $out/cal_fsm.vvp rtl/cal_fsm.sv $cells/verilog/primitives.v $cells/verilog/sky130_fd_sc_hd.v
