# POR: release by delay on ramps

## What failed

On every ramp from 0.1 to 20 us the POR released near the top of the ramp (1.84 V at tt and ss_cold, 1.94 V at ff_hot on the 2 us ramp), while an exponential approach released at 1.75 to 1.82 V. Shrinking the pair, mirror and gain devices to l=1 made the comparator faster but moved the threshold-difference trip, released at 1.65 V on the 2 us ramp at tt and never re-asserted down to 1.2 V.

## Cause

The first stage runs from about 20 nA of tail current into nodes of tens of fF, so it needs several microseconds to cross over once the taps pass the trip. The tail boost (about 50 fF from the rail into a mirror) adds about 45 nA on the 2 us ramp, which is not enough. The capacitor on trip keeps por_n low on a fast edge and slows the gain stage by the same amount.

The DC trip also spreads over corners. With the middle resistor at l=371 an exponential approach released at 1.785 V at ss_cold and at 1.701 V at ff_hot, where the comparator then rested at its threshold at 1.70 V and drew 4.5 uA. The threshold difference of the pair moves by about 4% of the trip from ss_cold to ff_hot, nearly the whole release window.

## Fix

Not done yet. The middle resistor is now l=368, which puts the slow releases at 1.73 V (ff_hot), 1.76 V (tt) and 1.80 V (ss_cold), and the hysteresis re-asserts at 1.34 to 1.39 V. The comparator still needs a decision time of about 40 ns on the 2 us ramp, which calls for a latch that regenerates from the tail boost rather than a linear second stage, and the trip needs a reference that spreads less than the pair's threshold difference.
