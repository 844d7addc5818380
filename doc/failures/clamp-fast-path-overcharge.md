# Clamp: fast path overcharging the shunt gate

## What failed

The first fast comparator drove the shunt gate through a mirror enabled only by bias. Behind the 0 dBm Thevenin source at tt the rail peaked at 2.02 V, the gate reached 0.8 V within 20 ns, and the rail fell to 0.75 V and stayed there with all 91 uA in the shunt.

## Cause

Once the fast comparator had switched, its output stayed high after the rail stopped rising, because its tail current comes only from the rail slope and nothing discharged it. Its pull-up on the shunt gate did not depend on how fast the rail moved. Below about 1.2 V the reference is not valid, so the error amplifier could not pull the gate back down.

## Fix

The pull-up current of the fast path is now limited to twice the rail-slope current (xsl), so it ends when the rail stops. A falling rail also feeds the fast comparator's tail (xcf), and the error amplifier resets the fast comparator's output once it sees the rail below its set point (xclr). The error amplifier has a tail copied from the shunt current, so it pulls the gate down quickly while the shunt conducts. With the committed clamp the same source gives peaks of 2.23, 2.14 and 2.27 V and settles at 1.92, 1.91 and 1.90 V at tt, ss_cold and ff_hot, so the collapse is gone but the overshoot is not (see the note on the pumped reference).
