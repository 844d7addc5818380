# Start-up rectifier: power lost in the done switch

## What failed

With done high, the strong section's drive node was shorted to vss through an nfet behind a 98 fF series capacitor. At tt the rf pin then delivered about 440 uW at 0 dBm and 200 uW at -10 dBm, far above the 20 uW budget after done.

## Cause

A switch that shorts an rf-coupled node carries the full reactive current of the capacitor in front of it, and its loss is that current squared times its on resistance. For a series capacitor large enough to drive the section, the switch would need well below 1 ohm. A series switch in the rf path fails the same way while it conducts, and an nfet or pfet controlled by a rail-level done cannot stay off while rf swings below vss or a floating chain output rises above the rail.

## Fix

done no longer touches any rf node. It pulls the gate taps of diodes 1, 3 and 5 of the strong section to vss. These gates sit on dc nodes, so the switches carry only the tap currents. With those gates at vss the three diodes stay off until their cathodes swing below vss by a threshold, so the section stops delivering current and its nodes settle with almost no conduction.
