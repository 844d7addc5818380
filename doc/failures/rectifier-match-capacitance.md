# Rectifier: input capacitance against the L-match

## What failed

A first rectifier with 0.5 pF coupling capacitors and 1 pF interstage capacitors gave 0.90 V into 100 kΩ at -8 dBm, tt, and wider diodes (16 µm) gave only 0.2 to 0.3 V.

## Cause

With an inductor Q of 15, the L-match loses roughly the ratio of the input's own Q (ω·R·C at the pad) to the inductor's Q. Only 35% of the available power reached the rectifier. Every femtofarad at the pad and every extra micron of diode raised the input Q more than it lowered the diodes' drop. With a lossless inductor the same rectifier gave 1.66 V, which located the loss in the match.

## Fix

Coupling capacitors of 0.3 pF, interstage and output capacitors of 0.5 pF, 4 µm diodes and 10 fF of p-well coupling to each terminal. With the series inductor retuned, Vout at -8 dBm rose to 1.25 to 1.29 V before the deep n-well junction was added to the netlist.
