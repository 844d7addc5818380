calibration logic on kit cells and in co-simulation

* Both versions define cal_fsm, so each is included inside its own wrapper.
.subckt gate_level clk por_n rose valid force code_in0 code_in1 code_in2 code_in3
+ code0 code1 code2 code3 strobe sample_a sample_b tilt done rail vss
.include "$ROOT/build/fsm/cal_fsm.spice"
xlogic clk por_n rose valid force code_in0 code_in1 code_in2 code_in3
+ code0 code1 code2 code3 strobe sample_a sample_b tilt done rail vss cal_fsm
.ends

.subckt cosim_level clk por_n rose valid force code_in0 code_in1 code_in2 code_in3
+ code0 code1 code2 code3 strobe sample_a sample_b tilt done rail vss
.include ../circuits/cal_fsm_cosim.spice
xlogic clk por_n rose valid force code_in0 code_in1 code_in2 code_in3
+ code0 code1 code2 code3 strobe sample_a sample_b tilt done rail vss cal_fsm
.ends

* comparator stand-in
* rose copies tilt while strobe is low and holds it through the strobe, so
* every step reads as clear and the climb runs to 15. valid follows the strobe
* through four kit delay gates.
.subckt decision_standin strobe tilt rose valid rail vss
xlatch tilt strobe_n vss vss rail rail rose sky130_fd_sc_hd__dlxtp_1
xinvert strobe vss vss rail rail strobe_n sky130_fd_sc_hd__inv_1
xdelay1 strobe vss vss rail rail d1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay2 d1 vss vss rail rail d2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay3 d2 vss vss rail rail d3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay4 d3 vss vss rail rail valid sky130_fd_sc_hd__dlygate4sd3_1
.ends

* rails, clock and reset
* The stand-ins have their own supplies, so the gate rail carries the logic
* alone. por_n stays low across one clock edge, because an input that is low
* from time zero gives the co-simulated flops no reset event.
vgate supply_gate 0 {vdd}
rgate supply_gate rail_gate 10
vstandin_g supply_standin_g 0 {vdd}
rstandin_g supply_standin_g rail_standin_g 10
vcosim supply_cosim 0 {vdd}
rcosim supply_cosim rail_cosim 10
vstandin_c supply_standin_c 0 {vdd}
rstandin_c supply_standin_c rail_standin_c 10
vclock clock_source 0 pulse(0 {vdd} 20n 200p 200p 49.8n 100n)
rclock clock_source clk 1k
vpor por_source 0 pwl(0 0 50n 0 50.2n {vdd})
rpor por_source por_n 1k
vforce force 0 0
vcode code_in 0 0

* gate level
xgate clk por_n rose_g valid_g force code_in code_in code_in code_in
+ code0_g code1_g code2_g code3_g strobe_g sample_a_g sample_b_g tilt_g done_g rail_gate 0 gate_level
xcomparator_g strobe_g tilt_g rose_g valid_g rail_standin_g 0 decision_standin
c0g code0_g 0 5f
c1g code1_g 0 5f
c2g code2_g 0 5f
c3g code3_g 0 5f
csag sample_a_g 0 5f
csbg sample_b_g 0 5f
cdoneg done_g 0 5f

* co-simulation
xcosim clk por_n rose_c valid_c force code_in code_in code_in code_in
+ code0_c code1_c code2_c code3_c strobe_c sample_a_c sample_b_c tilt_c done_c rail_cosim 0 cosim_level
xcomparator_c strobe_c tilt_c rose_c valid_c rail_standin_c 0 decision_standin
c0c code0_c 0 5f
c1c code1_c 0 5f
c2c code2_c 0 5f
c3c code3_c 0 5f
csac sample_a_c 0 5f
csbc sample_b_c 0 5f
cdonec done_c 0 5f

.control
set num_threads=1
save v(code0_g) v(code1_g) v(code2_g) v(code3_g) v(done_g) v(rail_gate) i(vgate)
+ v(code0_c) v(code1_c) v(code2_c) v(code3_c) v(done_c) v(rail_cosim) i(vcosim)
tran 1n 2u

* final state, read at the end of the run
let last = length(time) - 1
let half = v(rail_gate)[last] / 2
let code_gate = (v(code0_g)[last] gt half) + 2 * (v(code1_g)[last] gt half) + 4 * (v(code2_g)[last] gt half) + 8 * (v(code3_g)[last] gt half)
let done_gate = v(done_g)[last] gt half
let half = v(rail_cosim)[last] / 2
let code_cosim = (v(code0_c)[last] gt half) + 2 * (v(code1_c)[last] gt half) + 4 * (v(code2_c)[last] gt half) + 8 * (v(code3_c)[last] gt half)
let done_cosim = v(done_c)[last] gt half
echo "code_gate = $&code_gate"
echo "done_gate = $&done_gate"
echo "code_cosim = $&code_cosim"
echo "done_cosim = $&done_cosim"

* freeze time
meas tran t_freeze_gate when v(done_g)=0.9 rise=1
meas tran t_freeze_cosim when v(done_c)=0.9 rise=1
let freeze_gate_us = 1e6 * t_freeze_gate
let freeze_cosim_us = 1e6 * t_freeze_cosim
echo "freeze_gate_us = $&freeze_gate_us"
echo "freeze_cosim_us = $&freeze_cosim_us"

* rail current while climbing, five whole clock periods
meas tran i_climb avg i(vgate) from=0.3u to=0.8u
let idd_climb_ua = -1e6 * i_climb
if t_freeze_gate gt 0.8u
  echo "idd_climb_ua = $&idd_climb_ua"
end

* rail current after freeze, clock running
* A figure is printed only if the logic froze before the window opened.
meas tran i_gate avg i(vgate) from=0.99u to=1.99u
meas tran i_cosim avg i(vcosim) from=0.99u to=1.99u
let idd_gate_ua = -1e6 * i_gate
let idd_cosim_ua = -1e6 * i_cosim
if t_freeze_gate lt 0.99u
  echo "idd_gate_ua = $&idd_gate_ua"
end
if t_freeze_cosim lt 0.99u
  echo "idd_cosim_ua = $&idd_cosim_ua"
end
shell sh $ROOT/scripts/cpu_time
.endc
.end
