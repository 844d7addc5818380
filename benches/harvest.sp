harvest: whole macro from zero charge, calibrated vout and efficiency

.include ../circuits/cal_fsm_cosim.spice
.include ../circuits/harvester.spice
.include rf_source.inc
.include pins.inc

.param pin_dbm=-8 rload=100k freq=2.45e9 vclk=1.8
.param tmax=4u settle=400n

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
vkload kload 0 {rload}
vkavail kavail 0 {pavail}
vksettle ksettle 0 {settle}
vktmax ktmax 0 {tmax}

* zero charge: the rectifier's operating point without rf is false
.tran 20p {tmax} 0 20p uic
.save v(vout) v(rail) v(xh.por_n) v(done) v(code0) v(code1) v(code2) v(code3) v(xh.valid) v(kwindow) v(kload) v(kavail) v(ksettle) v(ktmax)

.control
set num_threads=1

* a rail that has not released the power-on reset by 3 us ends the run there, with no figures
* that rest on a decision; otherwise the run goes on until the code freezes, then a fixed settling time
stop when time > 3u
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

let tstop = time[length(time)-1]
let tfrom = tstop - v(kwindow)[0]
let rload = v(kload)[0]
let pavail = v(kavail)[0]

* a run that never froze has no t_done, and then prints no vout
meas tran t_decision when v(xh.valid)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let t_frozen_us = t_done*1e6
echo "t_frozen_us = $&t_frozen_us"

* calibrated output over a whole number of rf periods
meas tran vout_mean avg v(vout) from=$&tfrom to=$&tstop
let vout_v = vout_mean + 0*t_done
echo "vout_v = $&vout_v"
let efficiency_pct = vout_v*vout_v/rload/pavail*100
echo "efficiency_pct = $&efficiency_pct"
meas tran rail_max_v max v(rail) from=$&t_decision to=$&tstop

* frozen code
meas tran rail_end avg v(rail) from=$&tfrom to=$&tstop
meas tran bit0 avg v(code0) from=$&tfrom to=$&tstop
meas tran bit1 avg v(code1) from=$&tfrom to=$&tstop
meas tran bit2 avg v(code2) from=$&tfrom to=$&tstop
meas tran bit3 avg v(code3) from=$&tfrom to=$&tstop
let half = rail_end/2
let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half)
echo "code = $&code"
shell sh $ROOT/scripts/cpu_time
quit
.endc
.end
