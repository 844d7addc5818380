# Start-up rectifier: rail stalls below the power-on threshold

## What failed

Two earlier start-up rectifiers stalled at 0.07 V and 0.72 V from zero charge at 0.8 V peak drive, tt. The first had its low-Vt diodes with the body at vss. The second lifted each gate above its anode through res_xhigh_po taps, which needs the chain to be charged before the gates are lifted, and it also made the run about four times slower.

## Cause

With the body at vss the upper diodes lose most of their forward drive to body effect. The gate taps help only once the nodes are near their operating point, and at zero charge every diode is a plain diode.

## Fix

Eight diode-connected nfet_01v8_lvt, each in its own p-well with the p-well tied to its anode, 150 fF coupling and 150 fF interstage capacitors. With a 6 µA load, behind 100 Ω, tt, the rail reached 1.75 V in 0.42 µs and settled at 2.17 V unclamped at 1.0 V peak drive, and drew 45 µW. At 0.8 V peak it reached only 0.70 V, so -10 dBm start-up is still open. The split into a strong section that done cuts off and a keep-alive section is not built in this cut.
