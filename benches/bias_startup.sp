bias reference and well dac start-up on a rail ramp
.include ../circuits/bias.spice
.include ../circuits/welldac.spice

.param ramp_us = 0.1

* rail ramp to the corner supply
vramp ramp 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rramp ramp rail 100

xdut rail 0 sink bias
vsense ibias sink 0

* the real well dac at code 15, its bits tied to the rail
xdac rail 0 ibias rail rail rail rail well1 well2 well3 well4 well5 well6 node2 node4 vout welldac

* well resistors to ground, well 1 held at its code-15 bias and read as the current a well source carries
vwell1 well1 0 0.3
xr2 well2 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xr3 well3 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xr4 well4 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xr5 well5 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xr6 well6 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6

* chain nodes rising with the rail, node2 read as the current of its return sink
vnode2 n2src 0 pwl(0 0 {ramp_us*1e-6} 0.3)
rnode2 n2src node2 1k
vnode4 n4src 0 pwl(0 0 {ramp_us*1e-6} 0.65)
rnode4 n4src node4 1k
vvout vosrc 0 pwl(0 0 {ramp_us*1e-6} 1.0)
rvout vosrc vout 1k

.control
set num_threads=1
save v(rail) i(vsense) i(vwell1) i(vnode2) i(vramp)
tran 2n 20u 0 2n uic

meas tran t_cross when v(rail)=1.5 rise=1
meas tran i_final avg i(vsense) from=18u to=20u
meas tran i_well_final avg i(vwell1) from=18u to=20u
meas tran i_sink_final avg i(vnode2) from=18u to=20u
meas tran i_rail avg i(vramp) from=18u to=20u

* last sample outside the 10% band, timed from the rail crossing 1.5 V
let outside = abs(i(vsense) - i_final) gt 0.1*abs(i_final)
let late = vecmax(time*outside) - t_cross
let settle_us = 1e6*(late + abs(late))/2
let outside_well = abs(i(vwell1) - i_well_final) gt 0.1*abs(i_well_final)
let late_well = vecmax(time*outside_well) - t_cross
let dac_settle_us = 1e6*(late_well + abs(late_well))/2
let outside_sink = abs(i(vnode2) - i_sink_final) gt 0.1*abs(i_sink_final)
let late_sink = vecmax(time*outside_sink) - t_cross
let sink_settle_us = 1e6*(late_sink + abs(late_sink))/2

let i_final_na = 1e9*i_final
let i_well_na = 1e9*i_well_final
let i_sink_na = -1e9*i_sink_final
let i_rail_ua = -1e6*i_rail
echo "settle_us = $&settle_us"
echo "i_final_na = $&i_final_na"
echo "dac_settle_us = $&dac_settle_us"
echo "i_well_na = $&i_well_na"
echo "sink_settle_us = $&sink_settle_us"
echo "i_sink_na = $&i_sink_na"
echo "i_rail_ua = $&i_rail_ua"
shell sh $ROOT/scripts/cpu_time
.endc
.end
