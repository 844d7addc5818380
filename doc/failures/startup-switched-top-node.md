# Start-up rectifier: top node of the cut-off strong section overstresses diode 7

## What failed

With done switched from low to high after 1 µs of operation, at tt with the rail held at 1.85 V (-5 dBm) and 1.9 V (0 dBm), node 7 of the strong section swung from 0.60 to 2.46 V and from 0.25 to 2.52 V, while the gate and p-well of diode 7 sat at vss. Diode 7 then sees about 2.5 V from gate to drain, and diode 8 about 2.5 V from gate to body. With done low at 0 dBm no two terminals of the section see more than about 1.45 V.

## Cause

Node 7 has no dc path once diode 7 is off. It keeps the dc level it had while conducting, one stage below the rail, and only its leakage can move it. A run started with done high from zero charge hides this, because node 7 then starts at vss and is clamped about one threshold below it.

## Fix

Not built. The gate and p-well of diode 7 need a level that follows node 6 or a divided rail rather than vss, so that the device stays off without seeing more than the ratings.
