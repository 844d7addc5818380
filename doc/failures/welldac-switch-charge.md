# Well DAC: switch charge decided the code step

## What failed

With cascoded source units and the feed-forward capacitors, the welldac bench at tt left 250% of a step at 95 ns (a step from 8 to 7 first rose by 90 mV). Moving the switch and lengthening it gave 70%, with each new code arriving about 100 ns late.

## Cause

With the switch below the cascode, the node between cascode and switch floated up to the rail while the bit was off and emptied into the well when the switch closed, about 0.4 fC for every unit turned on. Moved between unit and cascode, a 1 um switch pulled both of its nodes down by about 0.6 V at its gate edge, so the cascode stayed off until the unit current had recharged them.

## Fix

The switch sits between unit and cascode and has minimum length, so its channel charge is about a tenth of the 1 um device's. Dummy switches on both nodes made the residue worse (110%) and were dropped. The residue at tt fell to 10%.
