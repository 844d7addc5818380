rail_current: control-rail current after calibration, rail held at 1.8 V

.include ../build/fsm/cal_fsm.spice
.include ../circuits/harvester.spice
.include pins.inc

.param tforce=2.33u tstop=4u

xh rf vout 0 rail clk force cin0 cin1 cin2 cin3 code0 code1 code2 code3 done harvester
rload vout 0 100k
rrf rf 0 50

* rail held from outside, ramped so that the power-on reset sees a real rise
vrail railsrc 0 pwl(0 0 200n {vdd})
rrail railsrc rail 10

* same clamp on its own copy of the rail, read apart and subtracted
vclampref clampsrc 0 pwl(0 0 200n {vdd})
rclampref clampsrc clamprail 10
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

* No RF reaches the rectifier here, so the step is left to the error control.
* The run starts from zero charge because the rectifier's operating point
* without RF is false.
.tran 1n {tstop} 0 200p uic
.save v(rail) v(done) v(code0) v(code1) v(code2) v(code3) v(xh.strobe) v(kforce)
+ i(vrail) i(vclampref)

.control
set num_threads=1

* freeze
stop when v(done) > 0.9
run
let t_done = time[length(time) - 1]
let tforce = v(kforce)[0]
let tfrozen = t_done + 100e-9
let tfrozen_end = tfrozen + 400e-9

* forced code settled
delete all
stop when time > $&tforce when v(code0) > 0.9 when v(code1) > 0.9 when v(code2) > 0.9 when v(code3) > 0.9
resume
let t_settled = time[length(time) - 1]

* the clock gate closes within two cycles of the load, so the window opens
* three cycles after it and holds four whole clock periods
let tcode15 = t_settled + 300e-9
let tcode15_end = tcode15 + 400e-9
delete all
stop when time > $&tcode15_end
resume

* frozen code
meas tran i_frozen avg i(vrail) from=$&tfrozen to=$&tfrozen_end
meas tran i_clamp_frozen avg i(vclampref) from=$&tfrozen to=$&tfrozen_end
let idd_frozen_ua = -(i_frozen - i_clamp_frozen) * 1e6
let t_done_us = t_done * 1e6
echo "t_done_us = $&t_done_us"
if tfrozen_end lt tforce
  echo "idd_frozen_ua = $&idd_frozen_ua"
  echo "idd_ua = $&idd_frozen_ua"
end

* code 15 forced
meas tran i_code15 avg i(vrail) from=$&tcode15 to=$&tcode15_end
meas tran i_clamp_code15 avg i(vclampref) from=$&tcode15 to=$&tcode15_end
meas tran strobe_max max v(xh.strobe) from=$&tcode15 to=$&tcode15_end
let idd_code15_ua = -(i_code15 - i_clamp_code15) * 1e6
let t_settled_us = t_settled * 1e6
let strobe_code15_v = strobe_max
echo "t_settled_us = $&t_settled_us"
echo "strobe_code15_v = $&strobe_code15_v"
echo "idd_code15_ua = $&idd_code15_ua"
echo "idd_ua = $&idd_code15_ua"

let clamp_code15_ua = -i_clamp_code15 * 1e6
echo "clamp_code15_ua = $&clamp_code15_ua"
shell sh $ROOT/scripts/cpu_time
quit
.endc
.end
