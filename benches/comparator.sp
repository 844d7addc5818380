comparator with both hold capacitors: threshold, decision time and rail current
.include ../circuits/hold.spice
.include ../circuits/comparator.spice

.param vrail = {vdd}
.param cm = 0.9
.param diff = 0
.param first = 0.03
.param tilt = 1

* the default reltol leaves up to 1 mV of error in a hold pedestal at ff_hot that depends on
* the run's history, which reads as hysteresis in the tests one millivolt from the threshold
.options reltol=1e-4

* separate rails so the comparator, the holds and the next stage are read apart
vrail_c rail_c 0 {vrail}
vrail_h rail_h 0 {vrail}
vrail_l rail_l 0 {vrail}

* vout stand-in
* a is sampled at cm + diff/2, b first at a - first, then at cm - diff/2
vsrc src 0 pwl(0 {cm+diff/2} 40n {cm+diff/2} 41n {cm+diff/2-first} 130n {cm+diff/2-first} 131n {cm-diff/2})
rsrc src vin 1k
cout vin 0 0.5p

* logic inputs
vsa sa_src 0 pwl(0 0 5n 0 5.2n {vrail} 35n {vrail} 35.2n 0)
vsb sb_src 0 pwl(0 0 45n 0 45.2n {vrail} 75n {vrail} 75.2n 0 135n 0 135.2n {vrail} 165n {vrail} 165.2n 0)
vst st_src 0 pwl(0 0 80n 0 80.2n {vrail} 130n {vrail} 130.2n 0 170n 0 170.2n {vrail} 220n {vrail} 220.2n 0)
vtl tl_src 0 {tilt*vrail}
rsa sa_src sample_a 1k
rsb sb_src sample_b 1k
rst st_src strobe 1k
rtl tl_src tilt 1k

xhold vin va vb sample_a sample_b rail_h 0 hold
xcomp va vb strobe tilt rose valid rail_c 0 comparator

* next stage, one kit-sized gate input and wire on each output
xlrp rose_n rose rail_l rail_l sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrn rose_n rose 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlvp valid_n valid rail_l rail_l sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlvn valid_n valid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cwr rose 0 3f
cwv valid 0 3f

.control
set num_threads=1
save v(rose) v(valid) v(strobe) v(va) v(vb) i(vrail_c) i(vrail_h)
set errors = 0
set margin = 1000
set tmin = 1000
set tmax = -1000
set tvalid = 0
set icomp = 0
set itotal = 0
set kick = 0

foreach cmname 50 90 130
  foreach tl 0 1
    let cmv = $cmname / 100
    alterparam cm = $&cmv
    alterparam tilt = $tl
    alterparam first = 0.03

    * bisection on the difference a - b where rose flips
    set lo = -0.02
    set hi = 0.02
    repeat 9
      let mid = ($lo + $hi) / 2
      alterparam diff = $&mid
      reset
      tran 0.1n 272n
      meas tran decision find v(rose) at=218n
      let mid = ($lo + $hi) / 2
      if decision > 0.8
        set hi = "$&mid"
      else
        set lo = "$&mid"
      end
    end
    let flip = ($lo + $hi) / 2
    if $tl = 1
      let threshold = 1000 * flip
    else
      let threshold = -1000 * flip
    end
    echo t_tilt{$tl}_cm{$cmname}_mv = $&threshold
    set flip{$tl} = "$&flip"
    if threshold < $tmin
      set tmin = "$&threshold"
    end
    if threshold > $tmax
      set tmax = "$&threshold"
    end

    * one millivolt beyond the threshold each way, after an opposite first decision
    foreach side 1 -1
      let flip = $lo / 2 + $hi / 2
      let trial = flip + 0.001 * $side
      let opposite = -0.03 * $side
      alterparam diff = $&trial
      alterparam first = $&opposite
      reset
      * a fine step, so that the order of rose and valid is resolved
      tran 0.1n 272n 0 20p
      meas tran decision find v(rose) at=218n
      meas tran before find v(valid) at=168n
      meas tran after find v(valid) at=218n
      meas tran current avg i(vrail_c) from=170n to=270n
      meas tran hold_charge integ i(vrail_h) from=130n to=170n
      meas tran a_before find v(va) at=170n
      meas tran b_before find v(vb) at=170n
      let wanted = ($side + 1) / 2
      let got = decision gt 0.8
      let bad = (got ne wanted) + (before gt 0.8) + (after lt 0.8)
      if bad > 0
        let errors = $errors + 1
        set errors = "$&errors"
        let delay = 99
      else
        meas tran tv trig v(strobe) val=0.8 td=168n rise=1 targ v(valid) val=0.8 td=168n rise=1
        let delay = 1e9 * tv
        * rose within a tenth of the rail of its new level, against valid at half the rail
        meas tran rail_level find v(strobe) at=200n
        meas tran rose_before find v(rose) at=168n
        let rose_level = rail_level * (0.5 + 0.4 * $side)
        let valid_level = rail_level / 2
        let lead = 1000
        if (rose_before - rail_level / 2) * $side < 0
          if $side = 1
            meas tran settle when v(rose)=$&rose_level td=170n rise=1
          else
            meas tran settle when v(rose)=$&rose_level td=170n fall=1
          end
          meas tran fire when v(valid)=$&valid_level td=170n rise=1
          let lead = 1e9 * (fire - settle)
          echo rose_valid_tilt{$tl}_cm{$cmname}_side{$side}_ns = $&lead
        end
        if lead < $margin
          set margin = "$&lead"
        end
        let tdecide = 170n + tv
        meas tran a_decide find v(va) at=$&tdecide
        meas tran b_decide find v(vb) at=$&tdecide
        * the input away from the tilt sees only the preamp
        if $tl = 1
          let shift = 1000 * abs(a_decide - a_before)
        else
          let shift = 1000 * abs(b_decide - b_before)
        end
        if shift > $kick
          set kick = "$&shift"
        end
      end
      echo t_valid_tilt{$tl}_cm{$cmname}_side{$side}_ns = $&delay
      if delay > $tvalid
        set tvalid = "$&delay"
      end
      let icur = -1e6 * current
      if icur > $icomp
        set icomp = "$&icur"
      end
      * one hold opens and closes every cycle, so its charge over one cycle is added
      let itot = icur - 1e6 * hold_charge / 100n
      if itot > $itotal
        set itotal = "$&itot"
      end
    end
  end
  let offset = 500 * ($flip0 + $flip1)
  echo offset_cm{$cmname}_mv = $&offset
end

echo threshold_min_mv = $tmin
echo threshold_max_mv = $tmax
echo t_valid_ns = $tvalid
echo i_comp_ua = $icomp
echo i_total_ua = $itotal
echo idd_10mhz_ua = $itotal
* no decision that moved rose means no margin was measured
if $margin > 999
  set margin = -99
end
echo rose_valid_margin_ns = $margin
echo kick_mv = $kick
echo decision_errors = $errors
shell sh $ROOT/scripts/cpu_time
.endc
.end
