.include "$ROOT/build/fsm/cosim_cells.spice"

.subckt cal_fsm clk por_n rose valid force code_in0 code_in1 code_in2 code_in3
+ code0 code1 code2 code3 strobe sample_a sample_b tilt done rail vss

* input bridges
ainput [clk por_n rose valid force code_in3 code_in2 code_in1 code_in0]
+ [dclk dpor_n drose dvalid dforce dcode_in3 dcode_in2 dcode_in1 dcode_in0] threshold

* the rail sits between 1.6 and 1.95 V, and a single level keeps the bridge
* from passing unknown states on a slow edge
.model threshold adc_bridge (in_low=0.85 in_high=0.85 rise_delay=1p fall_delay=1p)

* logic
* Icarus maps a vector port most significant bit first, so code_in3 and
* code3 lead their groups.
alogic [dclk dpor_n drose dvalid dforce dcode_in3 dcode_in2 dcode_in1 dcode_in0]
+ [dcode3 dcode2 dcode1 dcode0 dstrobe dsample_a dsample_b dtilt ddone] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/fsm/cal_fsm.vvp"] delay=1p

* output bridges
aoutput [dcode3 dcode2 dcode1 dcode0 dstrobe dsample_a dsample_b dtilt ddone]
+ [acode3 acode2 acode1 acode0 astrobe asample_a asample_b atilt adone] level
.model level dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

* rail drivers
xcode0 acode0 vss vss rail rail code0 sky130_fd_sc_hd__buf_2
xcode1 acode1 vss vss rail rail code1 sky130_fd_sc_hd__buf_2
xcode2 acode2 vss vss rail rail code2 sky130_fd_sc_hd__buf_2
xcode3 acode3 vss vss rail rail code3 sky130_fd_sc_hd__buf_2
xstrobe astrobe vss vss rail rail strobe sky130_fd_sc_hd__buf_2
xsample_a asample_a vss vss rail rail sample_a sky130_fd_sc_hd__buf_2
xsample_b asample_b vss vss rail rail sample_b sky130_fd_sc_hd__buf_2
xtilt atilt vss vss rail rail tilt sky130_fd_sc_hd__buf_2
xdone adone vss vss rail rail done sky130_fd_sc_hd__buf_2
.ends
