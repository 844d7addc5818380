* main rectifier: three-stage dickson with forward body bias per diode

.subckt rectifier rf vout vss dnw well1 well2 well3 well4 well5 well6 node2 node4

* rf coupling into the odd nodes
* 0.3 pF keeps the input capacitance low enough for a q 15 l-match; larger coupling lost more in the match than it gained in stage swing
xcc1 rf node1 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcc3 rf node3 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
xcc5 rf node5 sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* interstage and output capacitors
* 0.5 pF output settles within one 100 ns clock cycle into 100 kohm and the chain resistance
xcs2 node2 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcs4 node4 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xco vout vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* diode chain, anode to cathode
xd1 vss node1 well1 dnw vss rectifier_diode
xd2 node1 node2 well2 dnw vss rectifier_diode
xd3 node2 node3 well3 dnw vss rectifier_diode
xd4 node3 node4 well4 dnw vss rectifier_diode
xd5 node4 node5 well5 dnw vss rectifier_diode
xd6 node5 vout well6 dnw vss rectifier_diode

.ends rectifier

* one diode-connected nfet in its own p-well and deep n-well
.subckt rectifier_diode anode cathode pwell dnw vss

* w 4 um: wider diodes lowered the input resistance less than their capacitance detuned the match
xm anode anode cathode pwell sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* well resistor to the own source, 1 Mohm, so 20 nA a code gives 20 mV of body bias
xr pwell cathode vss sky130_fd_pr__res_xhigh_po w=0.35 l=136

* rf coupling of the p-well to both terminals
* equal coupling keeps the p-well near the middle of the swing so neither junction rectifies the well current away
xka pwell anode sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xkk pwell cathode sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* deep n-well tied to the rail through 1 Mohm
* tied hard, its junction held the p-well at rf ground and the wells rectified their own bias away (1.05 V against 0.8 V at -8 dBm)
xrd dnwlocal dnw vss sky130_fd_pr__res_xhigh_po w=0.35 l=136

* minimum p-well 5 x 2.4 um, deep n-well 8 x 5 um
xjw pwell dnwlocal sky130_fd_pr__model__parasitic__diode_pw2dn area=12 perim=15
xjd vss dnwlocal sky130_fd_pr__model__parasitic__diode_ps2dn area=40 perim=26

.ends rectifier_diode
