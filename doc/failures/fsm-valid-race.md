# cal_fsm race through on the falling edge of valid

## What failed

In a direct ngspice run of benches/fsm_gates.sp at tt, the gate-level netlist jumped from code 12 back to 8 in the middle of the climb and froze four cycles late. The code changed at the falling edge of valid, although every state flip-flop is clocked on the rising edge.

## Cause

valid drove the clock pins of 12 flip-flops directly. In the bench it comes from a weak kit delay gate, so its falling edge was slow enough for master and slave of the flip-flops to be open together. At the same moment the strobe fell and rose changed, and the flip-flops took a next state computed from the new rose. The real comparator's valid drive is not known yet, so the logic must not depend on it.

## Fix

valid now enters the logic through a kit clock buffer, so the flip-flops see a sharp edge for any source. The same run then froze at 0.92 µs at code 15, as expected. The buffer was a clkbuf_2 at first and is a clkbuf_1 now that it drives five flip-flops and one clock gate.
