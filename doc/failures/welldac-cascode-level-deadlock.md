# Well DAC: the cascode level held the DAC off after start-up

## What failed

In bias_startup at tt and ss_cold a well source gave 2.3 nA and 0.02 nA at the end of the 20 us run, and the node2 sink less than 1 nA, where about 290 and 240 nA are expected. At ff_hot the DAC came up, after about 7 us.

## Cause

The source cascode level vcp was pulled down by a stack of sink units on the sink line gn, and gn is fed through a cascode at vcp. From zero charge vcp rises with its diode to near the rail, which holds the feed cascode off, so gn stays at zero and nothing pulls vcp down. Only leakage at ff_hot left that state.

## Fix

vcp is also pulled down by a copy of the lower diode of the sink cascode level, which is fed from ibias alone. That copy alone, without the stack on gn, made the operating point at ff_hot pass through a model overflow that voids the run, so both are kept. The DAC now reaches its final currents from zero charge at every corner, but only after 11 to 15 us at tt and ss_cold, because the cascode levels and the unit gate line are charged by a few nA.
