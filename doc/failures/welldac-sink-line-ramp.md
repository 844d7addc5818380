# Well DAC: the sink line follows the chain nodes as they rise

## What failed

rectifier_rf at tt, -8 dBm, code 15 gave -206, -212 and -217 nA into node2, node4 and vout, with the well currents as designed. A dc run of the DAC with the three nodes ramped from zero over 600 ns gave the same sign and size 400 ns after the ramp, and 17 to 35 nA after 2.4 us.

## Cause

The chain nodes start at zero, where the sink cascodes are in triode and the sink unit drains sit at zero. As the nodes rise, the unit drains rise to their cascoded level and pull the sink line up through the gates of 90 units, about 14 mV. The line was held only by one reference unit at 19 nA, so it needed microseconds to recover and the sinks drew 40% too much meanwhile.

## Fix

The sink reference runs at four units through four-unit feed, switch and cascode devices, which gives the line four times the conductance. The ramped dc run then gives -17, +3 and +10 nA 400 ns after the ramp. The extra 58 nA of standing current costs the code-8 rail row at tt.
