# Start-up rectifier: p-well junctions load the pad

## What failed

With gate-compensated diodes and no deep n-well junctions in the netlist, the start-up rectifier gave 5.2 µA into a held 1.65 V rail at -10 dBm, tt, with the main rectifier on the pad (schematic, 22 nH). Adding the p-well to deep n-well junction of every diode whose body is at its anode (12 µm² and 15 µm each) cut that to 0.68 µA at 22 nH and 3.3 µA with the series inductance retuned to 20.5 nH.

## Cause

Diodes 2, 4, 6 and 8 have their anodes, and so their p-wells, on the odd nodes, which swing with the pad. Each p-well junction adds about 7 fF from an odd node to the rail, which is an ac ground. Seen from the pad the start-up rectifier grew from about 29 fF to about 48 to 56 fF, which raised the input Q and detuned the match.

## Fix

Minimum p-wells of 3.5 x 2 µm (7 µm², 11 µm), gate capacitors of 0.1 pF and coupling capacitors of 0.29 pF, with the series inductance retuned to 20 nH, gave 3.5 µA into 1.65 V at -10 dBm, tt. Those p-wells on the odd nodes then stalled the solver (see the note on p-wells on swinging anodes), so diodes 2, 4, 6 and 8 were moved to the substrate, which removes their p-well load from the pad altogether. Both rectifiers together now present about 94 fF and 8.7 kohm at the pad at -10 dBm, tt. The calibrating current of 5.5 µA is still not reached.

The gate-biased start-up rectifier described here was not kept: it gave less rail current than the first-cut chain and left the main rectifier less power (the note on the -8 dBm function). The first-cut chain then ran for a while without any well junctions in its netlist, which overstated its current. It now carries them, with its diodes paired: each pair shares one p-well on the even node below it, so every p-well and its junction sit on a node without RF. The lower diode of a pair has its body at its anode, and the upper one sees about one stage of reverse body bias. In held-rail probes at tt, -8 dBm and 1.75 V (schematic, main rectifier at code 0), p-wells on the anodes gave 1.58 µA and 0.913 V from the main rectifier at their best inductance (17.5 nH), and the pairs 1.51 µA and 1.036 V at theirs (19 nH). The same probe without any well junctions had given 3.19 µA at 18.5 nH.
