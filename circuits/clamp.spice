.subckt clamp rail vss
xcore rail vss gate gate clamp_core
.ends

.subckt clamp_core rail vss ctl gate

* bias current
* four long hvt pmos in series with their gates at vss set a few tens of nA;
* only the ratio to the mirror legs matters, so the spread over corners is harmless
xpb1 bias_1 vss rail rail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2 bias_2 vss bias_1 rail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb3 bias_3 vss bias_2 rail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb4 bias vss bias_3 rail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt1 tail_1 vss rail rail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt2 tail_2 vss tail_1 rail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt3 tail_3 vss tail_2 rail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt4 tail vss tail_3 rail sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference
* vref is the threshold difference of nfet_01v8 and nfet_01v8_lvt plus n*kT/q*ln of the density ratio,
* which cancels the falling temperature coefficient of the difference
xra bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb rail bias vref vss sky130_fd_pr__nfet_01v8_lvt w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xrc vref bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail divider
* twelve equal lvt pmos diodes, each with its body at its own source, divide the rail exactly;
* the series capacitors keep the ratio while the diodes carry almost nothing at ss_cold
xd1 rail t11 t11 rail sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 t11 t10 t10 t11 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 t10 t9 t9 t10 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 t9 t8 t8 t9 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 t8 t7 t7 t8 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 t7 t6 t6 t7 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7 t6 t5 t5 t6 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd8 t5 t4 t4 t5 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd9 t4 t3 t3 t4 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd10 t3 t2 t2 t3 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd11 t2 tap tap t2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd12 tap vss vss tap sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 rail t11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2 t11 t10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3 t10 t9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4 t9 t8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc5 t8 t7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc6 t7 t6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc7 t6 t5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc8 t5 t4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc9 t4 t3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc10 t3 t2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc11 t2 tap sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc12 tap vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* error amplifier
xin1 m1 tap tail rail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 ctl vref tail rail sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 m1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 ctl m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* miller compensation
* the rail is fed by a current source, so its own pole sits near dc; the miller capacitor
* splits the poles and moves the rail pole out to gm of the shunt over the rail capacitance
xcc ctl rail sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ramp divider
* 0.5 pF to vss keeps the shunt gate below a sixth of the rail while the rail ramps and the amplifier
* is still unbiased; with the miller capacitor alone it followed two thirds of the rail and the shunt
* held the rail near 0.7 V
xcg ctl vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* shunt
xsh rail gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends
