# Staircase: the precharged rail lets go before the power-on release

## What failed

In the CI run of 208ef93 the staircase at ff_hot and at several of the eight mismatch samples at tt printed "the power-on reset did not release on the precharged rail" and no figure. In a tt probe on the netlist before the cascoded DAC and the rebuilt comparator, the same deck released at 0.27 µs.

## Cause

The bench source holds the rail only until 300 ns and ramps it up in 100 ns, while the POR releases 60 to 190 mV late on fast ramps (por_release) and so can need more than the 200 ns left. Once the source lets go, the rail decays toward what the start-up rectifier holds at -10 dBm (below 0.8 V even with no load at tt in the start-up study), so a POR that has not decided by then never releases.

## Fix

Not yet made: the precharge source should let go a fixed time after por_n rises, not at a fixed time, so that the staircase measures calibration and not the POR's delay. The rows stay pending.
