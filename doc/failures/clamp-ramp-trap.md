# Clamp: shunt held on while the rail ramps

## What failed

In the startup bench from zero charge at -10 dBm, tt, the rail stopped at 0.68 V while the clamp drew 2.3 to 3.0 µA. Without the clamp the same run reached 1.42 V. The clamp's dc current at 0.7 V is only 0.05 µA.

## Cause

The miller capacitor (0.1 pF from the shunt gate to the rail) was the largest capacitance on the shunt gate, so the gate followed about two thirds of every rail rise. The error amplifier is biased by hvt pfet stacks that conduct only above about 1.1 V, so nothing pulled the gate down, and the shunt turned on near a 0.7 V rail and took the start-up rectifier's whole current.

## Fix

A 0.5 pF capacitor from the shunt gate to vss keeps the gate below about a sixth of the rail until the amplifier is biased, and the rail now rises past the power-on threshold at tt and ff_hot (-10 dBm, startup bench). The miller capacitor stays, and the phase margin is 62, 56 and 80 degrees at 1 µA and 92 to 93 degrees at 100 µA at tt, ss_cold and ff_hot. With the miller capacitor returned to vss instead of the rail (the planted fault) the margin falls to 35 and 6 degrees at tt, so the fault still fails. A pfet shunt with its source on the rail was tried first and avoids the ramp pickup, but its loop gain was only 12 to 14 dB, because the rail follows its gate, and its phase margin was 37 and 7 degrees.

The fix is not complete. The amplifier must now charge 0.6 pF with a tail current of about 0.1 µA, so the shunt engages slowly. The clamp alone on a 2 pF rail (tt, 4 µs) let the rail reach 2.40 V with 2 µA and 4.77 V with 200 µA, and the rail was still at 2.19 V and 2.12 V at the end. The original clamp held the same rail at 0.65 V and 1.06 V. In the startup bench at ff_hot, -10 dBm, the rail reached 2.08 V. The clamp needs a shunt path that engages within nanoseconds near 1.9 V and stays off below the power-on threshold, and its standby current is still 0.31 µA at 1.8 V at tt and 0.41 µA at ff and 85 C, against 50 nA.
