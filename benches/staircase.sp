staircase: calibration against a 16-code staircase at -10 dBm

.include ../circuits/cal_fsm_cosim.spice
.include ../circuits/harvester.spice
.include rf_source.inc
.include pins.inc

.param pin_dbm=-10 rload=100k freq=2.45e9 vclk=1.8
.param tstop=5.6u

xh rf vout 0 rail clk force cin0 cin1 cin2 cin3 code0 code1 code2 code3 done harvester
rload vout 0 {rload}

* force after the first freeze, codes 0 to 15 in 100 ns steps, release 20 ns before a clock edge
vforce forcesrc 0 pwl(0 0 2.43u 0 2.431u {vclk} 4.03u {vclk} 4.031u 0)
rforce forcesrc force 1k
vcin0 cin0src 0 pwl(0 0 2.530u 0 2.531u {vclk} 2.630u {vclk} 2.631u 0 2.730u 0 2.731u {vclk} 2.830u {vclk} 2.831u 0 2.930u 0 2.931u {vclk} 3.030u {vclk} 3.031u 0 3.130u 0 3.131u {vclk} 3.230u {vclk} 3.231u 0 3.330u 0 3.331u {vclk} 3.430u {vclk} 3.431u 0 3.530u 0 3.531u {vclk} 3.630u {vclk} 3.631u 0 3.730u 0 3.731u {vclk} 3.830u {vclk} 3.831u 0 3.930u 0 3.931u {vclk})
vcin1 cin1src 0 pwl(0 0 2.630u 0 2.631u {vclk} 2.830u {vclk} 2.831u 0 3.030u 0 3.031u {vclk} 3.230u {vclk} 3.231u 0 3.430u 0 3.431u {vclk} 3.630u {vclk} 3.631u 0 3.830u 0 3.831u {vclk})
vcin2 cin2src 0 pwl(0 0 2.830u 0 2.831u {vclk} 3.230u {vclk} 3.231u 0 3.630u 0 3.631u {vclk})
vcin3 cin3src 0 pwl(0 0 3.230u 0 3.231u {vclk})
rcin0 cin0src cin0 1k
rcin1 cin1src cin1 1k
rcin2 cin2src cin2 1k
rcin3 cin3src cin3 1k

* measurement constants, read back in the control section
vkstop kstop 0 {tstop}
vkwindow kwindow 0 {49/freq}

.tran 20p {tstop} 0 20p uic
.save v(vout) v(rail) v(xh.por_n) v(done) v(code0) v(code1) v(code2) v(code3) v(force) v(kstop) v(kwindow)

.control
set num_threads=1

* a rail that has not released the power-on reset by 1.5 us ends the run there, with no figures
stop when time > 1.5u
run
let released = vecmax(v(xh.por_n))
if released > 0.9
  delete all
  resume
end

let tstop = v(kstop)[0]
let twindow = v(kwindow)[0]
let tcode = 2.43e-6
let half = 0.5*vecmax(v(rail))

* first calibration, from zero charge
meas tran t_done when v(done)=0.9 rise=1
let tend = tcode
let tbeg = tend - twindow
meas tran vout_cal avg v(vout) from=$&tbeg to=$&tend
let first_done_us = t_done*1e6
echo "t_frozen_us = $&first_done_us"

* the staircase assumes the first freeze came before force rose
if t_done > tcode
  echo "staircase: the first calibration froze after force rose, so no staircase figure is printed"
  quit
end

* staircase, done held high
* each window ends 3 ns before the next code loads, found from bit 0, which every step and the release
* to code 8 toggle; loading code 0 toggles it once more when the calibrated code is odd
meas tran bit0_cal find v(code0) at=$&tcode
let odd = bit0_cal gt half
let n = 1 + odd
meas tran tload1 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload1 - 3e-9
let tbeg = tend - twindow
meas tran vout_code0 avg v(vout) from=$&tbeg to=$&tend
let n = 2 + odd
meas tran tload2 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload2 - 3e-9
let tbeg = tend - twindow
meas tran vout_code1 avg v(vout) from=$&tbeg to=$&tend
let n = 3 + odd
meas tran tload3 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload3 - 3e-9
let tbeg = tend - twindow
meas tran vout_code2 avg v(vout) from=$&tbeg to=$&tend
let n = 4 + odd
meas tran tload4 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload4 - 3e-9
let tbeg = tend - twindow
meas tran vout_code3 avg v(vout) from=$&tbeg to=$&tend
let n = 5 + odd
meas tran tload5 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload5 - 3e-9
let tbeg = tend - twindow
meas tran vout_code4 avg v(vout) from=$&tbeg to=$&tend
let n = 6 + odd
meas tran tload6 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload6 - 3e-9
let tbeg = tend - twindow
meas tran vout_code5 avg v(vout) from=$&tbeg to=$&tend
let n = 7 + odd
meas tran tload7 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload7 - 3e-9
let tbeg = tend - twindow
meas tran vout_code6 avg v(vout) from=$&tbeg to=$&tend
let n = 8 + odd
meas tran tload8 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload8 - 3e-9
let tbeg = tend - twindow
meas tran vout_code7 avg v(vout) from=$&tbeg to=$&tend
let n = 9 + odd
meas tran tload9 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload9 - 3e-9
let tbeg = tend - twindow
meas tran vout_code8 avg v(vout) from=$&tbeg to=$&tend
let n = 10 + odd
meas tran tload10 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload10 - 3e-9
let tbeg = tend - twindow
meas tran vout_code9 avg v(vout) from=$&tbeg to=$&tend
let n = 11 + odd
meas tran tload11 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload11 - 3e-9
let tbeg = tend - twindow
meas tran vout_code10 avg v(vout) from=$&tbeg to=$&tend
let n = 12 + odd
meas tran tload12 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload12 - 3e-9
let tbeg = tend - twindow
meas tran vout_code11 avg v(vout) from=$&tbeg to=$&tend
let n = 13 + odd
meas tran tload13 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload13 - 3e-9
let tbeg = tend - twindow
meas tran vout_code12 avg v(vout) from=$&tbeg to=$&tend
let n = 14 + odd
meas tran tload14 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload14 - 3e-9
let tbeg = tend - twindow
meas tran vout_code13 avg v(vout) from=$&tbeg to=$&tend
let n = 15 + odd
meas tran tload15 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload15 - 3e-9
let tbeg = tend - twindow
meas tran vout_code14 avg v(vout) from=$&tbeg to=$&tend
let n = 16 + odd
meas tran tload16 when v(code0)=$&half cross=$&n td=$&tcode
let tend = tload16 - 3e-9
let tbeg = tend - twindow
meas tran vout_code15 avg v(vout) from=$&tbeg to=$&tend
compose staircase values $&vout_code0 $&vout_code1 $&vout_code2 $&vout_code3 $&vout_code4 $&vout_code5 $&vout_code6 $&vout_code7 $&vout_code8 $&vout_code9 $&vout_code10 $&vout_code11 $&vout_code12 $&vout_code13 $&vout_code14 $&vout_code15
let vout_max = vecmax(staircase)
echo "vout_max = $&vout_max"

* second calibration, after force is released
meas tran t_redone when v(done)=0.9 rise=2
let tbeg = tstop - twindow
meas tran vout_recal avg v(vout) from=$&tbeg to=$&tstop
let cal_gain_pct = (vout_cal/vout_code0 - 1)*100
echo "cal_gain_pct = $&cal_gain_pct"
let cal_gap_pct = (vout_cal/vout_max - 1)*100
echo "cal_gap_pct = $&cal_gap_pct"
let cal_gain_pct = (vout_recal/vout_code0 - 1)*100 + 0*t_redone
echo "cal_gain_pct = $&cal_gain_pct"
let cal_gap_pct = (vout_recal/vout_max - 1)*100
echo "cal_gap_pct = $&cal_gap_pct"
shell sh $ROOT/scripts/cpu_time
quit
.endc
.end
