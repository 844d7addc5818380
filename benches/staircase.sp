staircase: calibration against a 16-code staircase at -10 dBm

.include ../circuits/cal_fsm_cosim.spice
.include ../circuits/harvester.spice
.include rf_source.inc
.include pins.inc

.param pin_dbm=-10 rload=100k freq=2.45e9 vclk=1.8
.param tstop=5.6u
.param latency=135n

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
vklatency klatency 0 {latency}

.tran 10p {tstop} 0 10p
.save v(vout) v(rail) v(done) v(code0) v(code1) v(code2) v(code3) v(force) v(kstop) v(kwindow) v(klatency)

.control
set num_threads=1
run
let tstop = v(kstop)[0]
let twindow = v(kwindow)[0]
let latency = v(klatency)[0]
let tcode = 2.43e-6

* first calibration, from zero charge
meas tran t_done when v(done)=0.9 rise=1
let tend = tcode
let tbeg = tend - twindow
meas tran vout_cal avg v(vout) from=$&tbeg to=$&tend
let first_done_us = t_done*1e6
echo "t_frozen_us = $&first_done_us"

* staircase, done held high
let tend = tcode + 1*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code0 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 2*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code1 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 3*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code2 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 4*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code3 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 5*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code4 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 6*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code5 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 7*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code6 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 8*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code7 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 9*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code8 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 10*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code9 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 11*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code10 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 12*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code11 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 13*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code12 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 14*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code13 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 15*100e-9 + latency
let tbeg = tend - twindow
meas tran vout_code14 avg v(vout) from=$&tbeg to=$&tend
let tend = tcode + 16*100e-9 + latency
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
