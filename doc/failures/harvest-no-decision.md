# Harvest: no decision at -8 dBm after the new DAC and comparator

## What failed

With the cascoded well DAC and the comparator whose valid follows a completion gate, the harvest bench at tt, -8 dBm, 100 kohm gave no figure: it printed no t_decision and no t_done (signoff sim, 1357 CPU s). A direct ngspice run of the same generated deck, extended to its 4 µs end and writing the rail, por_n, valid and Vout (1592 CPU s, schematic), showed:

| time | rail | por_n | Vout |
|---|---|---|---|
| 2.0 µs | 1.644 V | low | 0.944 V |
| 3.0 µs | 1.824 V | low | 0.971 V |
| 3.4 µs | 1.851 V | low | 0.975 V |
| 3.6 µs | 1.678 V | high | 0.968 V |
| 4.0 µs | 1.529 V | high | 0.951 V |

The power-on reset released at about 3.5 µs with the rail near 1.85 V, after the bench's 3 µs wait, and valid never rose in the 0.5 µs that followed while the rail fell by about 0.64 V/µs. Before these two blocks changed, the same bench released at about 3.0 µs and froze at 3.45 µs (code 10, 0.959 V).

## Cause

Not established. The late release is the POR's known delay on a slow ramp (por_release). The rail's fall after the release is the calibrating load against the start-up rectifier's 1.5 µA. Why valid stays low was not traced: the comparator's new valid path (a slow stage biased at about 40 nA) on a falling rail, and the DAC's start-up, are the first suspects; neither was probed in the whole circuit.

## Fix

None yet. function_tt, function and vout_8dbm stay pending.
