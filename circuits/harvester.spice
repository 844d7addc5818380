* harvester top level: blocks, kit input buffers and estimated wire loads
* the deck includes a cal_fsm definition first (kit-cell netlist or co-simulation)

.subckt harvester rf vout vss rail clk force code_in0 code_in1 code_in2 code_in3 code0 code1 code2 code3 done

* main rectifier, deep n-wells tied to the rail
xrect rf vout vss rail well1 well2 well3 well4 well5 well6 node2 node4 rectifier

* control rail
xstart rf rail vss done startup
xclamp rail vss clamp
xpor rail vss por_n por
xbias rail vss ibias bias

* well bias
xdac rail vss ibias code0 code1 code2 code3 well1 well2 well3 well4 well5 well6 node2 node4 vout welldac

* decision path
xhold vout hold_a hold_b sample_a sample_b rail vss hold
xcomp hold_a hold_b strobe tilt rose valid rail vss comparator

* calibration logic
xfsm clk_in por_n rose valid force_in code_in0_in code_in1_in code_in2_in code_in3_in
+ code0 code1 code2 code3 strobe sample_a sample_b tilt done rail vss cal_fsm

* input buffers on the rail
* the pins see only gates, so nothing is drawn from the sensor node while the rail is down
xbclk clk vss vss rail rail clk_in sky130_fd_sc_hd__clkbuf_1
xbforce force vss vss rail rail force_in sky130_fd_sc_hd__buf_1
xbcode0 code_in0 vss vss rail rail code_in0_in sky130_fd_sc_hd__buf_1
xbcode1 code_in1 vss vss rail rail code_in1_in sky130_fd_sc_hd__buf_1
xbcode2 code_in2 vss vss rail rail code_in2_in sky130_fd_sc_hd__buf_1
xbcode3 code_in3 vss vss rail rail code_in3_in sky130_fd_sc_hd__buf_1

* estimated wire loads
* rf and the chain nodes are short wide metal in the rectifier's floorplan, the rest are routed nets
cwrf rf vss 8f
cwout vout vss 6f
cwn2 node2 vss 3f
cwn4 node4 vss 3f
cww1 well1 vss 2f
cww2 well2 vss 2f
cww3 well3 vss 2f
cww4 well4 vss 2f
cww5 well5 vss 2f
cww6 well6 vss 2f
cwrail rail vss 20f
cwha hold_a vss 1f
cwhb hold_b vss 1f
cwbias ibias vss 3f
cwc0 code0 vss 4f
cwc1 code1 vss 4f
cwc2 code2 vss 4f
cwc3 code3 vss 4f
cwst strobe vss 3f
cwsa sample_a vss 3f
cwsb sample_b vss 3f
cwtl tilt vss 3f
cwrs rose vss 3f
cwvl valid vss 3f
cwdn done vss 4f
cwpor por_n vss 3f

.ends harvester
