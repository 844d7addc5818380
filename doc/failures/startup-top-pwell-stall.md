# Start-up rectifier: p-wells on swinging anodes stall the transient

## What failed

With diodes 2 to 8 each in a p-well tied to its anode, and every p-well in the rail-tied deep n-well, four of six held-rail runs at -10 dBm, tt, stopped with "timestep too small" between 186 and 214 ns (trouble with node rfl, series inductance 19.5 to 20.5 nH). A smaller maximum step, gear integration and tighter tolerances did not help, and with each deep n-well tied to the rail through 1 Mohm the run stopped at 4 ns. With diodes 6 and 8 moved to the substrate, the startup bench from zero charge still stopped at 1.68 µs (tt, -10 dBm).

## Cause

Diodes 2, 4, 6 and 8 have their anodes on the odd nodes, which swing by about 0.7 V at -10 dBm. Node7 sits one stage step below the rail, so the p-well of diode 8 rises about 0.27 V above the rail at every crest, and while the rail is still low every odd-node p-well does the same. The kit's p-well to deep n-well junction, copied without its series resistance, then turns on for a few picoseconds each cycle, and the solver could not follow it.

## Fix

Diodes 2, 4, 6 and 8 keep their bodies at vss in the substrate and need no deep n-well. Only diodes 3, 5 and 7, whose anodes are dc nodes below the rail, have p-wells in the deep n-well. Body effect raises the threshold of diode 8 by about 0.12 V at a 1.65 V source (tt), and the chain gives less current than with every body at its anode (about 2.3 against 3.3 µA into a held 1.65 V rail in the probes), but the runs from zero charge complete at every input power tried.

The gate-biased start-up rectifier described here was not kept: it gave less rail current than the first-cut chain and left the main rectifier less power (the note on the -8 dBm function), so circuits/startup.spice holds the first-cut chain again.
