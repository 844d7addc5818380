# cal_fsm sees rose change together with valid

## What failed

In the rail_current bench at tt (direct ngspice runs of the same deck up to 1.3 µs, 1 ns maximum step), the first calibration ended at code 11 with the previous kit-cell netlist and at code 7 with the present one. The previous netlist set done at the decision at code 10 while it loaded code 11, which the state machine can't do: from code 10 it either steps to 11 without done, or freezes at 8, or turns down to 7. The present netlist went 9, 10, 7, 6 and froze at 7, a sequence the state machine can make.

## Cause

At the decision at code 10, rose fell from 1.81 V to 0.19 V in the same time step (0.3 ns) in which valid rose to 1.48 V, in both runs. The comparator sets rose two gate delays after its latch resolves and valid four, so the margin is about two gate delays at best, and the bench's time step does not resolve it. In a steady step the flip-flops see rose through one gate (tilt) or two (missed). In the other cycles the full next state lies between them, up to nine gates deep, and phase, code[3] and done are clocked a gate later through the step gate. A rose that moves within that time of valid can be taken as the old decision by some flip-flops and the new one by others, which fits the run with the previous netlist.

## Fix

The comparator now holds valid back until rose has settled. A completion gate lets cdn fall only when the set-reset latch agrees with the set input that fired (setp with rose high, or setn with roseb high). A starved stage then discharges a node through a short nfet on a static 40 nA bias (a chain of long pfets into an nfet diode), and a weak inverter with positive feedback and two output inverters give valid. valid still falls within about a nanosecond of the strobe's fall.

The comparator testbench measures the margin at a 20 ps maximum step, in every decision that moves rose, from rose within a tenth of the rail of its new level to valid at half the rail.

| corner | rose_valid_margin_ns (worst) | t_valid_ns (strobe to valid, worst) |
|---|---|---|
| ss_cold | 5.36 | 29.0 |
| tt | 2.18 | 13.1 |
| ff_hot | 1.48 | 7.9 |

At ss_cold nine sky130_fd_sc_hd gates of 0.07 to 0.31 ns each and a flip-flop setup of up to about 0.7 ns (ss_n40C_1v60 Liberty) take at most about 3.6 ns, so 5.36 ns holds with margin. The slowest valid, 29 ns after the strobe at ss_cold and 0.5 V common mode, shortens the settling window of the next code to about 70 ns there. The rail_current code sequence has not been rerun with this comparator.
