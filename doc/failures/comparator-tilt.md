# Comparator: width imbalance gives the wrong threshold sign

## What failed
The threshold was first set by an extra input device switched onto one side of the pair (a quarter of its width). The measured thresholds came out reversed in sign at 0.9 and 1.3 V common mode, and varied from 2 to 9 mV.

## Cause
The extra device adds gate capacitance to its own input, so that input receives more kickback from its own hold capacitor during evaluation, which outweighs the extra current. Its drain branch also added capacitance to the faster side.

## Fix
The threshold is now a charge step onto the selected input at each strobe, from a pair of MIM capacitors (about 3.9 fF rising and 2.6 fF falling) on each input. Both inputs carry the same capacitors, so the load stays balanced.
