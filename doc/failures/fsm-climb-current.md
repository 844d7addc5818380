# cal_fsm climbing current above its budget

## What failed

With the synchronisers gated, the kit-cell netlist of the logic still draws 5.42 µA from the rail while climbing (fsm_gates at tt, comparator stand-in on its own supply, five whole clock periods) against the 3.3 µA that the architecture gives the logic and its clock input. Ten flip-flops are clocked each cycle.

## Cause

The budget counts only clock power from the Liberty tables, about 0.23 µA a flip-flop and 0.22 µA for the clock gate. A probe of the same netlist with each group of cells on its own supply gave, at tt:

| cells | current |
|---|---|
| 10 clocked and 12 idle flip-flops, with their output loads | 2.00 µA |
| combinational logic (119 cells) | 2.27 µA |
| output drivers (buf_2) | 0.66 µA |
| valid clock buffer | 0.36 µA |
| three clock gates | 0.41 µA |

The groups add up to 5.7 µA, a little above the bench figure. The combinational logic is the largest part. hit changes twice in every cycle, once when tilt follows the new state after valid and once at the next decision, and each change runs through the next-state logic of every state bit. The first cut's 8.6 µA fits the same split, with twelve more flip-flops clocked.

## Fix

Partly. A compare of the code register with code_sync in the clock gate enable toggled with every step and cost about 0.2 µA, so it now sees the code register through kit AND gates held low unless force is synchronised high. Two other attempts drew more and were dropped:

| attempt | result at tt |
|---|---|
| both next states formed from the state alone, kept apart from hit | combinational 3.06 µA |
| phase, missed, climbed, done and code[3:2] behind a clock gate on valid | flip-flops 1.75 µA, gates 0.67 µA, combinational 3.63 µA |

Even with no combinational power the remaining parts come to about 3.4 µA, so meeting 3.3 µA needs a smaller next-state function or a larger budget.
