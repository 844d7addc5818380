* start-up rectifier: four-stage dickson of low-vt diodes onto the control rail

.subckt startup rf rail vss done

* rf coupling into the odd nodes
* 220 fF: at -8 dBm, tt, 19 nH and a rail held at 1.75 V, 150, 220 and 290 fF gave 1.51, 1.75 and
* 1.92 uA, with 1.036, 1.021 and 1.011 V from the main rectifier; wider diodes gave less of both,
* because their capacitance detunes the pad
xcc1 rf node1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xcc3 rf node3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xcc5 rf node5 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xcc7 rf node7 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* interstage capacitors
xcs2 node2 vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xcs4 node4 vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xcs6 node6 vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* diode chain, two diodes a p-well
xp1 vss node1 node2 rail vss startup_pair
xp2 node2 node3 node4 rail vss startup_pair
xp3 node4 node5 node6 rail vss startup_pair
xp4 node6 node7 rail rail vss startup_pair

* rail capacitor, 2 pF
* it carries the 0.25 pC of a clock edge with a dip of about 0.13 V
xcrail rail vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* done is unused: a strong section that done cuts off is not built
.ends startup

* two low-vt diodes in one p-well on the even node below them
* each p-well sits on a node without rf, so its junction to the deep n-well loads no odd node;
* a p-well on each anode put about 5.5 fF on every odd node and detuned the pad, which left the main
* rectifier 0.91 V against 1.04 V for the pairs at about the same rail current
* the lower diode's body is its anode, the upper one's sits one stage below its own anode
.subckt startup_pair low odd high dnw vss
xm1 low low odd low sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 odd odd high low sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p-well 5 x 2.4 um, deep n-well 8 x 5.4 um on the rail
xjw low dnw startup_pw2dn area=12 perim=14.8
xjd vss dnw startup_ps2dn area=43.2 perim=27
.ends startup_pair

* kit junctions without their series resistance, as in the main rectifier
* rs = 0 and fcs = 0.9 are the only changes; tests/unit/junction_copy.sh holds them to the kit's subcircuits
.subckt  startup_pw2dn a c mult=1
+ area=1 perim=1

Dstartup_pw2dn a c diodeint area = {area} pj = {perim}


.model diodeint d 
+ level = 3
*
*PARAMETERS TO MAKE MODEL INTO CADFLOW
*
+ tlevc = 1
+ area = 1e12
*
*JUNCTION CAPACITANCE PARAMETERS
*
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ fcs = 0.9
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
*
*DIODE IV PARAMETERS
*
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ rs = 0
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
*
*DEFAULT PARAMETERS
*
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0

.ends startup_pw2dn

.subckt  startup_ps2dn a c mult=1
+ area=1 perim=1

Dstartup_ps2dn a c startup_ps2dn_diode area = {area} pj = {perim}


.model startup_ps2dn_diode d 

+ level = 3
*
*PARAMETERS TO MAKE MODEL INTO CADFLOW
*
+ tlevc = 1
+ area = 1e12
*
*JUNCTION CAPACITANCE PARAMETERS
*
+ cj = {sw_dnw_sub_cj*1e-12}
+ mj = 0.49
+ pb = 0.5348
+ cjsw = {8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw = 0.20024
+ php = 0.5348
+ fcs = 0.9
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
*
*DIODE IV PARAMETERS
*
+ js = 6.1049e-017
+ jsw = 8.1115e-016
+ n = 1.0791
+ rs = 0
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 1.0
+ tref = 30
*
*DEFAULT PARAMETERS
*
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0

.ends startup_ps2dn
