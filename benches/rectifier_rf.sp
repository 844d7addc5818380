rectifier_rf: well bias, junction and node currents under rf


.include rf_source.inc

.param pin_dbm=-8 rload=100k freq=2.45e9 vclk=1.8 code=8
.param tstop=1u

* solver settings and the wells' start, varied by the settings sweep
.param tstep=20p reltol_run=1e-3 well_start=0
.options reltol={reltol_run}

* main rectifier with its dac and bias on a held rail
xr rf vout 0 rail well1 well2 well3 well4 well5 well6 node2 node4 rectifier
rload vout 0 {rload}
vrail railsrc 0 {vdd}
rrail railsrc rail 10
xbias rail 0 ibias bias
xdac rail 0 ibias b0 b1 b2 b3 dw1 dw2 dw3 dw4 dw5 dw6 dn2 dn4 dvo welldac

* code bits through 1 kohm
vb0 b0src 0 {vdd*(code-2*floor(code/2))}
vb1 b1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3src 0 {vdd*floor(code/8)}
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
rb3 b3src b3 1k

* bench ammeters between the dac and the rectifier
vw1 dw1 well1 0
vw2 dw2 well2 0
vw3 dw3 well3 0
vw4 dw4 well4 0
vw5 dw5 well5 0
vw6 dw6 well6 0
vn2 dn2 node2 0
vn4 dn4 node4 0
vvo dvo vout 0

* a copy of one well resistor at a known voltage gives its resistance
vrcopy rcopy 0 0.2
xrcopy rcopy 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=136

vkstop kstop 0 {tstop}
vkwindow kwindow 0 {49/freq}

* the chain starts from zero charge, because the rectifier's operating point without rf is false,
* while bias and dac start from their own operating point; bias_startup covers their start from zero charge
.ic v(xr.node1)=0 v(node2)=0 v(xr.node3)=0 v(node4)=0 v(xr.node5)=0 v(vout)=0
.ic v(well1)={well_start} v(well2)={well_start} v(well3)={well_start} v(well4)={well_start} v(well5)={well_start} v(well6)={well_start}
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
let tstop = v(kstop)[0]
let tfrom = tstop - v(kwindow)[0]*4
meas tran ircopy avg i(vrcopy) from=$&tfrom to=$&tstop
let rwell = -0.2/ircopy
meas tran vout_v avg v(vout) from=$&tfrom to=$&tstop
echo "vout_v = $&vout_v"

meas tran iw1 avg i(vw1) from=$&tfrom to=$&tstop
let dvbexpr1 = v(well1) - v(xr.node1)
meas tran dvb1 avg dvbexpr1 from=$&tfrom to=$&tstop
meas tran well1_mean avg v(well1) from=$&tfrom to=$&tstop
let well1_v = well1_mean
echo "well1_v = $&well1_v"
let dvb1_mv = dvb1*1e3
echo "dvb1_mv = $&dvb1_mv"
let junction1_na = (iw1 - dvb1/rwell)*1e9
echo "junction1_na = $&junction1_na"
meas tran pwmax1 max dvbexpr1 from=$&tfrom to=$&tstop
let forward1_mv = pwmax1*1e3
echo "forward1_mv = $&forward1_mv"

meas tran iw2 avg i(vw2) from=$&tfrom to=$&tstop
let dvbexpr2 = v(well2) - v(node2)
meas tran dvb2 avg dvbexpr2 from=$&tfrom to=$&tstop
meas tran well2_mean avg v(well2) from=$&tfrom to=$&tstop
let well2_v = well2_mean
echo "well2_v = $&well2_v"
let dvb2_mv = dvb2*1e3
echo "dvb2_mv = $&dvb2_mv"
let junction2_na = (iw2 - dvb2/rwell)*1e9
echo "junction2_na = $&junction2_na"
meas tran pwmax2 max dvbexpr2 from=$&tfrom to=$&tstop
let forward2_mv = pwmax2*1e3
echo "forward2_mv = $&forward2_mv"

meas tran iw3 avg i(vw3) from=$&tfrom to=$&tstop
let dvbexpr3 = v(well3) - v(xr.node3)
meas tran dvb3 avg dvbexpr3 from=$&tfrom to=$&tstop
meas tran well3_mean avg v(well3) from=$&tfrom to=$&tstop
let well3_v = well3_mean
echo "well3_v = $&well3_v"
let dvb3_mv = dvb3*1e3
echo "dvb3_mv = $&dvb3_mv"
let junction3_na = (iw3 - dvb3/rwell)*1e9
echo "junction3_na = $&junction3_na"
meas tran pwmax3 max dvbexpr3 from=$&tfrom to=$&tstop
let forward3_mv = pwmax3*1e3
echo "forward3_mv = $&forward3_mv"

meas tran iw4 avg i(vw4) from=$&tfrom to=$&tstop
let dvbexpr4 = v(well4) - v(node4)
meas tran dvb4 avg dvbexpr4 from=$&tfrom to=$&tstop
meas tran well4_mean avg v(well4) from=$&tfrom to=$&tstop
let well4_v = well4_mean
echo "well4_v = $&well4_v"
let dvb4_mv = dvb4*1e3
echo "dvb4_mv = $&dvb4_mv"
let junction4_na = (iw4 - dvb4/rwell)*1e9
echo "junction4_na = $&junction4_na"
meas tran pwmax4 max dvbexpr4 from=$&tfrom to=$&tstop
let forward4_mv = pwmax4*1e3
echo "forward4_mv = $&forward4_mv"

meas tran iw5 avg i(vw5) from=$&tfrom to=$&tstop
let dvbexpr5 = v(well5) - v(xr.node5)
meas tran dvb5 avg dvbexpr5 from=$&tfrom to=$&tstop
meas tran well5_mean avg v(well5) from=$&tfrom to=$&tstop
let well5_v = well5_mean
echo "well5_v = $&well5_v"
let dvb5_mv = dvb5*1e3
echo "dvb5_mv = $&dvb5_mv"
let junction5_na = (iw5 - dvb5/rwell)*1e9
echo "junction5_na = $&junction5_na"
meas tran pwmax5 max dvbexpr5 from=$&tfrom to=$&tstop
let forward5_mv = pwmax5*1e3
echo "forward5_mv = $&forward5_mv"

meas tran iw6 avg i(vw6) from=$&tfrom to=$&tstop
let dvbexpr6 = v(well6) - v(vout)
meas tran dvb6 avg dvbexpr6 from=$&tfrom to=$&tstop
meas tran well6_mean avg v(well6) from=$&tfrom to=$&tstop
let well6_v = well6_mean
echo "well6_v = $&well6_v"
let dvb6_mv = dvb6*1e3
echo "dvb6_mv = $&dvb6_mv"
let junction6_na = (iw6 - dvb6/rwell)*1e9
echo "junction6_na = $&junction6_na"
meas tran pwmax6 max dvbexpr6 from=$&tfrom to=$&tstop
let forward6_mv = pwmax6*1e3
echo "forward6_mv = $&forward6_mv"

* net dc current into the chain nodes, against one well current
meas tran in2 avg i(vn2) from=$&tfrom to=$&tstop
meas tran in4 avg i(vn4) from=$&tfrom to=$&tstop
meas tran ivo avg i(vvo) from=$&tfrom to=$&tstop
let net_node2_na = (iw1 + iw2 + in2)*1e9
let net_node4_na = (iw3 + iw4 + in4)*1e9
let net_vout_na = (iw5 + iw6 + ivo)*1e9
echo "net_node2_na = $&net_node2_na"
echo "net_node4_na = $&net_node4_na"
echo "net_vout_na = $&net_vout_na"
let iwell_na = iw4*1e9
echo "iwell_na = $&iwell_na"
shell sh $ROOT/scripts/cpu_time
quit
.endc
.end
