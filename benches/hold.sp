hold tracking, time constant and held difference with the comparator as load
.include ../circuits/hold.spice
.include ../circuits/comparator.spice

.param vrail = {vdd}
.param level = 0.9
.param step = 0.1

* the default reltol leaves up to 1 mV of error in a pedestal at ff_hot
.options reltol=1e-4

vrail_h rail_h 0 {vrail}
vrail_c rail_c 0 {vrail}

* vout stand-in
* a step onto the level at 20 ns for a, and the same step again at 70 ns for b
vsrc src 0 pwl(0 {level-step} 20n {level-step} 20.2n {level} 51n {level} 51.2n {level-step} 70n {level-step} 70.2n {level})
rsrc src vin 1k
cout vin 0 0.5p

* sample switches
* each hold opens while the other is held, as in the calibration logic, because a hold that
* opens while its partner still tracks the same node splits its channel charge differently.
* b also tracks from 2 to 15 ns so that it starts its own step from a defined level.
vsa sa_src 0 pwl(0 0 2n 0 2.2n {vrail} 50n {vrail} 50.2n 0)
vsb sb_src 0 pwl(0 0 2n 0 2.2n {vrail} 15n {vrail} 15.2n 0 52n 0 52.2n {vrail} 100n {vrail} 100.2n 0)
rsa sa_src sample_a 1k
rsb sb_src sample_b 1k

xhold vin va vb sample_a sample_b rail_h 0 hold

* next stage, one decision at 110 ns while both are held
vst st_src 0 pwl(0 0 110n 0 110.2n {vrail} 140n {vrail} 140.2n 0)
rst st_src strobe 1k
vtl tilt 0 0
xcomp va vb strobe tilt rose valid rail_c 0 comparator

.control
set num_threads=1
save v(vin) v(va) v(vb)
set errmax = 0
set diffmax = 0
set taumin = 1000
set taumax = 0

foreach name 50 90 130
  let lv = $name / 100
  alterparam level = $&lv
  reset
  tran 0.1n 170n
  meas tran a_track find v(va) at=49.8n
  meas tran b_track find v(vb) at=99.8n
  meas tran a_start find v(va) at=20n
  let lagging = v(vin) - v(va)
  meas tran lag integ lagging from=20n to=49.8n
  meas tran a_held find v(va) at=108n
  meas tran b_held find v(vb) at=108n
  meas tran a_after find v(va) at=165n
  meas tran b_after find v(vb) at=165n
  let lv = $name / 100
  let err_a = 1000 * (a_track - lv)
  let err_b = 1000 * (b_track - lv)
  let err = err_a
  if abs(err_b) > abs(err_a)
    let err = err_b
  end
  let diff_held = 1000 * (a_held - b_held)
  let diff_after = 1000 * (a_after - b_after)
  let diff = diff_held
  if abs(diff_after) > abs(diff_held)
    let diff = diff_after
  end
  let tau = 1e9 * lag / (a_track - a_start)
  let pedestal = 1000 * (a_held - lv)
  echo track_error_{$name}_mv = $&err
  echo held_diff_{$name}_mv = $&diff
  echo tau_{$name}_ns = $&tau
  echo pedestal_{$name}_mv = $&pedestal
  if abs(err) > $errmax
    let errmax = abs(err)
    set errmax = "$&errmax"
  end
  if abs(diff) > $diffmax
    let diffmax = abs(diff)
    set diffmax = "$&diffmax"
  end
  if tau < $taumin
    set taumin = "$&tau"
  end
  if tau > $taumax
    set taumax = "$&tau"
  end
end

echo track_error_mv = $errmax
echo held_diff_mv = $diffmax
echo tau_min_ns = $taumin
echo tau_max_ns = $taumax
shell sh $ROOT/scripts/cpu_time
.endc
.end
