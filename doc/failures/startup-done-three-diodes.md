# Start-up rectifier: strong diodes at three positions starve the keep-alive chain

## What failed

A strong section made of extra diodes beside diodes 3, 5 and 7, each turned off by done through its gate, gave 2.9 µA into 1.65 V with done low, and only 1.1 µA into 1.6 V with done high, at -10 dBm, tt, held rail. The frozen load is 2.4 µA.

## Cause

The extra diodes add their junctions, tap resistors and gate capacitors to node3, node5 and node7, which swing with the pad, so the chain's odd nodes carry more load than their coupling can drive. With done high the gate taps also pull each cathode level to vss through 1 Mohm, about 0.6, 1.0 and 1.4 µA, which the lower diodes must supply.

## Fix

Only diode 3 has a strong companion. The chain gave 3.5 µA into 1.65 V with done low and 3.3 µA into 1.6 V with done high at -10 dBm, tt, held rail. At -10 dBm nearly all of the start-up rectifier's current comes from the keep-alive chain, so the split saves power mainly at higher input power.

The gate-biased start-up rectifier described here was not kept: it gave less rail current than the first-cut chain and left the main rectifier less power (the note on the -8 dBm function), so circuits/startup.spice holds the first-cut chain again.
