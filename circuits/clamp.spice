.subckt clamp rail vss
xcore rail vss gate gate clamp_core
.ends

.subckt clamp_core rail vss ctl gate

* bias
* beta multiplier; lvt pfets leave it headroom at ss_cold, where a standard pfet mirror stalled near 1.5 v
xpa bias pb rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb pb pb rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb pb bias rs vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four times the density of xra
xr rs vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=1800 ; about 11 mohm
xpt tail pb rail rail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail of the error amplifier

* bias start
* a rail ramp couples st high, xst charges bias and xsm lets go once bias carries about a thirtieth of the kick;
* xsd starts the loop in dc from the divider, since the beta multiplier also has a state with no current
xcst rail st sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xst rail st bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd rail t5 bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mostly off once bias is up
xsm st bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference
* vref is the threshold difference of nfet_01v8 and nfet_01v8_lvt plus n*kT/q*ln of the density ratio
xra bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb rail bias vref vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=2 ad=0.957 as=0.957 pd=7.18 ps=7.18 ; w sets the rail near 1.85 v at 1 ua
xrc vref bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; holds vref against the gate charge of the input pairs

* divider
* fourteen equal lvt pfet diodes set the dc ratio, but they carry well under a nanoampere and take
* milliseconds to correct it, so the capacitors set the ratio for every transient; the fourteen unit
* capacitors keep it within 0.3% over corners, where a single large bottom capacitor drifted by 3%
xdx rail t13 t13 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd0 t13 t12 t12 t13 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1 t12 t11 t11 t12 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2 t11 t10 t10 t11 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3 t10 t9 t9 t10 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4 t9 t8 t8 t9 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5 t8 t7 t7 t8 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6 t7 t6 t6 t7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7 t6 t5 t5 t6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd8 t5 t4 t4 t5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd9 t4 t3 t3 t4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd10 t3 t2 t2 t3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd11 t2 tap tap t2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd12 tap vss vss tap sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctop rail tap sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb1 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb2 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb3 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb4 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb5 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb6 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb7 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb8 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb9 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb10 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb11 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb12 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcb13 tap vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xctrim tap vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 ; input gates on tap

* error amplifier
* small input devices, because their gate charge upsets tap and vref whenever the tail current jumps
xin1 m1 tap tail rail sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin2 ctl vref tail rail sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm1 m1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for output resistance, which sets the load regulation
xm2 ctl m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* adaptive tail
* a copy of the shunt current, about a twenty-fourth, speeds the amplifier up while the clamp conducts;
* xren limits it to a multiple of the bias current, since the steering is not valid while bias is down
xrep rp gate ren vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xren ren bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrpd rp rp rail rail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpt tail rp rail rail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slope bias
* xcb and xcf turn a rising or falling rail into tail current for the fast comparator
xcb rail bd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbd bd bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs bq bd be vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbe be bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; off while bias is down
xbq bq bq rail rail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt ftail bq rail rail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four times the slope current
xcf rail fall sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfd fall fall rail rail sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xft ftail fall rail rail sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast comparator
* the tail comes only from the rail slope, so fo follows tap against vref only while the rail moves; its
* pull-up on ctl is limited to a multiple of the slope, so it stops when the rail stops
xf1 fa1 tap ftail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2 fo vref ftail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1 fa1 fa1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2 fo fa1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr fo m1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; resets fo as soon as the error amplifier sees the rail below its set point
xs2 pk fo se vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsl se bd sl vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the slope current
xse sl bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; off while bias is down
xpd pk pk rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpk ctl pk rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four times the xs2 current

* miller compensation
xcc ctl rail sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ramp divider
xcg ctl vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 ; keeps ctl low while the rail ramps from zero

* shunt
xsh rail gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; takes the 56 ua of the start-up rectifier at 0 dbm, ss_cold, with 0.75 v of gate

.ends
