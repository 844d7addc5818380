# cal_fsm sees rose change together with valid

## What failed

In the rail_current bench at tt (direct ngspice runs of the same deck up to 1.3 µs, 1 ns maximum step), the first calibration ended at code 11 with the previous kit-cell netlist and at code 7 with the present one. The previous netlist set done at the decision at code 10 while it loaded code 11, which the state machine can't do: from code 10 it either steps to 11 without done, or freezes at 8, or turns down to 7. The present netlist went 9, 10, 7, 6 and froze at 7, a sequence the state machine can make.

## Cause

At the decision at code 10, rose fell from 1.81 V to 0.19 V in the same time step (0.3 ns) in which valid rose to 1.48 V, in both runs. The comparator sets rose two gate delays after its latch resolves and valid four, so the margin is about two gate delays at best, and the bench's time step does not resolve it. In a steady step the flip-flops see rose through one gate (tilt) or two (missed). In the other cycles the full next state lies between them, up to nine gates deep, and phase, code[3] and done are clocked a gate later through the step gate. A rose that moves within that time of valid can be taken as the old decision by some flip-flops and the new one by others, which fits the run with the previous netlist.

## Fix

None in the logic, which can't delay its clock without a delay chain. rose must settle before valid by more than the deepest path from rose to a flip-flop (up to nine gates outside steady steps) at every corner, so the comparator's valid needs more delay after rose, or a completion detect on rose and its complement. The margin has not been measured with a step fine enough to resolve it. Until then the rail_current code before force is not a measure of the logic.
