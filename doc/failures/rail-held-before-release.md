# Whole macro: the rail never reached the power-on release at -8 dBm

## What failed

In the harvest run at tt, -8 dBm, with the clamp's ramp fix in place, the rail settled at 1.50 V and the power-on reset never released. With the logic changed as below, the rail reached 1.73 V at 1.5 us and was still rising.

## Cause

Before the release the rail carried the well DAC at code 8 and the comparator, the holds and the kit-cell drivers at 10 MHz, because the reset state of the logic set code 8 and the clock gate stayed open in reset to clock the reset synchroniser. That is about 3 uA, against the 0.5 uA that the rail budget allows below the release and against what the start-up rectifier gives at -8 dBm on the shared pad.

## Fix

The logic drives code 0 until the first stage of the reset synchroniser is set, and holds strobe and both sample switches low until the reset is released. The reset test in Icarus checks that state. The series inductance was lowered from 20 to 18.5 nH, which gave the start-up rectifier 2.7 uA instead of 2.0 uA into a held 1.8 V rail at -8 dBm.
