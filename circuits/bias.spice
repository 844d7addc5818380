.subckt bias rail vss ibias

* pmos mirror
xpa ngate pgate rail rail sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb pgate pgate rail rail sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* core
* weak inversion at about 60 nA a branch, three times the output, so the resistor sees
* n*kT/q*ln(4); gate area is kept small because the settling tail is gate capacitance against gm
xna ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb1 pgate ngate rsense vss sky130_fd_pr__nfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnb2 pgate ngate rsense vss sky130_fd_pr__nfet_01v8 w=2.52 l=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* same width and material as the well resistors, so the dac current times a well resistor tracks the resistor corners
xr rsense vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=120

* output sink
xno ibias ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* the rail edge couples into kick and turns on xsu, which pulls pgate down until
* the core conducts and xoff discharges kick again
xck rail kick sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xoff kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
