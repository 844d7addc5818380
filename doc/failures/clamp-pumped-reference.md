# Clamp: reference pumped by the start-up kick

## What failed

In the startup bench at 0 dBm the rail peaks at 2.31, 2.25 and 2.27 V at tt, ss_cold and ff_hot, against 1.95 V, and settles at 1.88 to 1.93 V. A probe of the tt run (before the error amplifier's mirror was lengthened) showed vref at 0.147 to 0.151 V while the rail first passed 1.8 to 2.3 V, about 12% above its DC value of 0.133 V, so the comparators saw the set point near 2.1 V. vref was still 0.140 V 300 ns later, where the rail crept up to 1.94 V.

## Cause

On a fast ramp the start-up capacitor (xcst) charges bias until xsm carries the kick, which at 0 dBm is several times the normal bias current. The follower lifts vref with bias at once, but vref comes back down only through xrc, at a few nanoamperes into 50 fF and the input gates. On a 0.1 us ramp to 1.9 V vref ends 5 to 10% high at all three corners, and on a 10 us ramp about 2% low.

## Fix

Not done. A smaller kick (xcst 3 um square) moved the 0 dBm peak of the Thevenin model from 2.23 to 2.08 V at tt and from 2.26 to 1.99 V at ff_hot but raised it from 2.14 to 2.28 V at ss_cold, where the beta multiplier is slowest. The reference needs a start-up whose drive ends at the DC bias level rather than at a fixed fraction of the kick, or a vref that is held by its own sampled value while the rail ramps.
