well dac into well resistors: well bias, net node currents and rail current by code
.include ../circuits/welldac.spice
.include ../circuits/bias.spice

.param vrail = {vdd}
.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param bit3 = 0

vrail rail 0 {vrail}

* code bits, bit 3 steps up at 200 ns for the settling figure
vb0 b0s 0 {bit0*vrail}
vb1 b1s 0 {bit1*vrail}
vb2 b2s 0 {bit2*vrail}
vb3 b3s 0 pwl(0 {bit3*vrail} 200n {bit3*vrail} 200.2n {vrail})
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k

* the real bias reference
xbias rail 0 ibias bias

xdac rail 0 ibias b0 b1 b2 b3 well1 well2 well3 well4 well5 well6 node2 node4 vout welldac

* rectifier stand-in, 1 Mohm well resistors and about 40 fF of p-well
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
  let spread = 1000 * (vecmax(v(well1) - v(node2)) - vecmin(v(well5) - v(vout)))
  let net2 = -1e9 * i(vn2)
  let net4 = -1e9 * i(vn4)
  let neto = -1e9 * i(vno)
  let idd = -1e6 * i(vrail)
  echo dvb_code{$code}_mv = $&dvb
  echo net_node2_code{$code}_na = $&net2
  echo net_node4_code{$code}_na = $&net4
  echo net_vout_code{$code}_na = $&neto
  echo idd_code{$code}_ua = $&idd
  if $code = 15
    echo idd_dac_ua = $&idd
    echo dvb15_mv = $&dvb
    let vrs = 1000 * v(xbias.rs)
    echo bias_resistor_mv = $&vrs
  end
  if $code > 0
    let worst = vecmax(abs(net2) + 0 * net4)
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

* code 7 to 15 step, well 1 settling to 90 %
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 0
reset
tran 1n 800n
meas tran w_start find v(well1) at=199n
meas tran w_end find v(well1) at=799n
let w90 = w_start + 0.9 * (w_end - w_start)
meas tran t90 when v(well1)=w90 rise=1 td=200n
let settle = 1e9 * (t90 - 200n)
echo settle_7to15_ns = $&settle
.endc
.end
