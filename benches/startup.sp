start-up rectifier from zero charge with clamp and power-on reset on the rail
.include ../circuits/startup.spice
.include ../circuits/clamp.spice
.include ../circuits/por.spice

.param vrf = 0.8
.param t_done = 1.2e-6

* rf behind 100 ohm
vsrc src 0 sin(0 {vrf} 2.45e9)
rsrc src rf 100

* done from the logic
vdone done_src 0 pwl(0 0 {t_done} 0 {t_done+200e-12} {vclk})
rdone done_src done 1k

xstart rf rail 0 done startup
xclamp rail 0 clamp
xpor rail 0 por_n por

* rail load
* resistors set 2.4 uA at 1.8 V throughout and 6 uA while calibrating
rfrozen rail 0 750k
vcal cal 0 pwl(0 {vclk} {t_done} {vclk} {t_done+200e-12} 0)
rcal rail calsw 500k
xcal calsw cal 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* por_n drives one synchroniser input
xsp sync_n por_n rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn sync_n por_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(rail) v(rf) i(vsrc)
tran 10p 2.4u 0 10p

* rail
meas tran rail_end_v avg v(rail) from=1.0u to=1.2u
meas tran rail_frozen_v avg v(rail) from=2.3u to=2.4u
meas tran rail_max_v max v(rail)

* time to 1.75 V; a rail that never gets there leaves t_rail undefined and no figure printed
meas tran t_rail when v(rail)=1.75 rise=1
let t_rail_us = 1e6*t_rail

* power into the rf pin over whole rf periods
let p_in = -v(rf)*i(vsrc)
meas tran p_cal avg p_in from=0.7u to=1.2u
meas tran p_frozen avg p_in from=1.9u to=2.4u
let p_rf_uw = 1e6*p_cal
let p_rf_frozen_uw = 1e6*p_frozen

echo "rail_end_v = $&rail_end_v"
echo "t_rail_us = $&t_rail_us"
echo "p_rf_uw = $&p_rf_uw"
echo "rail_frozen_v = $&rail_frozen_v"
echo "p_rf_frozen_uw = $&p_rf_frozen_uw"
echo "rail_max_v = $&rail_max_v"
.endc
.end
