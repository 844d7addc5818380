# Bias: the well DAC gate line settles in tens of microseconds

## What failed

With the whole welldac block as the load of the bias reference, the reference's own output current settled within 0.21 to 0.47 us of the rail crossing 1.5 V, but a unit device on the DAC gate line reached 10% of its final current only 20 us (ff_hot), 26 us (tt) and 35 us (ss_cold) after that crossing, on both the 0.1 and the 2 us ramp.

## Cause

The ibias line carried the gates of all 92 DAC units (six wells of 15 units, the input diode and the feed device), about 0.7 pF. On a rail ramp the line rides up with the rail through the pfet gate capacitance, so every unit starts at zero current. The 16 to 23 nA sink then had to pull the line down by one source-gate voltage, and the last part of the approach ran with the line capacitance over the gm of one unit diode, about 1.2 us.

## Fix

The unit gate line (pg) is now separate from ibias. The bias current runs through a unit diode (pr) and a low-vt follower diode in series, so pr is the settled line voltage and ibias sits one follower drop lower, with only a few fF on either node. Two unit diodes pull pg up and two copies of the follower, gated by ibias, pull it down, each exponentially in the distance of pg from pr, so the line slews with microamps and has no loop to ring. The units are w=0.42 l=2 low-vt instead of w=1 l=2, which cuts the line capacitance and keeps ibias near 0.33 V at ss_cold, inside the bias sink's compliance.

A unit now reaches its final current within 10% in 0.44 to 0.58 us at tt, 1.0 us at ss_cold and 0.26 to 0.60 us at ff_hot (bias_startup, 0.1, 0.2 and 2 us ramps). That is twenty to sixty times faster but still misses 0.3 us. Two limits remain: the bias reference overshoots by a factor of four while its start-up kick discharges, which drags pr and pg low, and at ss_cold the bias itself settles only after 0.83 us because its output slews ibias down from the rail with 16 nA.
