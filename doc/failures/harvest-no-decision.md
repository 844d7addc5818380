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

valid waits for the comparator's delay bias. The valid stage discharges dl only through xdl_l, whose gate is the diode node of a static string of sixteen 0.42 x 16 µm pfets in series into an nfet diode (about 40 nA at tt when settled). From zero charge that string takes microseconds to carry its current, because about 40 MΩ of string charge about 0.9 pF of its own channels, and until it does dl stays high and valid stays low. valid is the logic's only clock, so the climb never starts, whatever charges the rail. The comparator and hold benches start from a bias already at its operating point and cannot see this. The late release itself is the POR's known delay on a slow ramp (por_release), and the rail's fall after the release is the calibrating load against the start-up rectifier's 1.5 µA.

The path is read from the netlist and the start-up time is estimated from the string's resistance and channel capacitance. The whole circuit was not probed at the string's node, and no project bench starts the comparator from zero charge.

## Fix

None yet. The logic's clock path must not hang on an analog bias, either through a valid taken from the latch's own completion through kit cells or through a state clocked from clk. function_tt, function, vout_8dbm, efficiency_5dbm, startup_10dbm and rail_low_10dbm stay pending.
