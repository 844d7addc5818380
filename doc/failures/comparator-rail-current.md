# Comparator: rail current above its budget

## What failed

Comparator and preamp draw up to 2.25 µA from the rail at 10 MHz at tt, and 2.36 µA with the holds, against the 0.7 µA in the calibrating rail budget. The first-cut comparator alone drew up to 2.78 µA in the same bench.

## Cause

At tt and 0.9 V common mode one cycle takes 220 fC from the comparator's rail and 12 fC from the holds' rail. The blocks that were kept unchanged take 75 fC of it: valid 29 fC, set-reset latch 16 fC, tilt 17 fC and output inverters 12 fC, which alone is more than the budget. The preamp adds strobe, enable and compensation drivers (54 fC, of which the compensation capacitors take about 33 fC), tail precharge (25 fC), output precharge (35 fC), reference (16 fC) and latch inputs (16 fC).

## Fix

Not fixed. Meeting 0.7 µA needs a budget that counts the valid and tilt logic, or a smaller valid chain and tilt driver, which the logic depends on as they are.
