# Whole macro at -8 dBm: Vout short of 1.0 V

## What failed

function_tt asks for 1.0 V into 100 kohm at -8 dBm, 2.45 GHz, at tt, after start-up and calibration, with every analog block on transistors. Each attempt below is a harvest run from zero charge at tt, schematic.

| attempt | netlist | result |
|---|---|---|
| 1 | first cut with the junction copies, KLU and uic, 20 nH | the rail stopped at 0.75 V, because the clamp's shunt gate followed the rail ramp through its miller capacitor; Vout 0.45 V at 2 µs, no calibration |
| 2 | 12 µm main diodes behind 0.8 pF, gate-biased start-up rectifier, clamp with a ramp capacitor | the rail stopped at 0.82 V, the start-up rectifier giving 0.6 µA; Vout 0.38 V at 1.5 µs |
| 3 | as 2 with the first-cut start-up rectifier | the rail settled at 1.50 V, because the DAC at code 8 and the clocked comparator, holds and drivers drew about 3 µA before the release; no release |
| 4 | as 3 with the DAC and the clocked loads held off until the release | the rail reached 1.73 V at 1.5 µs and was still rising; no release within the run |
| 5 | as 4 with 18.5 nH in place of 20 nH | release, calibration to code 10, freeze at 2.25 µs, Vout 0.949 V |
| 6 | start-up rectifier with its well junctions, diodes paired on the even nodes; clamp with 16 nA standby; logic drawing 2.5 µA while climbing; 18 nH; release awaited up to 3 µs | release near 3.0 µs, code 10, freeze at 3.45 µs, Vout 0.955 V, rail 1.47 V at the end of the run (signoff sim of harvest, before the comparator preamp was merged) |

Attempt 5's netlist gave 1.052 V at ff_hot and no release within 2.5 µs at ss_cold. Its start-up rectifier had no well junctions in its netlist, so its rail current was about twice what the drawn chain can give; attempt 6 is the first with them.

## Cause

The pad power is shared by two rectifiers and the inductor. In the startup bench at tt and -8 dBm (20 nH) about 56% of the power past the source was lost in the inductor, and after freeze the start-up rectifier still took 20 µW against the main rectifier's 45 µW, while its rail needs about 2 µA. The main rectifier alone behind 20 nH gave 1.13 V at code 0, so the start-up rectifier's share after freeze costs about 0.18 V.

## Fix

Open. With its junctions in, the start-up rectifier gives about 1.5 µA into 1.75 V at -8 dBm, tt, and draws about 6.5 µW of the pad for each microampere, so every microampere of rail load costs the main rectifier tens of millivolts. The frozen load (DAC at code 10, its line drivers, bias and POR) is near 1.8 µA, so the rail sinks to about 1.5 V after freeze. A strong section that done cuts off does not help at -8 dBm, where the rail is not clamped (the note on the strong section). What is left is a smaller frozen load, chiefly the DAC's standing current, and more pad power for both rectifiers through a lower input Q. function_tt stays pending after six attempts with its best figure from a netlist with every junction in, 0.955 V.
