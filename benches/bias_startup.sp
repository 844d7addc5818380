bias reference start-up on a rail ramp
.include ../circuits/bias.spice

.param ramp_us = 0.1
.param vrail = {vclk}

* rail ramp
vramp ramp 0 pwl(0 0 {ramp_us*1e-6} {vrail})
rramp ramp rail 100

xdut rail 0 sink bias

* dac input stand-in
vsense ibias sink 0
xload ibias ibias rail rail sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(rail) i(vsense)
tran 1n 5u 0 2n

meas tran t_cross when v(rail)=1.5 rise=1
meas tran i_final avg i(vsense) from=4.5u to=5u

* last sample outside the 10% band
let outside = abs(i(vsense) - i_final) gt 0.1*abs(i_final)
let t_last = vecmax(time*outside)
let late = t_last - t_cross
let settle_us = 1e6*(late + abs(late))/2
let i_final_na = 1e9*i_final
echo "settle_us = $&settle_us"
echo "i_final_na = $&i_final_na"
.endc
.end
