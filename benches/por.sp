power-on reset thresholds, hysteresis and supply current
.include ../circuits/por.spice

.param ramp_us = 20
.param vtop = {max(vdd, 1.85)}
.param t_up = {ramp_us*1e-6}
.param t_fall = {t_up + 10e-6}
.param t_low = {t_fall + (vtop - 1.2)/10e3}
.param t_exp = {t_low + 5e-6}
.param t_rise = {t_exp + 40e-6}
.param t_end = {t_rise + 60e-6}

* rail: ramp to vtop in ramp_us, hold, fall at 10 mV/us to 1.2 V, settle exponentially at 1.70 V, then toward vtop
vlin lin 0 pwl(0 0 {t_up} {vtop} {t_fall} {vtop} {t_low} 1.2 {t_exp} 1.2)
brail src 0 v = {time < t_exp ? v(lin) :
+ time < t_rise ? 1.2 + 0.5*(1 - exp(-(time - t_exp)/6e-6)) :
+ 1.70 + (vtop - 1.70)*(1 - exp(-(time - t_rise)/20e-6))}
rsrc src rail 1k
xcr rail 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

vsense rail supply 0
xdut supply 0 por_n por

* synchroniser input as load
xlp sync_n por_n rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln sync_n por_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire por_n 0 3f
bhalf half 0 v = 0.5*v(rail)

* phase markers
vmark_up mark_up 0 {t_up}
vmark_fall mark_fall 0 {t_fall}
vmark_exp mark_exp 0 {t_exp}
vmark_rise mark_rise 0 {t_rise}
vmark_end mark_end 0 {t_end}

.control
set num_threads=1
save v(rail) v(por_n) v(half) i(vsense) v(mark_up) v(mark_fall) v(mark_exp) v(mark_rise) v(mark_end)
op
let t_end = v(mark_end)
let t_max = v(mark_up)/100
if t_max > 20e-9
  let t_max = 20e-9
end
tran $&t_max $&t_end 0 20n uic

let t_up = v(mark_up)[0]
let t_fall = v(mark_fall)[0]
let t_exp = v(mark_exp)[0]
let t_rise = v(mark_rise)[0]

* release on the first ramp and re-assert on the slow fall
let td_up = 0.3*t_up
meas tran t_release when v(por_n)=v(half) rise=1 td=$&td_up
meas tran por_release_v find v(rail) at=t_release
meas tran t_reassert when v(por_n)=v(half) fall=1 td=$&t_fall
meas tran por_reassert_v find v(rail) at=t_reassert

* held low while settling at 1.70 V, then released on the exponential approach
meas tran por_n_settle_max_v max v(por_n) from=$&t_exp to=$&t_rise
meas tran t_release_exp when v(por_n)=v(half) rise=1 td=$&t_rise
meas tran por_release_exp_v find v(rail) at=t_release_exp

* rail current at the end of the 1.70 V settle and at the top of the ramp
let from_settle = t_rise - 3e-6
meas tran i_settle avg i(vsense) from=$&from_settle to=$&t_rise
let from_top = t_fall - 3e-6
meas tran i_top avg i(vsense) from=$&from_top to=$&t_fall
let i_por_ua = 1e6*i_settle
let i_por_top_ua = 1e6*i_top

* por_n at a low rail on the first ramp
let low_rail = (v(rail) lt 1)*(time lt t_up)
let por_n_low_max_v = vecmax(v(por_n)*low_rail)

echo "por_release_v = $&por_release_v"
echo "por_reassert_v = $&por_reassert_v"
echo "por_release_exp_v = $&por_release_exp_v"
echo "por_n_settle_max_v = $&por_n_settle_max_v"
echo "i_por_ua = $&i_por_ua"
echo "i_por_top_ua = $&i_por_top_ua"
echo "por_n_low_max_v = $&por_n_low_max_v"
shell sh $ROOT/scripts/cpu_time
.endc
.end
