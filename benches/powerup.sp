powerup: zero charge to a frozen code at -10 dBm, logic on kit transistors

.include ../build/fsm/cal_fsm.spice
.include ../circuits/harvester.spice
.include rf_source.inc
.include pins.inc

.param pin_dbm=-10 rload=100k freq=2.45e9 vclk=1.8
.param tmax=3u settle=600n

xh rf vout 0 rail clk force cin0 cin1 cin2 cin3 code0 code1 code2 code3 done harvester
rload vout 0 {rload}

* test inputs held low
rforce force 0 1k
rcin0 cin0 0 1k
rcin1 cin1 0 1k
rcin2 cin2 0 1k
rcin3 cin3 0 1k

* measurement constants, read back in the control section
vkwindow kwindow 0 {49/freq}
vksettle ksettle 0 {settle}
vktmax ktmax 0 {tmax}

* zero charge: the rectifier's operating point without rf is false
.tran 20p {tmax} 0 20p uic
.save v(vout) v(rail) v(done) v(xh.valid) v(xh.por_n) v(kwindow) v(ksettle) v(ktmax)
.save v(xh.well1) v(xh.well2) v(xh.well3) v(xh.well4) v(xh.well5) v(xh.well6)
.save v(xh.xrect.node1) v(xh.node2) v(xh.xrect.node3) v(xh.node4) v(xh.xrect.node5)

.control
set num_threads=1

* a rail that has not released the power-on reset by 1.5 us ends the run there, with no figures
* that rest on a decision; otherwise the run goes on until the code freezes, then a fixed settling time
stop when time > 1.5u
run
let released = vecmax(v(xh.por_n))
if released > 0.9
  delete all
  stop when v(done) > 0.9
  resume
  let tnow = time[length(time)-1]
  if tnow < v(ktmax)[0]
    let tlimit = tnow + v(ksettle)[0]
    delete all
    stop when time > $&tlimit
    resume
  end
end


* p-wells at 200 ns, means over 49 rf periods: bias against the own source (negative is reverse
* body bias) and level against the rail
let tw200 = 200e-9 - v(kwindow)[0]
let dvbw1 = v(xh.well1) - v(xh.xrect.node1)
let dvbw2 = v(xh.well2) - v(xh.node2)
let dvbw3 = v(xh.well3) - v(xh.xrect.node3)
let dvbw4 = v(xh.well4) - v(xh.node4)
let dvbw5 = v(xh.well5) - v(xh.xrect.node5)
let dvbw6 = v(xh.well6) - v(vout)
meas tran dvbmean1 avg dvbw1 from=$&tw200 to=200n
meas tran dvbmean2 avg dvbw2 from=$&tw200 to=200n
meas tran dvbmean3 avg dvbw3 from=$&tw200 to=200n
meas tran dvbmean4 avg dvbw4 from=$&tw200 to=200n
meas tran dvbmean5 avg dvbw5 from=$&tw200 to=200n
meas tran dvbmean6 avg dvbw6 from=$&tw200 to=200n
let pwell1_dvb_200ns_mv = dvbmean1*1e3
let pwell2_dvb_200ns_mv = dvbmean2*1e3
let pwell3_dvb_200ns_mv = dvbmean3*1e3
let pwell4_dvb_200ns_mv = dvbmean4*1e3
let pwell5_dvb_200ns_mv = dvbmean5*1e3
let pwell6_dvb_200ns_mv = dvbmean6*1e3
echo "pwell1_dvb_200ns_mv = $&pwell1_dvb_200ns_mv"
echo "pwell2_dvb_200ns_mv = $&pwell2_dvb_200ns_mv"
echo "pwell3_dvb_200ns_mv = $&pwell3_dvb_200ns_mv"
echo "pwell4_dvb_200ns_mv = $&pwell4_dvb_200ns_mv"
echo "pwell5_dvb_200ns_mv = $&pwell5_dvb_200ns_mv"
echo "pwell6_dvb_200ns_mv = $&pwell6_dvb_200ns_mv"
let above1 = v(xh.well1) - v(rail)
let above2 = v(xh.well2) - v(rail)
let above3 = v(xh.well3) - v(rail)
let above4 = v(xh.well4) - v(rail)
let above5 = v(xh.well5) - v(rail)
let above6 = v(xh.well6) - v(rail)
meas tran abovemean1 avg above1 from=$&tw200 to=200n
meas tran abovemean2 avg above2 from=$&tw200 to=200n
meas tran abovemean3 avg above3 from=$&tw200 to=200n
meas tran abovemean4 avg above4 from=$&tw200 to=200n
meas tran abovemean5 avg above5 from=$&tw200 to=200n
meas tran abovemean6 avg above6 from=$&tw200 to=200n
let pwell1_above_rail_200ns_mv = abovemean1*1e3
echo "pwell1_above_rail_200ns_mv = $&pwell1_above_rail_200ns_mv"
let pwell2_above_rail_200ns_mv = abovemean2*1e3
echo "pwell2_above_rail_200ns_mv = $&pwell2_above_rail_200ns_mv"
let pwell3_above_rail_200ns_mv = abovemean3*1e3
echo "pwell3_above_rail_200ns_mv = $&pwell3_above_rail_200ns_mv"
let pwell4_above_rail_200ns_mv = abovemean4*1e3
echo "pwell4_above_rail_200ns_mv = $&pwell4_above_rail_200ns_mv"
let pwell5_above_rail_200ns_mv = abovemean5*1e3
echo "pwell5_above_rail_200ns_mv = $&pwell5_above_rail_200ns_mv"
let pwell6_above_rail_200ns_mv = abovemean6*1e3
echo "pwell6_above_rail_200ns_mv = $&pwell6_above_rail_200ns_mv"

let tstop = time[length(time)-1]
let twindow = v(kwindow)[0]
let tfrom = tstop - twindow

* start-up time and the rail from the first decision on
meas tran t_release when v(xh.por_n)=0.9 rise=1
meas tran t_decision when v(xh.valid)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let t_frozen_us = t_done*1e6
echo "t_frozen_us = $&t_frozen_us"
let t_release_us = t_release*1e6
echo "t_release_us = $&t_release_us"
meas tran rail_min_v min v(rail) from=$&t_decision to=$&tstop

* the rail must have settled, not be sliding toward the por threshold
let tlate = tstop - 0.5e-6
let tlate_end = tlate + twindow
meas tran rail_late avg v(rail) from=$&tlate to=$&tlate_end
meas tran rail_end avg v(rail) from=$&tfrom to=$&tstop
let rail_slope_mv_us = (rail_end - rail_late)*1e3/0.5
echo "rail_slope_mv_us = $&rail_slope_mv_us"

meas tran vout_mean avg v(vout) from=$&tfrom to=$&tstop
let vout_v = vout_mean + 0*t_done
echo "vout_v = $&vout_v"
shell sh $ROOT/scripts/cpu_time
quit
.endc
.end
