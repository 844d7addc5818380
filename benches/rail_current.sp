rail_current: control-rail current after calibration, rail held at 1.8 V

.include ../build/fsm/cal_fsm.spice
.include ../circuits/harvester.spice
.include pins.inc

.param vclk=1.8 vhold=1.8
.param tstop=4.1u

xh rf vout 0 rail clk force cin0 cin1 cin2 cin3 code0 code1 code2 code3 done harvester
rload vout 0 100k
rrf rf 0 50

* rail held from outside, ramped so that the power-on reset sees a real rise
vrail railsrc 0 pwl(0 0 200n {vhold})
rrail railsrc rail 10

* same clamp on its own copy of the rail, read apart and subtracted
vclampref clampsrc 0 pwl(0 0 200n {vhold})
rclampref clampsrc clamprail 10
xclampref clamprail 0 clamp

* code 15 forced after the freeze, 20 ns before a clock edge
vforce forcesrc 0 pwl(0 0 3.03u 0 3.031u {vclk})
rforce forcesrc force 1k
vcin cinsrc 0 pwl(0 0 3.03u 0 3.031u {vclk})
rcin0 cinsrc cin0 1k
rcin1 cinsrc cin1 1k
rcin2 cinsrc cin2 1k
rcin3 cinsrc cin3 1k

.tran 20p {tstop}
.save v(rail) v(done) v(code0) v(code3) i(vrail) i(vclampref)

.control
set num_threads=1
run
meas tran t_done when v(done)=0.9 rise=1
let tfrozen = t_done + 100e-9
let tfrozen_end = tfrozen + 800e-9

* frozen code, eight whole clock periods
meas tran i_frozen avg i(vrail) from=$&tfrozen to=$&tfrozen_end
meas tran i_clamp_frozen avg i(vclampref) from=$&tfrozen to=$&tfrozen_end

* code 15 forced
meas tran i_code15 avg i(vrail) from=3.25u to=4.05u
meas tran i_clamp_code15 avg i(vclampref) from=3.25u to=4.05u
meas tran bit3 avg v(code3) from=3.25u to=4.05u

let idd_frozen_ua = -(i_frozen - i_clamp_frozen)*1e6
let idd_code15_ua = -(i_code15 - i_clamp_code15)*1e6
echo "idd_frozen_ua = $&idd_frozen_ua"
echo "idd_code15_ua = $&idd_code15_ua"
* both states are judged
echo "idd_ua = $&idd_frozen_ua"
echo "idd_ua = $&idd_code15_ua"
let code15_bit3_v = bit3
echo "code15_bit3_v = $&code15_bit3_v"
quit
.endc
.end
