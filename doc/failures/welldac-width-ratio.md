# Welldac: wide mirror devices do not carry their width ratio

## What failed
With one device per bit of width 1, 2, 4 and 8 um against a 1 um reference, the wells reached 40 to 50 mV at code 8 where 160 mV was expected.

## Cause
At 20 nA a unit is in weak inversion, where the narrow-width shift of the PMOS threshold changes the current by a large factor. A series-parallel reference of shorter devices did not track a single unit either.

## Fix
Every device on a gate line is one unit (PMOS w=1 l=2, NMOS w=1 l=8), repeated for each weight.
