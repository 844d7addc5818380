# Hold: held difference set by the bench's sampling order

## What failed

The hold bench read 1.07 mV between the two held values at ff_hot with a 0.5 V input, against 0.3 mV. The comparator was held in reset for the whole run, so its kickback was not part of that figure.

## Cause

Both holds tracked the same node until a opened at 50 ns, and b opened 10 ns later. When a opened, its channel charge split between its own capacitor and a source side that still carried b's capacitor through b's closed switch. When b opened, a was already isolated. The two pedestals were therefore 9.6 and 8.7 mV. The calibration logic never has both holds tracking, so the figure described the bench and not the circuit.

## Fix

The bench now samples each hold alone, as the logic does: a tracks from 2 to 50 ns, b from 52 to 100 ns, and each opens 30 ns after its own 100 mV step. The comparator makes one decision while both are held, and the held difference is read before and after it. The difference is below 0.01 mV at every corner, and the tracking error is the worse of the two holds (0.10 mV at ss_cold).
