# cal_fsm climbing current above its budget

## What failed

With the synchronisers gated, the kit-cell netlist of the logic still drew 5.64 µA from the rail while climbing (fsm_gates at tt, comparator stand-in on its own supply, five whole clock periods) against the 3.3 µA that the architecture gives the logic and its clock input. Ten flip-flops were clocked on every valid edge, and the figure was 4.70 µA at ss_cold and 6.79 µA at ff_hot.

## Cause

The budget counts only clock power from the Liberty tables. A probe of the same netlist with every cell on its own supply, averaged over the bench's window, gave at tt:

| cells | current |
|---|---|
| 22 flip-flops, 10 of them clocked | 1.86 µA |
| next-state logic (120 cells) | 2.18 µA |
| output drivers (buf_2) and the gates ahead of them | 0.86 µA |
| valid clock buffer (clkbuf_2) | 0.35 µA |
| three clock gates | 0.40 µA |

A clocked flip-flop whose output holds draws about 0.1 µA, and one whose output changes every cycle draws 0.3 to 0.37 µA with its fanout. The next-state logic was the largest part. hit changes twice in every cycle, once when tilt follows the new state after valid and once at the next decision, and each change ran through the next-state logic of every state bit. The cells that form hit drew about 0.9 µA alone. The code count also ran through the decrement, load and compare logic that only the rare cycles use.

## Fix

Most climbing cycles are steady steps up: phase UP, no miss pending, code 9 to 14, not done and not forced. In such a step the code counts up whatever the decision, the reference becomes ~rose and missed becomes ~hit, so nothing else can change. The logic now works from that.

| change | effect |
|---|---|
| phase, code[3] and done are clocked through a dlclkp_1 on valid, enabled only outside steady steps (code[3] stays set while going up) | 5 flip-flops clocked in a steady step instead of 10 |
| climbed is decoded from the code and missed (going up, the reference is still at 8 only at code 9 before any decision and at code 10 after a miss) | one flip-flop fewer |
| the full next state reads the code, tilt and hit through kit and2_0 gates held low in steady steps, and the steady step has its own short path | next-state logic 0.40 µA |
| the flip-flop holds tilt and drives the comparator directly, so the reference is decoded from it | no tilt driver |
| output drivers are the kit gates that do the reset masking (and2_0 for the code bits, and2_1 for the strobe, nor2_1 for the sample lines), valid takes a clkbuf_1 | drivers and valid buffer 0.70 µA instead of 1.21 |
| the reset synchroniser shares the clock gate of the force and code_in synchronisers | one gate fewer on gclk |

The probe then gave 1.06 µA for the flip-flops, 0.35 µA for the three clock gates, 0.23 µA for the valid buffer, 0.47 µA for the output drivers and the gates ahead of them, and 0.40 µA for the rest, 2.51 µA in all. A random lockstep run of the old and new RTL (80 000 cycles with force, code_in and por_n changed at random times) gave identical outputs. The kit-cell netlist on transistors, driven by a seeded random decision sequence with three forced loads for 60 cycles, gave the code, done and tilt of the Icarus model in every cycle at tt and ff_hot.

The fsm_gates bench gave:

| corner | idd_climb_ua | code_gate | idd_gate_ua |
|---|---|---|---|
| tt | 2.51 | 15 | 0.077 |
| ss_cold | 2.07 | 15 | 0.063 |
| ff_hot | 2.98 | 15 | 0.119 |

A probe of the current must use `.options trtol=1`. The bench holds XSPICE devices, which set trtol to 1, and the gate-level netlist alone at the default trtol read 6.04 µA against the bench's 5.64 µA, because the averaged supply current depends on the time step.
