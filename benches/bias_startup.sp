bias reference start-up on a rail ramp into the well dac
.include ../circuits/bias.spice
.include ../circuits/welldac.spice

.param ramp_us = 0.1

* rail ramp to the corner supply
vramp ramp 0 pwl(0 0 {ramp_us*1e-6} {vdd})
rramp ramp rail 100

xdut rail 0 sink bias
vsense ibias sink 0

* the well dac at code 0 as load, its input diode and whole gate line on ibias
xdac rail 0 ibias 0 0 0 0 well1 well2 well3 well4 well5 well6 0 0 0 welldac

* one dac unit on the gate line, read as the current a well source would carry
xunit probe ibias rail rail sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vunit probe 0 0.9

.control
set num_threads=1
save v(rail) i(vsense) i(vunit) i(vramp)
tran 2n 60u 0 2n uic

meas tran t_cross when v(rail)=1.5 rise=1
meas tran i_final avg i(vsense) from=56u to=60u
meas tran i_unit_final avg i(vunit) from=56u to=60u
meas tran i_rail avg i(vramp) from=56u to=60u

* last sample outside the 10% band, timed from the rail crossing 1.5 V
let outside = abs(i(vsense) - i_final) gt 0.1*abs(i_final)
let late = vecmax(time*outside) - t_cross
let settle_us = 1e6*(late + abs(late))/2
let outside_unit = abs(i(vunit) - i_unit_final) gt 0.1*abs(i_unit_final)
let late_unit = vecmax(time*outside_unit) - t_cross
let dac_settle_us = 1e6*(late_unit + abs(late_unit))/2

let i_final_na = 1e9*i_final
let i_unit_na = -1e9*i_unit_final
let i_rail_na = -1e9*i_rail
echo "settle_us = $&settle_us"
echo "i_final_na = $&i_final_na"
echo "dac_settle_us = $&dac_settle_us"
echo "i_unit_na = $&i_unit_na"
echo "i_rail_na = $&i_rail_na"
.endc
.end
