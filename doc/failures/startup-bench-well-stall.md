# Start-up bench: main rectifier p-wells stop the run above -10 dBm

## What failed

The startup bench from zero charge stops with "timestep too small" on well6 of the main rectifier at 24 ns at -8 dBm and at 6 ns at -5 dBm (tt), and at 41 ns at -10 dBm at ff_hot. At 0 dBm it stops at 2.7 ns. The same -8 dBm deck with the start-up rectifier removed stops at 15 ns on well6, so the main rectifier stops on its own. A 10 ps step, gear integration, itl4=100, gmin and rshunt settings did not move the stop.

## Cause

At zero charge the rail, which ties the main rectifier's deep n-wells through 1 Mohm, is still near 0 V while the p-wells follow the RF, so each p-well to deep n-well junction is forward biased. In the failing run well6 sat 0.27 V above its deep n-well. One copied junction (startup_pw2dn, area 7 µm²) driven alone through 10 kohm stops the transient the moment its forward voltage reaches 0.2674 V, which is half the sidewall built-in potential (php 0.5348 V). The kit's own model with its series resistance does not stop there, but its node does not rise past 0.2674 V either, although its dc current at 0.3 V is only 5 pA.

## Fix

None in this cut. The start-up rectifier avoids the problem by keeping every p-well on a dc node below the rail. The main rectifier needs its deep n-well tie to rise with its p-wells, or a junction model that behaves above 0.27 V, before the startup and harvest benches can run from zero charge at -8 dBm and above.
