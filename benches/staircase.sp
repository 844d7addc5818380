staircase: calibration against a 16-code staircase at -10 dBm, rail precharged

.include ../circuits/cal_fsm_cosim.spice
.include ../circuits/harvester.spice
.include rf_source.inc
.include pins.inc

.param pin_dbm=-10 rload=100k freq=2.45e9 vclk=1.8
.param tmax=4.0u settle=300n vstart=0.5

xh rf vout 0 rail clk force cin0 cin1 cin2 cin3 code0 code1 code2 code3 done harvester
rload vout 0 {rload}

* rail precharge
* a 1.8 v source behind 1 kohm ramps the rail capacitor up in 100 ns and lets go of it over 20 ns
* at 300 ns
vpre presrc 0 pwl(0 0 100n 1.8)
bpre 0 rail i = (v(presrc) - v(rail))/1k*min(max((320n - time)/20n, 0), 1)

* force from the start, code 0 until 0.85 us, codes 1 to 15 in 100 ns steps,
* release 20 ns before a clock edge
vforce forcesrc 0 pwl(0 {vclk} 2.330u {vclk} 2.331u 0)
rforce forcesrc force 1k
vcin0 cin0src 0 pwl(0 0 0.830u 0 0.831u {vclk} 0.930u {vclk} 0.931u 0 1.030u 0 1.031u {vclk} 1.130u {vclk} 1.131u 0 1.230u 0 1.231u {vclk} 1.330u {vclk} 1.331u 0 1.430u 0 1.431u {vclk} 1.530u {vclk} 1.531u 0 1.630u 0 1.631u {vclk} 1.730u {vclk} 1.731u 0 1.830u 0 1.831u {vclk} 1.930u {vclk} 1.931u 0 2.030u 0 2.031u {vclk} 2.130u {vclk} 2.131u 0 2.230u 0 2.231u {vclk})
vcin1 cin1src 0 pwl(0 0 0.930u 0 0.931u {vclk} 1.130u {vclk} 1.131u 0 1.330u 0 1.331u {vclk} 1.530u {vclk} 1.531u 0 1.730u 0 1.731u {vclk} 1.930u {vclk} 1.931u 0 2.130u 0 2.131u {vclk})
vcin2 cin2src 0 pwl(0 0 1.130u 0 1.131u {vclk} 1.530u {vclk} 1.531u 0 1.930u 0 1.931u {vclk})
vcin3 cin3src 0 pwl(0 0 1.530u 0 1.531u {vclk})
rcin0 cin0src cin0 1k
rcin1 cin1src cin1 1k
rcin2 cin2src cin2 1k
rcin3 cin3src cin3 1k

* measurement constants, read back in the control section
vkwindow kwindow 0 {49/freq}
vksettle ksettle 0 {settle}
vktmax ktmax 0 {tmax}

* the chain and its p-wells start near their settled charge, vstart on vout and a sixth of it a stage,
* because from zero charge vout creeps for microseconds; every other node starts from zero
.ic v(vout)={vstart} v(xh.node4)={vstart*4/6} v(xh.node2)={vstart*2/6}
.ic v(xh.xrect.node5)={vstart*5/6} v(xh.xrect.node3)={vstart*3/6} v(xh.xrect.node1)={vstart/6}
.ic v(xh.well1)={vstart/6} v(xh.well2)={vstart*2/6} v(xh.well3)={vstart*3/6} v(xh.well4)={vstart*4/6}
.ic v(xh.well5)={vstart*5/6} v(xh.well6)={vstart}
.tran 20p {tmax} 0 20p uic
.save v(vout) v(rail) v(xh.por_n) v(done) v(code0) v(code1) v(code2) v(code3) v(force) v(kwindow) v(ksettle) v(ktmax)

.control
set num_threads=1

* no release by 0.6 us ends the run there, with no figures; otherwise the run goes on until the
* code freezes after force is released, then a fixed settling time
stop when time > 0.6u
run
let released = vecmax(v(xh.por_n))
if released < 0.9
  echo "staircase: the power-on reset did not release on the precharged rail, so no figure is printed"
  shell sh $ROOT/scripts/cpu_time
  quit
end
* a reset after the release restarts the logic, and the run stops there
delete all
stop when v(done) > 0.9
stop when v(xh.por_n) < 0.5
resume
let tnow = time[length(time)-1]
if tnow < v(ktmax)[0]
  let tlimit = tnow + v(ksettle)[0]
  delete all
  stop when time > $&tlimit
  resume
end

let tstop = time[length(time)-1]
let twindow = v(kwindow)[0]
let tcode = 0.83e-6
let half = 0.5*vecmax(v(rail))

* a reset during the run restarts the logic, and the windows below would not belong to their codes
meas tran t_release when v(xh.por_n)=0.9 rise=1
meas tran por_low min v(xh.por_n) from=$&t_release to=$&tstop
if por_low < 0.9
  echo "staircase: the power-on reset asserted again during the run, so no figure is printed"
  shell sh $ROOT/scripts/cpu_time
  quit
end
meas tran t_done when v(done)=0.9 rise=1
let t_frozen_us = t_done*1e6
echo "t_frozen_us = $&t_frozen_us"

* staircase
* each window ends 3 ns before the next code loads, found from bit 0, which every step and the release
* to code 8 toggle
let n = 1
meas tran tload1 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload1 - 3e-9
let tbeg = tend - twindow
meas tran vout_code0 avg v(vout) from=$&tbeg to=$&tend
let n = 2
meas tran tload2 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload2 - 3e-9
let tbeg = tend - twindow
meas tran vout_code1 avg v(vout) from=$&tbeg to=$&tend
let n = 3
meas tran tload3 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload3 - 3e-9
let tbeg = tend - twindow
meas tran vout_code2 avg v(vout) from=$&tbeg to=$&tend
let n = 4
meas tran tload4 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload4 - 3e-9
let tbeg = tend - twindow
meas tran vout_code3 avg v(vout) from=$&tbeg to=$&tend
let n = 5
meas tran tload5 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload5 - 3e-9
let tbeg = tend - twindow
meas tran vout_code4 avg v(vout) from=$&tbeg to=$&tend
let n = 6
meas tran tload6 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload6 - 3e-9
let tbeg = tend - twindow
meas tran vout_code5 avg v(vout) from=$&tbeg to=$&tend
let n = 7
meas tran tload7 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload7 - 3e-9
let tbeg = tend - twindow
meas tran vout_code6 avg v(vout) from=$&tbeg to=$&tend
let n = 8
meas tran tload8 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload8 - 3e-9
let tbeg = tend - twindow
meas tran vout_code7 avg v(vout) from=$&tbeg to=$&tend
let n = 9
meas tran tload9 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload9 - 3e-9
let tbeg = tend - twindow
meas tran vout_code8 avg v(vout) from=$&tbeg to=$&tend
let n = 10
meas tran tload10 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload10 - 3e-9
let tbeg = tend - twindow
meas tran vout_code9 avg v(vout) from=$&tbeg to=$&tend
let n = 11
meas tran tload11 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload11 - 3e-9
let tbeg = tend - twindow
meas tran vout_code10 avg v(vout) from=$&tbeg to=$&tend
let n = 12
meas tran tload12 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload12 - 3e-9
let tbeg = tend - twindow
meas tran vout_code11 avg v(vout) from=$&tbeg to=$&tend
let n = 13
meas tran tload13 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload13 - 3e-9
let tbeg = tend - twindow
meas tran vout_code12 avg v(vout) from=$&tbeg to=$&tend
let n = 14
meas tran tload14 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload14 - 3e-9
let tbeg = tend - twindow
meas tran vout_code13 avg v(vout) from=$&tbeg to=$&tend
let n = 15
meas tran tload15 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload15 - 3e-9
let tbeg = tend - twindow
meas tran vout_code14 avg v(vout) from=$&tbeg to=$&tend
let n = 16
meas tran tload16 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload16 - 3e-9
let tbeg = tend - twindow
meas tran vout_code15 avg v(vout) from=$&tbeg to=$&tend
compose staircase values $&vout_code0 $&vout_code1 $&vout_code2 $&vout_code3 $&vout_code4 $&vout_code5 $&vout_code6 $&vout_code7 $&vout_code8 $&vout_code9 $&vout_code10 $&vout_code11 $&vout_code12 $&vout_code13 $&vout_code14 $&vout_code15
let vout_max = vecmax(staircase)
echo "vout_max = $&vout_max"

* calibration after force is released
let tbeg = tstop - twindow
meas tran vout_cal avg v(vout) from=$&tbeg to=$&tstop
let cal_gain_pct = (vout_cal/vout_code0 - 1)*100 + 0*t_done
echo "cal_gain_pct = $&cal_gain_pct"
let cal_gap_pct = (vout_cal/vout_max - 1)*100 + 0*t_done
echo "cal_gap_pct = $&cal_gap_pct"
shell sh $ROOT/scripts/cpu_time
quit
.endc
.end
