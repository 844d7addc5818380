# Junction models stop the transient at half of php

## What failed

With the 12 um diodes, the whole-macro harvest run at tt, -8 dBm, stopped at 93 ns with "timestep too small" on xh.well6. The start-up bench stopped the same way at -8, -5 and 0 dBm. The stop came when the p-well to deep n-well junction of diode 6 reached 0.269 V of forward bias.

## Cause

A single pw2dn junction driven by a ramp through 10 kohm stops ngspice at 0.265 to 0.269 V, which is half of php (0.5348 V), at 25, 30, -40 and 85 C, with the kit's own subcircuit as well as with the copy without series resistance. With the sidewall capacitance removed, or with fcs raised from its default of 0.5 to 0.9, the same ramp runs to 0.58 V. ngspice's extension of the sidewall depletion capacitance beyond fcs times php is where Newton fails. A first reading blamed the 6 and 12 um device bins, because a run with three 4 um units got past 93 ns; that run only did not reach the same forward bias on that well.

## Fix

The rectifier's junction copies set fcs = 0.9 and change nothing else besides rs = 0. Reverse and small forward capacitance are the kit's (tests/unit/junction_copy.sh compares them below 0.25 V); above half of php the copies give 0.2% more sidewall capacitance at 0.3 V and up to 42% less at 0.7 V, where the depletion formula has no physical meaning anyway.
