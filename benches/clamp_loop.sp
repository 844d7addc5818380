shunt clamp loop gain, broken at the shunt gate
.include ../circuits/clamp.spice

.param iclamp = 1e-6
.param crail = 2e-12

* charge from the start-up rectifier
iin 0 rail {iclamp}

* rail capacitor and light load
xcr rail 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* loop break: the inductor closes the loop at dc, the capacitor injects the test signal
xdut rail 0 ctl gate clamp_core
lbreak ctl gate 1e12
cinj inj gate 1
vinj inj 0 dc 0 ac 1

* shunt gate replica, so ctl sees the load it drives when the loop is closed
xgate 0 ctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* the clamp's beta multiplier also has a state with no current, which the dc solver can find at ss_cold;
* a rail ramp starts it in operation, and these nodesets pick the same point
.nodeset v(rail)=1.9 v(xdut.bias)=0.5 v(xdut.pb)=1.3 v(xdut.vref)=0.13 v(xdut.tap)=0.135

.control
set num_threads=1
op
let v_rail = v(rail)
let v_gate = v(gate)
ac dec 40 1 10g
let loop = -1*v(ctl)/v(gate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=f_unity
meas ac dc_gain_db find loop_db at=1
let phase_margin_deg = 180 + phase_unity
echo "phase_margin_deg = $&phase_margin_deg"
echo "f_unity_hz = $&f_unity"
echo "loop_gain_db = $&dc_gain_db"
echo "rail_v = $&op1.v_rail"
shell sh $ROOT/scripts/cpu_time
.endc
.end
