# Start-up bench: main rectifier p-wells stop the run above -10 dBm

## What failed

The startup bench from zero charge stops with "timestep too small" on well6 of the main rectifier at 24 ns at -8 dBm and at 6 ns at -5 dBm (tt), and at 41 ns at -10 dBm at ff_hot. At 0 dBm it stops at 2.7 ns. The same -8 dBm deck with the start-up rectifier removed stops at 15 ns on well6, so the main rectifier stops on its own. A 10 ps step, gear integration, itl4=100, gmin and rshunt settings did not move the stop.

## Cause

At zero charge the rail, which ties the main rectifier's deep n-wells through 1 Mohm, is still near 0 V while the p-wells follow the RF, so each p-well to deep n-well junction is forward biased. In the failing run well6 sat 0.27 V above its deep n-well. One copied junction (startup_pw2dn, area 7 µm²) driven alone through 10 kohm stops the transient the moment its forward voltage reaches 0.2674 V, which is half the sidewall built-in potential (php 0.5348 V). The kit's own model with its series resistance does not stop there, but its node does not rise past 0.2674 V either, although its dc current at 0.3 V is only 5 pA.

## Fix

The stop is a property of ngspice's sidewall capacitance beyond half of php, with the kit's model as well as with the copy (the note on the junction stall). The rectifier's junction copies now set fcs = 0.9, and in the last CI run the startup bench (-10 and 0 dBm) and the harvest bench (-8 and -5 dBm) ran from zero charge at every corner without a stop. The bench's p-well choices for the start-up rectifier described above belong to the gate-biased chain that was not kept.
