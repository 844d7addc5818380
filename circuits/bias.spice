.subckt bias rail vss ibias

* pmos mirror
* w=1 l=2, the welldac unit, so every mirror in the well-bias path is made of one device
xp1 nd pg rail rail sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 pg pg rail rail sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold-difference core
* xn1 (standard) and xn2 (low-vt) run at equal current, so the resistor carries the difference of
* their thresholds, about 93 mV, which moves by a few mV over corners and temperature
* the lvt cascodes give xn1 and the output sink the same drain voltage and keep the ibias swing off nd
xn1c nd nd n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 n1 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 pg nd rs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* five well resistors in series
* same material, width and length as the rectifier's well resistors, so ibias times a well
* resistor is 93 mV / 5, near 19 mV, at every resistor corner and temperature
xr1 rs r1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
xr2 r1 r2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
xr3 r2 r3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
xr4 r3 r4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
xr5 r4 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=136

* output sink, one unit of xn1 with its cascode
xnoc ibias nd no vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno no nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* the rail edge lifts kick, xsu pushes current from pg into nd until the core conducts, and
* xoff then holds kick low; xoff is standard-vt because a low-vt one empties kick before the core starts
xck rail kick sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xsu pg kick nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff kick nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
