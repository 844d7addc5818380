# Well DAC: the cascode levels drifted with the code

## What failed

During the welldac staircase at tt the sink cascode level vcn fell from 0.88 V to 0.42 V at the first code step and never recovered, the sink line rose from 0.52 to 0.68 V over 5 us, and the source cascode level followed the sink line down by 0.1 V.

## Cause

The sink switches were also the sink cascodes, so their gates were driven from vcn. Each turn-on took the charge of the switch gates from vcn, which is held by a branch of a few nA, and the switches had been widened to one unit per unit of current, which multiplied that charge.

## Fix

The sink switches are driven at rail level and sit between the sink units and a fixed cascode, as on the source side, so no driver draws from vcn. A 1 pF MIM capacitor on each level was tried as well and dropped: from a cold rail the levels then needed hundreds of microseconds to reach their value through their 2.4 nA branches, and the well currents in bias_startup stayed near 1 nA.
