.subckt por rail vss por_n

* rail divider
* about 31 mohm in xhigh_po, 58 na at 1.8 v typical; the pair compares high - low against the
* threshold difference of nfet_01v8 and nfet_01v8_lvt, which moves only a few mv over corners
xrtop1 rail top vss sky130_fd_pr__res_xhigh_po w=0.35 l=968
xrtop2 top high vss sky130_fd_pr__res_xhigh_po w=0.35 l=1148
xrmid high low vss sky130_fd_pr__res_xhigh_po w=0.35 l=368
xrbot low vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2507

* divider compensation
* capacitors sized inversely to the resistors, so the taps follow a fast rail edge
xctop1 rail top sky130_fd_pr__cap_mim_m3_1 w=14.3 l=14.3
xctop2 top high sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xcmid high low sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcbot low vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* hysteresis
* the switch is open throughout the reset, so the release threshold never rests on a weak device at a low rail
xsw top reset rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold pair
* 2 x 2 um each to keep the offset small against the 75 mv/v divider ratio; the tail resistor
* sets the pair current without a bias generator that could sit off at a low rail
xa da low tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb db high tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt tail vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2720

* ramp boost
* about 50 ff from the rail into a diode adds c*dv/dt to the tail while the rail moves and nothing once it rests
xcb rail boost sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbd boost boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt tail boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror
xpa da da rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb db da rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds db at the rail on a ramp while the pair has no current
xcd rail db sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gain stage
* copy of the diode current, sink twice the source, so the stage defaults low while unbiased
xpc copy da rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc copy copy vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p trip db rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n trip copy vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
* the first inverter is skewed high and the second uses a pfet_01v8 pull-up, which is off below
* about 0.9 v, so por_n stays low at a low rail whatever the comparator does
* xct keeps trip low on a fast edge; without it the 0.1 us ramp released at 1.55 v
xct trip vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xo1p reset trip rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1n reset trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2p por_n reset rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2n por_n reset vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends
