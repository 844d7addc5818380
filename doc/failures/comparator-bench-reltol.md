# Comparator bench: hysteresis from solver error

## What failed

At ff_hot and 0.9 V common mode the threshold moved by 1 mV with the previous decision (-8.4 mV after a rise, -7.4 mV after a fall), and the bench counted one wrong decision one millivolt from the threshold.

## Cause

The difference came from the hold, not from the comparator. With the default reltol, the pedestal that hold b took when it opened was 0.89844 V in one run and 0.89943 V in the other, although the input and the switch were the same. The two runs differed only in what had happened earlier. A run with a 10 ps maximum step gave 0.89946 V in both.

## Fix

The comparator and hold benches set reltol to 1e-4. Both runs then give 0.8992 V, 5 µV apart, and the comparator bench takes about 10% more CPU time.
