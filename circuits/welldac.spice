.subckt welldac rail vss ibias b0 b1 b2 b3 well1 well2 well3 well4 well5 well6 node2 node4 vout

* bit drive
xi0p b0n b0 rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0n b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf0p b0f b0n rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf0n b0f b0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p b1n b1 rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1p b1f b1n rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1n b1f b1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p b2n b2 rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n b2n b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2p b2f b2n rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2n b2f b2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3p b3n b3 rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3n b3n b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf3p b3f b3n rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf3n b3f b3n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source reference
* ibias runs through a unit, an always-on switch and a cascode, and the unit gates hang on ibias
* below the cascode, so the reference unit sits at the drain voltage of every well unit
xpref pd ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ one well unit
xprefk pk vss pd rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ a well switch, held on
xprefc ibias vcp pk rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ one well cascode

* source cascode level
* a branch of a few nA through a long diode
xvcpd vcp vcp rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ 32 times the cascode length at about a quarter of its current, so the unit drains sit about 0.15 V below the rail
xvcpn vcp cn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ a copy of the sink level's lower diode, so vcp does not wait for the sink line
xvcpn0 vcp gn vcps1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ eight sink units in series
xvcpn1 vcps1 gn vcps2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcpn2 vcps2 gn vcps3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcpn3 vcps3 gn vcps4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcpn4 vcps4 gn vcps5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcpn5 vcps5 gn vcps6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcpn6 vcps6 gn vcps7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcpn7 vcps7 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42


* sink reference
* four copies of the source reference into four sink units, switches and cascodes, gate taken
* below the cascode, so the sink line can follow the chain nodes as they rise from zero
xnfeed nfd ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xnfeedk nfk vss nfd rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfeedc gn vcp nfk rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xnref nrb gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xnrefk nrk rail nrb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrefc gn vcn nrk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4

* sink cascode level
* an eighth-current branch into a cascode drop above a low-vt diode
xvcnp0 vcns1 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ eight source units in series
xvcnp1 vcns2 ibias vcns1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcnp2 vcns3 ibias vcns2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcnp3 vcns4 ibias vcns3 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcnp4 vcns5 ibias vcns4 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcnp5 vcns6 ibias vcns5 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcnp6 vcns7 ibias vcns6 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcnp7 vcn ibias vcns7 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcns vcn vcn cn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnd cn1 cn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up kick
* the rail edge charges su and sg, which hold the levels near their operating points until the
* line is loaded, and draw nothing once discharged. su ends when one unit has put
* a few fC into det, so the line is released near its current, not when the sink line answers
xsuc rail su sky130_fd_pr__cap_mim_m3_1 w=4 l=4    $ about 30 fF, several times the gates it drives
xsun rail su vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ follower, vcn near su less a threshold
xsuik ibias su sui vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuil sui vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ long, to limit the pull on the line
xsupk vcp su sup vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupl sup vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdet det ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ one well unit, low-vt so det and su are firmly set at dc
xdoff su det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xsuoffa su gn suo vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4    $ also ends once the sink line and vcn are both up
xsuoffb suo vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xsgc rail sg sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xsgf rail sg gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsgoff sg gn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4    $ low-vt, so sg lets go just below the sink line's level

* well sources
* unit, switch and cascode as in the reference, one switch a bit
* the switch sits between unit and cascode at minimum length. below the cascode, the node between
* them floated to the rail while off and dumped into the well at every turn-on, and a 1 um gate
* pulled the unit drain down far enough to hold the current back for about 100 ns
* well 1
xw1b0 pw1_0 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1k0 qw1_0 b0n pw1_0 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1c0 well1 vcp qw1_0 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1b1 pw1_1 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw1k1 qw1_1 b1n pw1_1 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1c1 well1 vcp qw1_1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw1b2 pw1_2 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw1k2 qw1_2 b2n pw1_2 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1c2 well1 vcp qw1_2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw1b3 pw1_3 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xw1k3 qw1_3 b3n pw1_3 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw1c3 well1 vcp qw1_3 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* well 2
xw2b0 pw2_0 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2k0 qw2_0 b0n pw2_0 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2c0 well2 vcp qw2_0 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2b1 pw2_1 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw2k1 qw2_1 b1n pw2_1 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2c1 well2 vcp qw2_1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw2b2 pw2_2 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw2k2 qw2_2 b2n pw2_2 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2c2 well2 vcp qw2_2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw2b3 pw2_3 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xw2k3 qw2_3 b3n pw2_3 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw2c3 well2 vcp qw2_3 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* well 3
xw3b0 pw3_0 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3k0 qw3_0 b0n pw3_0 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3c0 well3 vcp qw3_0 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3b1 pw3_1 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw3k1 qw3_1 b1n pw3_1 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3c1 well3 vcp qw3_1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw3b2 pw3_2 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw3k2 qw3_2 b2n pw3_2 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3c2 well3 vcp qw3_2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw3b3 pw3_3 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xw3k3 qw3_3 b3n pw3_3 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw3c3 well3 vcp qw3_3 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* well 4
xw4b0 pw4_0 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4k0 qw4_0 b0n pw4_0 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4c0 well4 vcp qw4_0 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4b1 pw4_1 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw4k1 qw4_1 b1n pw4_1 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4c1 well4 vcp qw4_1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw4b2 pw4_2 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw4k2 qw4_2 b2n pw4_2 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4c2 well4 vcp qw4_2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw4b3 pw4_3 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xw4k3 qw4_3 b3n pw4_3 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw4c3 well4 vcp qw4_3 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* well 5
xw5b0 pw5_0 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5k0 qw5_0 b0n pw5_0 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5c0 well5 vcp qw5_0 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5b1 pw5_1 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw5k1 qw5_1 b1n pw5_1 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5c1 well5 vcp qw5_1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw5b2 pw5_2 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw5k2 qw5_2 b2n pw5_2 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5c2 well5 vcp qw5_2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw5b3 pw5_3 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xw5k3 qw5_3 b3n pw5_3 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw5c3 well5 vcp qw5_3 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
* well 6
xw6b0 pw6_0 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6k0 qw6_0 b0n pw6_0 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6c0 well6 vcp qw6_0 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6b1 pw6_1 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw6k1 qw6_1 b1n pw6_1 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6c1 well6 vcp qw6_1 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xw6b2 pw6_2 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw6k2 qw6_2 b2n pw6_2 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6c2 well6 vcp qw6_2 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xw6b3 pw6_3 ibias rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xw6k3 qw6_3 b3n pw6_3 rail sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xw6c3 well6 vcp qw6_3 rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8

* feed-forward charge
* each bit puts its share of the well charge in at its edge, sized on 40 fF of p-well plus the
* rectifier's two coupling capacitors; bits 0 and 1 are the difference of two capacitors, because
* their share is below the smallest one. each well's capacitors meet on their own node and reach
* the well through 0.5 Mohm, so they do not hold the well still at rf
xff1_0a b0f ff1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.49
xff1_0b b0n ff1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff1_1a b1f ff1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.86
xff1_1b b1n ff1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff1_2a b2f ff1 sky130_fd_pr__cap_mim_m3_1 w=1.24 l=1.24
xff1_3a b3f ff1 sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
xrff1 ff1 well1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68    $ half a well resistor, about 10 ns against the capacitors
xff2_0a b0f ff2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.49
xff2_0b b0n ff2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff2_1a b1f ff2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.86
xff2_1b b1n ff2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff2_2a b2f ff2 sky130_fd_pr__cap_mim_m3_1 w=1.24 l=1.24
xff2_3a b3f ff2 sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
xrff2 ff2 well2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xff3_0a b0f ff3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.49
xff3_0b b0n ff3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff3_1a b1f ff3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.86
xff3_1b b1n ff3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff3_2a b2f ff3 sky130_fd_pr__cap_mim_m3_1 w=1.24 l=1.24
xff3_3a b3f ff3 sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
xrff3 ff3 well3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xff4_0a b0f ff4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.49
xff4_0b b0n ff4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff4_1a b1f ff4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.86
xff4_1b b1n ff4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff4_2a b2f ff4 sky130_fd_pr__cap_mim_m3_1 w=1.24 l=1.24
xff4_3a b3f ff4 sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
xrff4 ff4 well4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xff5_0a b0f ff5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.49
xff5_0b b0n ff5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff5_1a b1f ff5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.86
xff5_1b b1n ff5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff5_2a b2f ff5 sky130_fd_pr__cap_mim_m3_1 w=1.24 l=1.24
xff5_3a b3f ff5 sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
xrff5 ff5 well5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68
xff6_0a b0f ff6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.49
xff6_0b b0n ff6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff6_1a b1f ff6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.86
xff6_1b b1n ff6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xff6_2a b2f ff6 sky130_fd_pr__cap_mim_m3_1 w=1.24 l=1.24
xff6_3a b3f ff6 sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79
xrff6 ff6 well6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=68

* return sinks, two units a bit weight
* unit, switch and cascode as in the sink reference
* node2
xnode2b0 nnode2_0 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xnode2k0 qnode2_0 b0f nnode2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnode2c0 node2 vcn qnode2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xnode2b1 nnode2_1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xnode2k1 qnode2_1 b1f nnode2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnode2c1 node2 vcn qnode2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xnode2b2 nnode2_2 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xnode2k2 qnode2_2 b2f nnode2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnode2c2 node2 vcn qnode2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xnode2b3 nnode2_3 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xnode2k3 qnode2_3 b3f nnode2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnode2c3 node2 vcn qnode2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
* node4
xnode4b0 nnode4_0 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xnode4k0 qnode4_0 b0f nnode4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnode4c0 node4 vcn qnode4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xnode4b1 nnode4_1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xnode4k1 qnode4_1 b1f nnode4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnode4c1 node4 vcn qnode4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xnode4b2 nnode4_2 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xnode4k2 qnode4_2 b2f nnode4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnode4c2 node4 vcn qnode4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xnode4b3 nnode4_3 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xnode4k3 qnode4_3 b3f nnode4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnode4c3 node4 vcn qnode4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
* vout
xvoutb0 nvout_0 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xvoutk0 qvout_0 b0f nvout_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvoutc0 vout vcn qvout_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xvoutb1 nvout_1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xvoutk1 qvout_1 b1f nvout_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvoutc1 vout vcn qvout_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xvoutb2 nvout_2 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xvoutk2 qvout_2 b2f nvout_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvoutc2 vout vcn qvout_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xvoutb3 nvout_3 gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16
xvoutk3 qvout_3 b3f nvout_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvoutc3 vout vcn qvout_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16

.ends welldac
