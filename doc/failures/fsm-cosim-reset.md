# cal_fsm co-simulation missed its reset

## What failed

In benches/fsm_gates.sp the co-simulated logic stayed at an unknown state (code 0, done low, no freeze) at tt and ss_cold, while the gate-level netlist in the same deck calibrated normally. The deck held por_n low from time zero and released it at 20 ns, before the first rising clock edge at 50 ns.

## Cause

An input of the Icarus model that is already low at time zero produces no `negedge por_n` event, so the asynchronous reset never fires. The reset synchroniser is otherwise reset only by a clock edge while por_n is low, and no edge came. The kit flip-flops in the gate netlist reset on the level, which is why only the co-simulation failed.

## Fix

por_n is held low across at least one clock edge in every bench that uses circuits/cal_fsm_cosim.spice. The power-on reset does this at start-up anyway, because the rail takes about 0.6 µs to reach the release level. The fsm_gates deck now starts the clock at 20 ns and releases por_n at 50 ns.
