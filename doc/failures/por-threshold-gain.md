# POR: release late and current high near the threshold

## What failed

With a single-stage comparator the DC trip was at 1.76 V (tt), but on the 20 us ramp por_n released at 1.89 V, and i_por_ua read 0.27 at tt and 0.37 at ff_hot while the rail was held at 1.8 V.

## Cause

At 1.8 V the divider puts only about 3 mV of overdrive on the pair, so the first-stage output sat at mid-rail. The output inverter then conducted crowbar current and switched late.

## Fix

A second gain stage (a copy of the diode current against a pmos driven by the first-stage output) was added. This is only a partial fix. The release still reads 1.78 to 1.79 V, about 10 mV above its window, and with a held rail at ss_cold on the 0.1 and 2 us ramps the current reads 0.52 uA, which shows the comparator still resting near its threshold at 1.8 V. The DC trip must move down by about 40 mV, and the current at ff_hot (0.26 uA, mostly the divider at res low) needs a longer divider.
