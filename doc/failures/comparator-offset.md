# Comparator: offset above 2 mV sigma

## What failed

Twenty mismatch samples at tt and 0.9 V common mode, in direct ngspice runs of the comparator with both holds and the kit's mismatch switched on, gave an input offset with a standard deviation of 2.57 mV and a mean of 0.30 mV. The specification sizes the comparator for 2 mV sigma. The offset is the mean of the two tilted thresholds, each found by bisection to 0.06 mV.

## Cause

Not located. On the same ten samples, doubling the input pair's area (16 by 2 µm), enlarging the cross-coupled latch devices to 0.84 by 0.5 µm, or enlarging the latch inputs to 2 by 2 µm changed the standard deviation only from 2.4 to between 1.5 and 2.2 mV, and each sample kept nearly its offset. The remaining part comes from devices that were not varied, such as the hold switches and their dummies, the tail mirror or the tilt drivers.

## Fix

Not fixed. The next step is to enlarge one group of devices at a time on the same samples until the offset of each sample moves.

With the present comparator (narrower latch inputs, series tilt capacitors) twenty samples with seeds 1 to 20, in the same direct runs at tt and 0.9 V common mode, gave 1.65 mV sigma and a mean of 0.30 mV. The same seeds before the tilt change gave 2.38 mV, so the tilt capacitors carried part of the spread. The input pair is unchanged, because a larger pair adds tail and compensation charge to a rail current that is already over its budget.
