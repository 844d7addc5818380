# Bias: the well DAC gate line settles in tens of microseconds

## What failed

With the whole welldac block as the load of the bias reference, the reference's own output current settles within 0.21 to 0.47 us of the rail crossing 1.5 V, but a unit device on the DAC gate line reaches 10% of its final current only 20 us (ff_hot), 26 us (tt) and 35 us (ss_cold) after that crossing, on both the 0.1 and the 2 us ramp.

## Cause

The ibias line carries the gates of all 92 DAC units (six wells of 15 units, the input diode and the feed device), about 0.7 pF. On a rail ramp the line rides up with the rail through the pfet gate capacitance, so every unit starts at zero current. The 16 to 23 nA sink then has to pull the line down by one source-gate voltage (1.0 V at ss_cold), and the last part of the approach runs with a time constant of the line capacitance over the gm of one unit diode, about 1.2 us. A sink current that settles fast therefore says nothing about the well currents.

## Fix

Not done yet. The line needs a driver whose gm at the line is about 10 uS during start-up, or a much smaller line capacitance (smaller DAC units, or a diode of several units carrying a multiple of ibias). A replica-biased pfet follower on the line that conducts only while the line sits above its final level was considered: it shortens the slew but leaves the last 10% to the unit diode.
