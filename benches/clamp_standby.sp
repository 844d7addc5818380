clamp standby current at a held rail
.include ../circuits/clamp.spice

.param vrail=1.8

vrail rail 0 {vrail}
xdut rail 0 clamp

.control
set num_threads=1
op

* the beta multiplier also has a state without current, in which the clamp draws nothing;
* the figure is printed only when the reference is up
let vref_mv = 1e3*v(xdut.xcore.vref)
echo "vref_mv = $&vref_mv"
if vref_mv > 30
  let i_standby_na = -1e9*i(vrail)
  echo "i_standby_na = $&i_standby_na"
else
  echo "clamp reference is off, no standby figure"
end
shell sh $ROOT/scripts/cpu_time
.endc
.end
