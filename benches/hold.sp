hold tracking, time constant and held difference with the comparator as load
.include ../circuits/hold.spice
.include ../circuits/comparator.spice

.param vrail = {vdd}
.param level = 0.9
.param step = 0.1

vrail_h rail_h 0 {vrail}
vrail_c rail_c 0 {vrail}

* vout stand-in, a step onto the level at 20 ns
vsrc src 0 pwl(0 {level-step} 20n {level-step} 20.2n {level})
rsrc src vin 1k
cout vin 0 0.5p

* both holds track from 2 ns, a opens at 50 ns and b at 60 ns on the same input
vsa sa_src 0 pwl(0 0 2n 0 2.2n {vrail} 50n {vrail} 50.2n 0)
vsb sb_src 0 pwl(0 0 2n 0 2.2n {vrail} 60n {vrail} 60.2n 0)
rsa sa_src sample_a 1k
rsb sb_src sample_b 1k

xhold vin va vb sample_a sample_b rail_h 0 hold

* next stage, comparator in reset
vst strobe 0 0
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
  tran 0.1n 100n
  meas tran a_track find v(va) at=49.8n
  meas tran a_start find v(va) at=20n
  let lagging = v(vin) - v(va)
  meas tran lag integ lagging from=20n to=49.8n
  meas tran a_held find v(va) at=95n
  meas tran b_held find v(vb) at=95n
  let lv = $name / 100
  let err = 1000 * (a_track - lv)
  let diff = 1000 * (a_held - b_held)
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
.endc
.end
