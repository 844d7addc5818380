* main rectifier: three-stage dickson with forward body bias per diode

.subckt rectifier rf vout vss dnw well1 well2 well3 well4 well5 well6 node2 node4

* rf coupling into the odd nodes
* 0.8 pF with the 12 um diodes: the wider chain draws more power at a lower swing, which lowers the
* input q. Alone at tt and code 0 it gave 1.13 V at -8 dBm into 100 kohm (20 nH) and 0.81 V at
* -5 dBm into 20 kohm (19 nH), against 1.11 and 0.72 V for 4 um diodes behind 0.3 pF at 23 nH
xcc1 rf node1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc3 rf node3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc5 rf node5 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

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

* 12 um as three 4 um units in one instance
xm anode anode cathode pwell sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3

* well resistor to the own source, 1 Mohm, so 20 nA a code gives 20 mV of body bias
xr pwell cathode vss sky130_fd_pr__res_xhigh_po w=0.35 l=136

* rf coupling of the p-well to both terminals
* equal coupling keeps the p-well near the middle of the swing so neither junction rectifies the well current away
xka pwell anode sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xkk pwell cathode sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* deep n-well tied to the rail through 1 Mohm
* tied hard, its junction held the p-well at rf ground and the wells rectified their own bias away (1.05 V against 0.8 V at -8 dBm)
xrd dnwlocal dnw vss sky130_fd_pr__res_xhigh_po w=0.35 l=136

* p-well 13 x 2.4 um around the 12 um of device, deep n-well 16 x 5.4 um
xjw pwell dnwlocal rectifier_pw2dn area=31.2 perim=30.8
xjd vss dnwlocal rectifier_ps2dn area=86.4 perim=42.8

.ends rectifier_diode

* kit junctions without their series resistance
* The kit's pw2dn and ps2dn carry rs = 900e-12, which adds an internal node to each
* junction and made the whole macro stall on the p-wells. These copies set rs = 0, and
* fcs = 0.9 in place of the default 0.5: with the default, ngspice stops with timestep too
* small as soon as a junction's forward bias reaches half of php (0.267 V), with the kit's
* model as much as with a copy. Nothing else is changed, so current and reverse capacitance
* are the kit's; tests/unit/junction_copy.sh holds them to the kit's subcircuits.
.subckt  rectifier_pw2dn a c mult=1
+ area=1 perim=1

Drectifier_pw2dn a c diodeint area = {area} pj = {perim}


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

.ends rectifier_pw2dn

.subckt  rectifier_ps2dn a c mult=1
+ area=1 perim=1

Drectifier_ps2dn a c rectifier_ps2dn_diode area = {area} pj = {perim}


.model rectifier_ps2dn_diode d 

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

.ends rectifier_ps2dn
