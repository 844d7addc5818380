# Comparator: long starving device dumps its channel into the delay node

## What failed

The first valid delay was an inverter whose pull-up ran through a 0.42 by 16 µm pfet with its gate at vss, placed between the rail and the switch. valid followed the completion signal by only 0.5 ns at tt, and the valid branch took 37 fC a cycle.

## Cause

At rest no current flows, so the long device sits in triode with its whole channel formed. When the switch closes, its drain falls into saturation and the channel charge near the drain, tens of femtocoulombs, flows into the delay node within a fraction of a nanosecond. The rail then refills that channel at every cycle.

## Fix

The starving device is a short nfet (2.1 by 0.5 µm) whose gate sits on a static bias. The bias is a chain of sixteen 0.42 by 16 µm pfets into a 0.42 by 8 µm nfet diode, about 40 nA at tt. Its channels never switch, so the delay costs about 4 fC a cycle for the bias and 6 fC for the delay node.
