rail_current: control-rail current after calibration, rail held at 1.8 V

.include ../build/fsm/cal_fsm.spice
.include ../circuits/harvester.spice
.include pins.inc

.param tforce=2.53u tstop=4u

xh rf vout 0 rail clk force cin0 cin1 cin2 cin3 code0 code1 code2 code3 done harvester
rrf rf 0 50

* output held near 1 V through the load, as after a harvest
* With no RF the output would sit at 0 V, where the comparator's input pair
* is off and never decides, so the climb would not end.
vout_level outsrc 0 1.0
rload vout outsrc 100k

* rail held from outside, ramped so that the power-on reset sees a real rise
* The source is stiff because the clamp can draw milliamperes at 1.8 V, which
* through 10 ohm held the rail below the power-on release.
vrail railsrc 0 pwl(0 0 200n {vdd})
rrail railsrc rail 0.1

* same clamp on its own copy of the rail, read apart and subtracted
vclampref clampsrc 0 pwl(0 0 200n {vdd})
rclampref clampsrc clamprail 0.1
xclampref clamprail 0 clamp

* code 15 forced after the freeze, 20 ns before a clock edge
vforce forcesrc 0 pwl(0 0 {tforce} 0 {tforce+1n} {vclk})
rforce forcesrc force 1k
vcin cinsrc 0 pwl(0 0 {tforce} 0 {tforce+1n} {vclk})
rcin0 cinsrc cin0 1k
rcin1 cinsrc cin1 1k
rcin2 cinsrc cin2 1k
rcin3 cinsrc cin3 1k

vkforce kforce 0 {tforce}
vkstop kstop 0 {tstop}

* No RF reaches the rectifier here, so the step is left to the error control.
* The run starts from zero charge because the rectifier's operating point
* without RF is false.
.tran 1n {tstop} 0 1n uic
.save v(rail) v(done) v(code0) v(code1) v(code2) v(code3) v(xh.strobe) v(kforce) v(kstop)
+ v(xh.well1) v(xh.xrect.node1)
+ i(vrail) i(vclampref)

.control
set num_threads=1

* freeze
stop when v(done) > 0.9
run
let t_done = time[length(time) - 1]
let tforce = v(kforce)[0]
let tlast = v(kstop)[0] - 1e-9
let tfrozen = t_done + 100e-9
let tfrozen_end = tfrozen + 400e-9

* forced code settled
* A run that has reached its end would start again on resume.
if t_done lt tforce
  delete all
  stop when time > $&tforce when v(code0) > 0.9 when v(code1) > 0.9 when v(code2) > 0.9 when v(code3) > 0.9
  resume
end
let t_settled = time[length(time) - 1]

* the clock gate closes within two cycles of the load, so the window opens
* three cycles after it and holds four whole clock periods
let tcode15 = t_settled + 300e-9
let tcode15_end = tcode15 + 400e-9
if t_settled lt tlast
  delete all
  stop when time > $&tcode15_end
  resume
end

* frozen code
meas tran i_frozen avg i(vrail) from=$&tfrozen to=$&tfrozen_end
meas tran i_clamp_frozen avg i(vclampref) from=$&tfrozen to=$&tfrozen_end
meas tran bit0 find v(code0) at=$&tfrozen_end
meas tran bit1 find v(code1) at=$&tfrozen_end
meas tran bit2 find v(code2) at=$&tfrozen_end
meas tran bit3 find v(code3) at=$&tfrozen_end
let frozen_code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9) + 8 * (bit3 gt 0.9)
let idd_frozen_ua = -(i_frozen - i_clamp_frozen) * 1e6
let t_done_us = t_done * 1e6
echo "t_done_us = $&t_done_us"
echo "frozen_code = $&frozen_code"
echo "idd_frozen_ua = $&idd_frozen_ua"

* code 15 forced
meas tran i_code15 avg i(vrail) from=$&tcode15 to=$&tcode15_end
meas tran i_clamp_code15 avg i(vclampref) from=$&tcode15 to=$&tcode15_end
meas tran strobe_max max v(xh.strobe) from=$&tcode15 to=$&tcode15_end
let dvb1 = v(xh.well1) - v(xh.xrect.node1)
meas tran dvb_code15 avg dvb1 from=$&tcode15 to=$&tcode15_end
let idd_code15_ua = -(i_code15 - i_clamp_code15) * 1e6
let t_settled_us = t_settled * 1e6
let strobe_code15_v = strobe_max
let dvb_code15_v = dvb_code15
echo "t_settled_us = $&t_settled_us"
echo "strobe_code15_v = $&strobe_code15_v"
echo "dvb_code15_v = $&dvb_code15_v"
echo "idd_code15_ua = $&idd_code15_ua"

* both states are judged, but only with the well DAC running
* Without the bias current the code-15 figure holds no DAC current and would
* pass for the wrong reason, so the row then gets no value.
if dvb_code15 gt 0.2
  if tfrozen_end lt tforce
    echo "idd_ua = $&idd_frozen_ua"
    echo "idd_ua = $&idd_code15_ua"
  end
end

let clamp_code15_ua = -i_clamp_code15 * 1e6
echo "clamp_code15_ua = $&clamp_code15_ua"
shell sh $ROOT/scripts/cpu_time
quit
.endc
.end
