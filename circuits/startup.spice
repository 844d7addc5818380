* start-up rectifier: four-stage dickson of low-vt diodes onto the control rail

.subckt startup rf rail vss done

* rf coupling into the odd nodes
* 150 fF is several times the node capacitance, so the node swing stays near the pad swing
xcc1 rf node1 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcc3 rf node3 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcc5 rf node5 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcc7 rf node7 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* interstage capacitors
xcs2 node2 vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcs4 node4 vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcs6 node6 vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* diode chain, anode to cathode
xd1 vss node1 rail startup_diode
xd2 node1 node2 rail startup_diode
xd3 node2 node3 rail startup_diode
xd4 node3 node4 rail startup_diode
xd5 node4 node5 rail startup_diode
xd6 node5 node6 rail startup_diode
xd7 node6 node7 rail startup_diode
xd8 node7 rail rail startup_diode

* rail capacitor, 2 pF
* it carries the 0.25 pC of a clock edge with a dip of about 0.13 V
xcrail rail vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* done is not used yet: the strong and keep-alive sections are not split in this cut
.ends startup

* low-vt diode in its own p-well, the p-well tied to the anode
* the body is forward biased by the drop while the diode conducts and reverse biased while it blocks
.subckt startup_diode anode cathode dnw
xm anode anode cathode anode sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends startup_diode
