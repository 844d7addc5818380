.subckt hold vin va vb sample_a sample_b rail vss

* sample clock complements
xia_p sample_an sample_a rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xia_n sample_an sample_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xib_p sample_bn sample_b rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xib_n sample_bn sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* channel a
* series poly sets the floor of the tracking time constant (about 7 kohm, 1.4 ns on 190 fF) at ff_hot
xra vin ra vss sky130_fd_pr__res_xhigh_po w=0.35 l=1
* low-vt pair, wide enough for 10 kohm or less at 0.9 V with a 1.6 V rail at ss_cold
xsa_n ra sample_a va vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa_p ra sample_an va rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummies take back the channel charge that the hold side receives
xda_n va sample_an va vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xda_p va sample_a va rail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 190 fF, at most 0.2 pF so that tracking keeps the output pole fast
xca va vss sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* channel b
xrb vin rb vss sky130_fd_pr__res_xhigh_po w=0.35 l=1
xsb_n rb sample_b vb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb_p rb sample_bn vb rail sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdb_n vb sample_bn vb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb_p vb sample_b vb rail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb vb vss sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

.ends hold
