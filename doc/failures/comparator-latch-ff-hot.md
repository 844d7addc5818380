# Comparator: erratic decisions at ff_hot

## What failed

After the tail current was raised by half to shorten the decision at ss_cold, the comparator bench counted two wrong decisions at ff_hot and 1.3 V common mode. Stepping the input in 0.25 mV steps showed decisions flipping back and forth over 1.25 mV around the threshold.

## Cause

The low-Vt latch inputs were 0.5 µm long. At ff_hot their threshold is low, so the latch fired about 1 ns after the preamp outputs started to fall, when the difference between the outputs was still about 1 mV for an input 0.1 mV from the threshold. The latch then resolved from an imbalance comparable to its own transient errors.

## Fix

The latch inputs are 1 µm long and fire later. The same steps now give one clean flip at -8.31 mV after either previous decision. ss_cold keeps most of the gain in speed (14 ns at 0.9 V against 18 ns before).
