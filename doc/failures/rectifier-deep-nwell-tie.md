# Rectifier: deep n-well tied hard to the rail

## What failed

With each deep n-well tied straight to the rail, the rectifier at -8 dBm, tt, gave 0.80 to 0.87 V into 100 kΩ instead of the 1.23 V it gave without the p-well to deep n-well junction in the netlist. The same runs were four times slower, and several stopped with "timestep too small" on the rail source.

## Cause

The p-well to deep n-well junction (about 12 µm² a well) holds each p-well at RF ground when the deep n-well is a low-impedance node. The p-well then no longer follows the swing of its diode, so the diode's own source and drain junctions forward-bias on every cycle and pull the well below its source (ΔVB of -0.1 to -0.4 V at code 15). Raising the deep n-well to 2.6 V did not help, which rules out forward conduction into the deep n-well.

## Fix

Each deep n-well is tied to the rail through its own 1 MΩ res_xhigh_po. The deep n-well then follows the p-well at RF, with its small junction to the substrate in series, and still sits at the rail in DC. Vout at -8 dBm, tt, rectifier alone behind the L-match, was 1.05 V after the change, and the runs no longer stalled.
