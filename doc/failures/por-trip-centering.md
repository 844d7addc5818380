# POR: the DC trip can't be centred in the release window

## What failed

On the slow rail of the whole macro at -8 dBm (about 0.1 V/µs near the top) the POR released near 1.86 V, so the harvest run reached its time limit before the first decision. Moving the DC trip down by lengthening the middle divider resistor was tried with the por bench at tt, ss_cold and ff_hot (schematic):

| middle resistor | exponential-approach release, tt / ss_cold / ff_hot | POR current at 1.70 V, ff_hot |
|---|---|---|
| 368 µm (kept) | 1.76 / 1.80 / 1.73 V | met |
| 371 µm | 1.742 / 1.785 / 1.703 V | 4.48 µA |
| 373 µm | 1.730 / 1.774 V / no release measured at ff_hot | not measured |

## Cause

The trip spreads by about 80 mV over the corners, as wide as the specification's release window, and at ff_hot a trip near 1.70 V puts the comparator in its linear range while the rail rests at 1.70 V, where the por_current row is read. The release on ramps stays 60 to 100 mV above the DC trip, because the comparator runs from tens of nanoamperes.

## Fix

The 368 µm divider is kept. The harvest run waits up to 3 µs for the release. A trip that moves less over the corners and a faster comparator remain open (por_release and por_release_exp in signoff/pending).
