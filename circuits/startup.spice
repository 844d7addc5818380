* start-up rectifier: a keep-alive and a strong four-stage dickson of low-vt diodes onto the control rail

.subckt startup rf rail vss done

* keep-alive section, always on
* 440 fF coupling: at -8 dBm, tt, 18 nH, rail held at 1.75 V and the main rectifier at code 0 on the pad,
* 220 and 440 fF gave 1.49 and 1.64 uA alone; w=4 diodes gave no more and detuned the pad
xkc1 rf keep1 sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xkc3 rf keep3 sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xkc5 rf keep5 sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xkc7 rf keep7 sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xks2 keep2 vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xks4 keep4 vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xks6 keep6 vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xk1 vss keep1 keep2 rail vss startup_pair
xk2 keep2 keep3 keep4 rail vss startup_pair
xk3 keep4 keep5 keep6 rail vss startup_pair
xk4 keep6 keep7 rail rail vss startup_pair

* strong section, cut off by done
* 220 fF: 440 fF gave no more current with done low and took more of the keep-alive section's swing
* w=1 diodes: with done high the section's diode capacitance is what still loads the pad; at -8 dBm a w=2
* section cost a 220 fF keep-alive section 0.52 uA of its 1.49 uA, and a w=1 section 0.22 uA
xsc1 rf strong1 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xsc3 rf strong3 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xsc5 rf strong5 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xsc7 rf strong7 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xss2 strong2 vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xss4 strong4 vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xss6 strong6 vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xs1 vss strong1 strong2 rail vss startup_pair_narrow
xs2 strong2 strong3 strong4 rail vss done startup_pair_switched
xs3 strong4 strong5 strong6 rail vss done startup_pair_switched
xs4 strong6 strong7 rail rail vss done startup_pair_switched

* rail capacitor, 2 pF
* it carries the 0.25 pC of a clock edge with a dip of about 0.13 V
xcrail rail vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends startup

* two low-vt diodes in one p-well on the even node below them
* each p-well sits on a node without rf, so its junction to the deep n-well loads no odd node;
* a p-well on each anode put about 5.5 fF on every odd node and detuned the pad
* the lower diode's body is its anode, the upper one's sits one stage below its own anode
.subckt startup_pair low odd high dnw vss
xm1 low low odd low sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 odd odd high low sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p-well 5 x 2.4 um, deep n-well 8 x 5.4 um on the rail
xjw low dnw startup_pw2dn area=12 perim=14.8
xjd vss dnw startup_ps2dn area=43.2 perim=27
.ends startup_pair

* first pair of the strong section
* its lower diode has its anode at vss, so no gate switch could turn it off
.subckt startup_pair_narrow low odd high dnw vss
xm1 low low odd low sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 odd odd high low sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p-well 5 x 1.4 um, deep n-well 8 x 4.4 um on the rail
xjw low dnw startup_pw2dn area=7 perim=12.8
xjd vss dnw startup_ps2dn area=35.2 perim=24.8
.ends startup_pair_narrow

* pair of the strong section whose gate and p-well done moves from the anode to vss
* The p-well must move with the gate. Left on the anode, its junctions to the odd node above conduct as
* soon as that node's trough is clamped near vss, and the section keeps pumping through them.
* With done high the section passes no current to a held rail at -8, -5 and 0 dBm. Note that node 7 keeps
* the level it had while conducting, so gate and drain of the top switched diode see up to 2.5 V at 0 dBm.
.subckt startup_pair_switched low odd high dnw vss done
xm1 low well odd well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 odd odd high well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well switch
* the switches carry only junction currents; the 2 um pfet still holds the well within about 10 mV of a
* 0.46 V anode at -8 dBm
xmp well done low low sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn well done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 60 fF holds the gate and p-well at the anode at rf; with 20 fF and a 1 um pfet the well swung by
* 0.17 V peak to peak at -8 dBm and the section gave a quarter less current
xch well low sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48

* p-well 5 x 1.4 um, deep n-well 8 x 4.4 um on the rail
xjw well dnw startup_pw2dn area=7 perim=12.8
xjd vss dnw startup_ps2dn area=35.2 perim=24.8
.ends startup_pair_switched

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
