power-on reset thresholds, hysteresis and supply current
.include ../circuits/por.spice

.param ramp_us = 20
.param t_up = {ramp_us*1e-6*1.8/1.95}
.param t_top = {t_up + 15e-6}
.param t_fall = {t_up + 20e-6}

* rail from zero: up to 1.8 V, held, up to 1.95 V, held, down to 1.3 V
vramp ramp 0 pwl(0 0 {t_up} 1.8 {t_up+10e-6} 1.8 {t_top} 1.95 {t_fall} 1.95 {t_fall+40e-6} 1.3 {t_fall+45e-6} 1.3)
rramp ramp rail 1k
xcr rail 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

vsense rail supply 0
xdut supply 0 por_n por

* synchroniser input as load
xlp sync_n por_n rail rail sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln sync_n por_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire por_n 0 3f

* phase markers for the control section
vmark_up mark_up 0 {t_up}
vmark_fall mark_fall 0 {t_fall}

.control
set num_threads=1
save v(rail) v(por_n) i(vsense) v(mark_up) v(mark_fall)
tran 2n 90u 0 20n

let t_up = v(mark_up)[0]
let t_fall = v(mark_fall)[0]
let high = (v(por_n) gt 0.5*v(rail))*(v(rail) gt 0.3)
let rising = time lt t_fall
let falling = time gt t_fall

* lowest rail with por_n high while rising, 9 if it never releases
let released = high*rising
let por_release_v = vecmin(v(rail)*released + 9*(1 - released))

* highest rail with por_n low while falling, 0 if it never re-asserts
let asserted = (1 - high)*falling
let por_reassert_v = vecmax(v(rail)*asserted)

* current at 1.8 V late in the hold
let hold_from = t_up + 6e-6
let hold_to = t_up + 9e-6
meas tran i_hold avg i(vsense) from=$&hold_from to=$&hold_to
let i_por_ua = 1e6*i_hold

let low_rail = (v(rail) lt 1)*(time lt t_up)
let por_n_low_max_v = vecmax(v(por_n)*low_rail)

echo "por_release_v = $&por_release_v"
echo "por_reassert_v = $&por_reassert_v"
echo "i_por_ua = $&i_por_ua"
echo "por_n_low_max_v = $&por_n_low_max_v"
.endc
.end
