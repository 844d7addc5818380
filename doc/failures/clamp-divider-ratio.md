# Clamp: divider ratio on transients

## What failed

Behind a Thevenin model of the start-up rectifier at 0 dBm (4.2 V behind 38 kohm into 2 pF), tt, the clamp settled the rail at 2.085 V instead of about 1.9 V, with tap at 0.91 of its DC share of the rail. With one mim capacitor on each side of tap (top 8.45 um square, bottom 31 um square) the share at the end of a ramp was 1.6%, 3.0% and 0.2% above the ideal at tt, ss_cold and ff_hot.

## Cause

The divider diodes carry well under a nanoampere, so they need milliseconds to correct the ratio after any transient, and the capacitors alone set tap in every bench. The input pairs (w=4 l=1 and w=2 l=0.5 at the time) draw gate charge from tap and vref each time their tail current jumps, about 20 fC against 1.1 pF of divider, which is 20 mV at tap and about 0.26 V at the rail. A top and a bottom capacitor of different shapes also change their ratio over corners, since the area and edge terms of the mim model move differently.

## Fix

The divider capacitor is fourteen equal units (8 um square), one above tap and thirteen below, with a small trim capacitor for the remaining gate load. The share of the rail on tap now stays within 0.3% of the ideal at all three corners on 0.1 and 10 us ramps. The input devices are w=0.6 l=0.5 and w=0.42 l=0.35, and vref has 50 fF to vss.
