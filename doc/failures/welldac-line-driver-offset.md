# Well DAC: the gate-line driver set the well bias gain

## What failed

With the real bias reference, the mean well bias at code 15 read 254, 311 and 350 mV at ss_cold, tt and ff_hot, against 277, 289 and 293 mV expected from the reference's own resistor voltage. The bias output current itself was within 2% of the core current at every corner, so the error was in the DAC.

## Cause

The source gate line was driven toward the replica voltage by a pull-up diode and a pull-down follower, and their balance set the line. The pull-down follower ran with its drain on the sink line near 0.5 V, while the replica follower ran with its drain on ibias, which sits at 0.33 V at ss_cold and 1.52 V at ff_hot. The line therefore settled 1.6 mV above the replica at ss_cold and 2.5 and 6.2 mV below it at tt and ff_hot, which in weak inversion is a unit current 7% low, 8% high and 19% high. The drain voltage of the units themselves moved the wells by only 1 to 3%.

## Fix

The line driver is removed. The unit gates hang directly on the reference node: ibias runs through one unit, one always-on switch and one cascode, and the gates are taken below the cascode, so the reference unit has the same gate and drain voltage as every well unit. The sink line is built the same way. This also removes 76 nA of standing current. The welldac bench now gives 277, 294 and 307 mV at ss_cold, tt and ff_hot, and 284 and 300 mV at tt with 1.6 and 1.95 V rails.
