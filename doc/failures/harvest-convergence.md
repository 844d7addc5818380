# Whole macro: transient stops on a p-well node

## What failed

In the whole-macro harvest runs at ss_cold and ff_hot (-8 and -5 dBm), and in the staircase and powerup runs at ss_cold, ngspice stopped with "timestep too small" on a p-well node (xh.well6) between 9 and 160 ns into the run. The runs at tt did not stop, but did not finish a 2 µs transient within 35 CPU minutes.

## Cause

Not settled. The stop is on a p-well, whose only non-linear elements are the diode's own junctions and the kit's p-well to deep n-well junction model, which also stalled rectifier runs with a hard deep n-well tie (see the note on the deep n-well tie) and quadrupled their run time. The cost per time point of the whole macro (about 7 ms with RF, 2.5 ms without) comes from its size: about 220 MOS devices of the blocks, the kit-cell drivers and about 50 res_xhigh_po instances, whose model is a non-linear behavioural resistor.

## Fix

The kit's p-well to deep n-well and substrate to deep n-well junctions are replaced in circuits/rectifier.spice by copies with rs = 0, which removes the internal node behind each junction, and with fcs = 0.9, which moves ngspice's forward extension of the sidewall capacitance away from half of php, where the transient stopped with the kit's model too (the note on the junction stall). With KLU, uic and a 20 ps maximum step, every harvest run of the last CI run (tt, ss_cold and ff_hot, -8 and -5 dBm, three frequencies) ran to its end without a stop, at about 10 CPU minutes a run.
