# Start-up rectifier: short held-rail runs overstate the current

## What failed

The start-up rectifier was sized on held-rail runs of 400 ns (rail held through 100 ohm, main rectifier on the pad, means over the last 40 ns). Run longer at -10 dBm, tt, into 1.65 V, the same netlist gave 2.64 µA at 0.4 µs, 1.50 µA at 1.2 µs and 1.21 µA at 2.4 µs, while the power it took from the pad stayed at 21.2 to 22.2 µW. Into 1.8 V at -8 dBm with done high it gave 7.78 µA at 0.4 µs and 5.45 µA at 1.2 µs. The startup bench from zero charge agrees with the long runs: at tt the rail reached only 1.59 V in 2 µs with the clamp and the power-on reset as its only load.

## Cause

Each gate takes the dc level of its own cathode through 1 Mohm. That level is one stage step above the anode only while the chain is far from settled. Once settled, the odd nodes sit about one swing amplitude above the even node below them, because diodes 1, 3, 5 and 7 clamp their troughs. At -10 dBm, tt, 1.65 V rail, the means over 40 ns at 0.4 µs and 2.4 µs were:

| node | 0.4 µs | 2.4 µs |
|---|---|---|
| node2, anode of diode 3 | 0.297 V | 0.617 V |
| gate of diode 3 | 0.618 V | 1.174 V |
| node3, anode of diode 4 | 0.683 V | 1.174 V |
| gate of diode 4 | 0.617 V | 0.972 V |
| node7, anode of diode 8 | 1.332 V | 1.848 V |

So diodes 1, 3, 5 and 7 end up with about 0.55 V of gate bias and conduct backwards on every crest, and diodes 2, 4, 6 and 8 end up about 0.2 V below their anodes. The rectifier still takes the same power, but its net current falls. A chain with every gate at its anode gave only 0.24 µA at 1.2 µs, so some gate bias is still needed.

## Fix

Not built yet. The gate bias must be a fixed fraction of a stage step, for example from a divider between the anode's and the cathode's dc levels on the dc-anode diodes and between two even nodes on the rf-anode diodes, and every sizing choice must be checked on runs of 2 µs or more. Until then the figures in the start-up notes that come from 400 ns held-rail runs overstate the settled current.

The gate-biased start-up rectifier described here was not kept: it gave less rail current than the first-cut chain and left the main rectifier less power (the note on the -8 dBm function), so circuits/startup.spice holds the first-cut chain again.
