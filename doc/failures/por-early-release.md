# POR: early release on the rail ramp

## What failed

The first design released por_n at a rail of 0.6 V on the 20 us ramp at tt and never re-asserted. A later design with a resistor divider and a two-stage comparator released at 1.46 V (tt) and 1.44 V (ff_hot) on the 2 us ramp, and at 1.37 V on the 20 us ramp at ss_cold.

## Cause

In the first design the comparator bias of hvt pmos devices is off below about 1 V, and leakage lifted the comparator output past low-vt output inverters.

In the later design the pair has no tail current until the low tap exceeds the lvt threshold (about 1.3 V of rail at ss_cold). In that range the second stage compares two leakage-level currents, its output drifted up, and the hysteresis switch then latched the early decision. On the 2 us ramp the taps also lag the rail, because about 30 fF of gate capacitance hangs on a divider of tens of megohms, which keeps the pair off until later in the ramp.

## Fix

The hysteresis switch is open during the reset, so the release ratio needs no conducting device at a low rail. The low tap sits at half the rail so the pair is biased from about 1.2 V at ss_cold. The second-stage sink is twice its source, the first inverter is skewed high, and por_n is pulled up by a pfet_01v8 that is off below about 0.9 V. A capacitor from the rail to the first-stage output holds it high while the pair has no current. With these changes no ramp releases early at any corner, and por_n stays below 0.13 V while the rail is below 1 V.
