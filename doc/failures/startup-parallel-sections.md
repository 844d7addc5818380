# Start-up rectifier: a second section takes the swing of the first

## What failed

A strong section built as a copy of the keep-alive section (220 fF coupling, w=2 diodes) and placed beside it on the pad gave no more rail current than one section alone. Held-rail probes at tt, -8 dBm, 18 nH, rail at 1.75 V, main rectifier at code 0:

| start-up rectifier | done | keep-alive | strong | pad swing, peak |
|---|---|---|---|---|
| keep-alive alone | | 1.49 µA | | 0.902 V |
| both sections | low | 0.84 µA | 0.67 µA | 0.875 V |
| both sections | high | 0.97 µA | 0.00 µA | 0.882 V |

At -10 dBm and 1.65 V, with 290 and 220 fF sections and 17 nH, both sections together gave 6 nA.

## Cause

At -10 and -8 dBm a four-stage chain runs close to its open-circuit voltage, so its current depends steeply on the swing of its odd nodes. The pad swing is held near 0.75 to 0.95 V by the main rectifier from -10 to -5 dBm, and every section on the pad lowers it a little further through its diode capacitance. Coupling and diode width barely help: 220 and 440 fF gave 1.49 and 1.64 µA alone, and w=4 diodes gave 1.39 µA at 220 fF. With done high the strong section still loads the pad through the capacitance of its diodes.

## Fix

The strong section uses w=1 diodes, which cost the keep-alive section less than half as much swing as w=2 diodes did (0.22 against 0.52 µA at 220 fF), and the keep-alive section has 440 fF coupling. The rail current at -8 and -10 dBm is still short of the frozen and calibrating loads (see the note on the strong section).
