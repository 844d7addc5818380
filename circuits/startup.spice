* start-up rectifier: four-stage dickson of low-vt diodes onto the control rail

.subckt startup rf rail vss done

* rf coupling into the odd nodes
* 0.29 pF: raised from 0.2 pF, it gave about 4% more rail current at -10 dBm
xcc1 rf node1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc3 rf node3 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc5 rf node5 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcc7 rf node7 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* interstage capacitors
xcs2 node2 vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcs4 node4 vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcs6 node6 vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* keep-alive chain, anode to cathode
* diodes 2, 4, 6 and 8 keep their bodies at vss: a p-well on their swinging anodes rises above the
* rail-tied deep n-well at the crests, and that junction stopped the transient with timestep too small
xd1 vss node1 vss vss startup_diode
xd2 node1 node2 vss vss startup_diode
xd3 node2 node3 node2 vss startup_diode
xd4 node3 node4 vss vss startup_diode
xd5 node4 node5 node4 vss startup_diode
xd6 node5 node6 vss vss startup_diode
xd7 node6 node7 node6 vss startup_diode
xd8 node7 rail vss vss startup_diode

* strong section
* a second diode beside diode 3, whose anode is a dc node, so done turns it off at its gate and no rf node is switched
xs3 node2 node3 node2 done vss startup_diode_switched

* p-wells of diodes 3, 5 and 7 in one deep n-well on the rail
* p-well 3.5 x 2 um each, deep n-well 30 x 8 um
xw3 node2 rail startup_pw2dn area=7 perim=11
xw5 node4 rail startup_pw2dn area=7 perim=11
xw7 node6 rail startup_pw2dn area=7 perim=11
xwsub vss rail startup_ps2dn area=240 perim=76

* rail capacitor, 2 pF
* it carries the 0.25 pC of a clock edge with a dip of about 0.13 V
xcrail rail vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends startup

* low-vt diode with its gate biased from the cathode's dc level
.subckt startup_diode anode cathode body vss

* w 2 um: wider diodes added more pad capacitance than forward current
xm anode gate cathode body sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate bias
* the gate takes the cathode's dc level through 1 Mohm and the anode's rf through 0.1 pF; settled at
* -10 dBm this lifts diodes 1, 3, 5 and 7 by about 0.55 V and leaves 2, 4, 6 and 8 about 0.2 V low,
* so the bias must come from a fraction of a stage step instead
xr gate cathode vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
xk gate anode sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends startup_diode

* strong diode, turned off by done
.subckt startup_diode_switched anode cathode body done vss

xm anode gate cathode body sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr gate cathode vss sky130_fd_pr__res_xhigh_po w=0.35 l=136
xk gate anode sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* off switch
* its drain sees only the tap current of the cathode level over 1 Mohm
xoff gate done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends startup_diode_switched

* kit junctions without their series resistance, as in the rectifier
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