well dac into well resistors: well bias, net node currents, rail current and code-step residue
.include ../circuits/welldac.spice
.include ../circuits/bias.spice

.param vrail = {vdd}
.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param bit3 = 0

vrail rail 0 {vrail}
vdacrail rail raildac 0

* code bits, a static part for the dc codes in series with the staircase
vb0 b0a 0 {bit0*vrail}
vb1 b1a 0 {bit1*vrail}
vb2 b2a 0 {bit2*vrail}
vb3 b3a 0 {bit3*vrail}

* staircase 0 to 15 and back to 0, one code every 500 ns
vs0 b0s b0a pwl(0n 0 500n 0 500.2n {vrail} 1000n {vrail} 1000.2n 0 1500n 0 1500.2n {vrail} 2000n {vrail} 2000.2n 0 2500n 0 2500.2n {vrail} 3000n {vrail} 3000.2n 0 3500n 0 3500.2n {vrail} 4000n {vrail} 4000.2n 0 4500n 0 4500.2n {vrail} 5000n {vrail} 5000.2n 0 5500n 0 5500.2n {vrail} 6000n {vrail} 6000.2n 0 6500n 0 6500.2n {vrail} 7000n {vrail} 7000.2n 0 7500n 0 7500.2n {vrail} 8000n {vrail} 8000.2n 0 8500n 0 8500.2n {vrail} 9000n {vrail} 9000.2n 0 9500n 0 9500.2n {vrail} 10000n {vrail} 10000.2n 0 10500n 0 10500.2n {vrail} 11000n {vrail} 11000.2n 0 11500n 0 11500.2n {vrail} 12000n {vrail} 12000.2n 0 12500n 0 12500.2n {vrail} 13000n {vrail} 13000.2n 0 13500n 0 13500.2n {vrail} 14000n {vrail} 14000.2n 0 14500n 0 14500.2n {vrail} 15000n {vrail} 15000.2n 0)
vs1 b1s b1a pwl(0n 0 1000n 0 1000.2n {vrail} 2000n {vrail} 2000.2n 0 3000n 0 3000.2n {vrail} 4000n {vrail} 4000.2n 0 5000n 0 5000.2n {vrail} 6000n {vrail} 6000.2n 0 7000n 0 7000.2n {vrail} 8500n {vrail} 8500.2n 0 9500n 0 9500.2n {vrail} 10500n {vrail} 10500.2n 0 11500n 0 11500.2n {vrail} 12500n {vrail} 12500.2n 0 13500n 0 13500.2n {vrail} 14500n {vrail} 14500.2n 0)
vs2 b2s b2a pwl(0n 0 2000n 0 2000.2n {vrail} 4000n {vrail} 4000.2n 0 6000n 0 6000.2n {vrail} 9500n {vrail} 9500.2n 0 11500n 0 11500.2n {vrail} 13500n {vrail} 13500.2n 0)
vs3 b3s b3a pwl(0n 0 4000n 0 4000.2n {vrail} 11500n {vrail} 11500.2n 0)

rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

* the real bias reference
xbias rail 0 ibias bias

xdac raildac 0 ibias b0 b1 b2 b3 well1 well2 well3 well4 well5 well6 node2 node4 vout welldac

* rectifier stand-in, 1 Mohm well resistors, about 40 fF of p-well and the two rf coupling
* capacitors, returned to the node that holds each well's resistor
xr1 well1 node2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xr2 well2 node2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xr3 well3 node4 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xr4 well4 node4 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xr5 well5 vout 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xr6 well6 vout 0 sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
cw1 well1 0 40f
cw2 well2 0 40f
cw3 well3 0 40f
cw4 well4 0 40f
cw5 well5 0 40f
cw6 well6 0 40f
xka1 well1 node2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xkk1 well1 node2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xka2 well2 node2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xkk2 well2 node2 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xka3 well3 node4 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xkk3 well3 node4 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xka4 well4 node4 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xkk4 well4 node4 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xka5 well5 vout sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xkk5 well5 vout sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xka6 well6 vout sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xkk6 well6 vout sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
vn2 n2s 0 0.3
vn4 n4s 0 0.65
vno nos 0 1.0
rn2 n2s node2 1k
rn4 n4s node4 1k
rno nos vout 1k

.control
set num_threads=1

* dc at codes 0, 8 and 15
foreach code 0 8 15
  let c = $code
  let b0v = c - 2 * floor(c / 2)
  let b1v = floor(c / 2) - 2 * floor(c / 4)
  let b2v = floor(c / 4) - 2 * floor(c / 8)
  let b3v = floor(c / 8)
  alterparam bit0 = $&b0v
  alterparam bit1 = $&b1v
  alterparam bit2 = $&b2v
  alterparam bit3 = $&b3v
  reset
  op
  let dvb = 1000 * (v(well1) - v(node2) + v(well2) - v(node2) + v(well3) - v(node4) + v(well4) - v(node4) + v(well5) - v(vout) + v(well6) - v(vout)) / 6
  let net2 = -1e9 * i(vn2)
  let net4 = -1e9 * i(vn4)
  let neto = -1e9 * i(vno)
  let idd = 1e6 * i(vdacrail)
  let idd_bias = -1e6 * i(vrail) - idd
  echo dvb_code{$code}_mv = $&dvb
  echo net_node2_code{$code}_na = $&net2
  echo net_node4_code{$code}_na = $&net4
  echo net_vout_code{$code}_na = $&neto
  echo idd_code{$code}_ua = $&idd
  if $code = 15
    echo dvb15_mv = $&dvb
    echo idd_bias_ua = $&idd_bias
    let vrs = 1000 * v(xbias.rs)
    echo bias_resistor_mv = $&vrs
  end
  if $code > 0
    let worst = abs(net2)
    if abs(net4) > worst
      let worst = abs(net4)
    end
    if abs(neto) > worst
      let worst = abs(neto)
    end
    let share = 100 * worst / ($code * 20)
    echo net_worst_code{$code}_pct = $&share
  end
end

* staircase from the code-0 operating point
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
reset
tran 1n 15.5u 0 1n
linearize v(well1) v(well2) v(well3) v(well4) v(well5) v(well6) v(node2) v(node4) v(vout)

* residue 95 ns after each step, as a share of the step from the settled levels before and after
let bias1 = v(well1) - v(node2)
let bias2 = v(well2) - v(node2)
let bias3 = v(well3) - v(node4)
let bias4 = v(well4) - v(node4)
let bias5 = v(well5) - v(vout)
let bias6 = v(well6) - v(vout)
let worst_up = 0
let worst_down = 0
let k = 1
while k < 31
  let i0 = k * 500 - 2
  let i1 = k * 500 + 95
  let i2 = k * 500 + 495
  let w = 1
  while w < 7
    if w = 1
      let trace = bias1
    end
    if w = 2
      let trace = bias2
    end
    if w = 3
      let trace = bias3
    end
    if w = 4
      let trace = bias4
    end
    if w = 5
      let trace = bias5
    end
    if w = 6
      let trace = bias6
    end
    let step = trace[i2] - trace[i0]
    let share = 100 * abs(trace[i1] - trace[i2]) / abs(step)
    if k < 16
      if share > worst_up
        let worst_up = share
      end
    else
      if share > worst_down
        let worst_down = share
      end
    end
    let w = w + 1
  end
  let k = k + 1
end
let residue = worst_up
if worst_down > residue
  let residue = worst_down
end
echo residue_up_pct = $&worst_up
echo residue_down_pct = $&worst_down
echo residue_pct = $&residue
shell sh $ROOT/scripts/cpu_time
.endc
.end
