clamp standby current at a held rail
.include ../circuits/clamp.spice

.param vrail=1.8

vrail rail 0 {vrail}
xdut rail 0 clamp

.control
set num_threads=1
op
let i_standby_na = -1e9*i(vrail)
echo "i_standby_na = $&i_standby_na"
.endc
.end
