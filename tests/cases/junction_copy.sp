junction copies against the kit's subcircuits

vkw kw 0 0
vcw cw 0 0
xkw kw 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=12 perim=15
xcw cw 0 rectifier_pw2dn area=12 perim=15

vkd kd 0 0
vcd cd 0 0
xkd kd 0 sky130_fd_pr__model__parasitic__diode_ps2dn area=40 perim=26
xcd cd 0 rectifier_ps2dn area=40 perim=26

.control
set num_threads=1
let worst_iv = 0
let worst_cv = 0
let worst_terminal = 0
foreach bias -1.0 -0.5 0.0 0.3 0.45 0.6 0.7
  alter vkw dc = $bias
  alter vcw dc = $bias
  alter vkd dc = $bias
  alter vcd dc = $bias
  op

* junction current and capacitance inside each device
* the kit's terminal current is not resolved, because its series resistance is below
* what the solver can carry, so the device's own junction current is compared
  let kit_w = @d.xkw.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]
  let copy_w = @d.xcw.drectifier_pw2dn[id]
  let kit_d = @d.xkd.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
  let copy_d = @d.xcd.drectifier_ps2dn[id]
  let worst_iv = max(worst_iv, max(abs(kit_w/copy_w - 1), abs(kit_d/copy_d - 1)))
  let cap_w = abs(@d.xkw.dsky130_fd_pr__model__parasitic__diode_pw2dn[cd]/@d.xcw.drectifier_pw2dn[cd] - 1)
  let cap_d = abs(@d.xkd.dsky130_fd_pr__model__parasitic__diode_ps2dn[cd]/@d.xcd.drectifier_ps2dn[cd] - 1)

* capacitance is held to the kit below half of php, where the copies' fcs = 0.9 changes nothing;
* above it the difference is printed only
  if $bias < 0.25
    let worst_cv = max(worst_cv, max(cap_w, cap_d))
  else
    let forward_cv_pct = 100*max(cap_w, cap_d)
    echo "forward_cv_pct at $bias V = $&forward_cv_pct"
  end

* the copy's terminal current is its junction current
  if $bias > 0.25
    let worst_terminal = max(worst_terminal, abs(-i(vcw)/copy_w - 1))
  end
end
let worst_iv_pct = 100*worst_iv
let worst_cv_pct = 100*worst_cv
let worst_terminal_pct = 100*worst_terminal
echo "worst_iv_pct = $&worst_iv_pct"
echo "worst_cv_pct = $&worst_cv_pct"
echo "worst_terminal_pct = $&worst_terminal_pct"
.endc
.end
