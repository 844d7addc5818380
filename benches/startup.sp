startup: start-up rectifier from zero charge through the rf source, main rectifier on the pad

.include ../circuits/rectifier.spice
.include ../circuits/startup.spice
.include ../circuits/clamp.spice
.include ../circuits/por.spice
.include rf_source.inc

.param pin_dbm=-10 freq=2.45e9 vclk=1.8 rload=100e3
.param t_load=1.2u t_done=2.0u t_idle=3.0u tstop=3.6u
.param i_cal=5.5u i_frozen=2.5u

* pad ammeters
vmain rf rf_main 0
vstart rf rf_start 0

* main rectifier at code 0, deep n-wells on the rail
xr rf_main vout 0 rail well1 well2 well3 well4 well5 well6 node2 node4 rectifier
rload vout 0 {rload}

* control rail
xstart rf_start rail 0 done startup
vclamp rail rail_clamp 0
xclamp rail_clamp 0 clamp
xpor rail 0 por_n por

* por_n drives one synchroniser input
xsp sync_n por_n rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn sync_n por_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* done at rail level with a 200 ps edge
bdone done_src 0 v = v(rail)*ramp_done(time)
rdone done_src done 1k

* logic load on the rail
* The calibrating current starts at the power-on release or at t_load, whichever comes first, so that
* rail_end_v is taken under that load even where the power-on reset releases late. The frozen current
* flows from done to t_idle and none after that. Both fall off below about 0.1 V like a transistor sink.
bload rail 0 i = (i_cal*max(min(max((v(por_n)-0.9)/0.2, 0), 1), ramp_load(time))*(1-ramp_done(time)) + i_frozen*(ramp_done(time)-ramp_idle(time)))*(1 - exp(-max(v(rail), 0)/0.03))
.func ramp_load(t) {min(max((t-t_load)/200p, 0), 1)}
.func ramp_done(t) {min(max((t-t_done)/200p, 0), 1)}
.func ramp_idle(t) {min(max((t-t_idle)/200p, 0), 1)}

* measurement constants, read back in the control section
vkdone kdone 0 {t_done}
vkidle kidle 0 {t_idle}
vkstop kstop 0 {tstop}
vkwindow kwindow 0 {49/freq}
vkfreq kfreq 0 {freq}
vkavail kavail 0 {pavail}
vkrmatch krmatch 0 {rmatch}
vkrload krload 0 {rload}

.tran 20p {tstop} 0 20p uic
.save v(rail) v(por_n) v(done) v(vout) v(rf) v(rfm) i(lmatch) i(vmain) i(vstart) i(vclamp)
.save v(kdone) v(kidle) v(kstop) v(kwindow) v(kfreq) v(kavail) v(krmatch) v(krload)

.control
set num_threads=1
run
let t_done = v(kdone)[0]
let t_idle = v(kidle)[0]
let tstop = v(kstop)[0]
let window = v(kwindow)[0]
let freq = v(kfreq)[0]
let pavail = v(kavail)[0]
let rmatch = v(krmatch)[0]
let rl = v(krload)[0]
let cal_to = t_done
let cal_from = t_done - window
let end_to = t_idle
let end_from = t_idle - window
let idle_to = tstop
let idle_from = tstop - window

* power-on release before done, 1 if the calibrating load was drawn
meas tran por_high max v(por_n) from=0 to=$&cal_to
let por_released = por_high gt 0.9
echo "por_released = $&por_released"

* rail with 5.5, 2.5 and 0 uA of load
meas tran rail_end_v avg v(rail) from=$&cal_from to=$&cal_to
meas tran rail_frozen_v avg v(rail) from=$&end_from to=$&end_to
meas tran rail_idle_v avg v(rail) from=$&idle_from to=$&idle_to
meas tran rail_max_v max v(rail)
echo "rail_end_v = $&rail_end_v"
echo "rail_frozen_v = $&rail_frozen_v"
echo "rail_idle_v = $&rail_idle_v"
echo "rail_max_v = $&rail_max_v"

* time to 1.75 V, printed only if the rail gets there
let t_rail = -1
meas tran t_rail when v(rail)=1.75 rise=1
if t_rail > 0
  let t_rail_us = t_rail*1e6
  echo "t_rail_us = $&t_rail_us"
end

* clamp and main rectifier after done, frozen load
meas tran i_clamp avg i(vclamp) from=$&end_from to=$&end_to
let i_clamp_ua = i_clamp*1e6
echo "i_clamp_ua = $&i_clamp_ua"
meas tran i_clamp_cal avg i(vclamp) from=$&cal_from to=$&cal_to
let i_clamp_cal_ua = i_clamp_cal*1e6
echo "i_clamp_cal_ua = $&i_clamp_cal_ua"
meas tran vout_v avg v(vout) from=$&end_from to=$&end_to
echo "vout_v = $&vout_v"

* power split over whole rf periods, calibrating then frozen
let p_enter = v(rfm)*i(lmatch)
let p_coil = i(lmatch)*i(lmatch)*rmatch
let p_start = v(rf)*i(vstart)
let p_main = v(rf)*i(vmain)
meas tran cal_enter avg p_enter from=$&cal_from to=$&cal_to
meas tran cal_coil avg p_coil from=$&cal_from to=$&cal_to
meas tran cal_start avg p_start from=$&cal_from to=$&cal_to
meas tran cal_main avg p_main from=$&cal_from to=$&cal_to
meas tran cal_vout avg v(vout) from=$&cal_from to=$&cal_to
meas tran end_enter avg p_enter from=$&end_from to=$&end_to
meas tran end_coil avg p_coil from=$&end_from to=$&end_to
meas tran end_start avg p_start from=$&end_from to=$&end_to
meas tran end_main avg p_main from=$&end_from to=$&end_to
let p_avail_uw = pavail*1e6
let p_enter_cal_uw = cal_enter*1e6
let p_coil_cal_uw = cal_coil*1e6
let p_start_cal_uw = cal_start*1e6
let p_main_cal_uw = cal_main*1e6
let p_load_cal_uw = cal_vout*cal_vout/rl*1e6
let p_enter_frozen_uw = end_enter*1e6
let p_coil_frozen_uw = end_coil*1e6
let p_start_frozen_uw = end_start*1e6
let p_main_frozen_uw = end_main*1e6
let p_load_frozen_uw = vout_v*vout_v/rl*1e6
echo "p_avail_uw = $&p_avail_uw"
echo "p_enter_cal_uw = $&p_enter_cal_uw"
echo "p_coil_cal_uw = $&p_coil_cal_uw"
echo "p_start_cal_uw = $&p_start_cal_uw"
echo "p_main_cal_uw = $&p_main_cal_uw"
echo "p_load_cal_uw = $&p_load_cal_uw"
echo "p_enter_frozen_uw = $&p_enter_frozen_uw"
echo "p_coil_frozen_uw = $&p_coil_frozen_uw"
echo "p_start_frozen_uw = $&p_start_frozen_uw"
echo "p_main_frozen_uw = $&p_main_frozen_uw"
echo "p_load_frozen_uw = $&p_load_frozen_uw"

* pad admittance of both blocks at the carrier, calibrating
let wt = 2*pi*freq*time
let v_re = v(rf)*cos(wt)
let v_im = v(rf)*sin(wt)
let i_pad = i(vmain) + i(vstart)
let i_re = i_pad*cos(wt)
let i_im = i_pad*sin(wt)
meas tran vr avg v_re from=$&cal_from to=$&cal_to
meas tran vi avg v_im from=$&cal_from to=$&cal_to
meas tran ir avg i_re from=$&cal_from to=$&cal_to
meas tran ii avg i_im from=$&cal_from to=$&cal_to
let vmag2 = vr*vr + vi*vi
let g_pad = (ir*vr + ii*vi)/vmag2
let b_pad = (ii*vr - ir*vi)/vmag2
let r_pad_kohm = 1e-3/g_pad
let c_blocks_ff = 1e15*abs(b_pad)/(2*pi*freq)
let v_pad_peak = 2*sqrt(vmag2)
echo "r_pad_kohm = $&r_pad_kohm"
echo "c_blocks_ff = $&c_blocks_ff"
echo "v_pad_peak = $&v_pad_peak"

shell sh $ROOT/scripts/cpu_time
quit
.endc
.end
