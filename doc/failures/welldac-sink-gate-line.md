# Well DAC: return sinks draw more than the wells get

## What failed

rectifier_rf at tt, -8 dBm, code 15 gave a net dc current of -909, -935 and -954 nA into node2, node4 and vout, against the project's limit of ±30 nA. Each well source gave 290 nA, as designed, but each sink group drew about 1.5 µA instead of 0.58 µA. In a dc operating point with the same node voltages the sinks drew 562 to 581 nA, so the dc design was right and the error appeared only in the transient.

## Cause

The sink gate line gn carried the gates of 91 nfet units of w=1 l=8, about 6.5 pF, and was set by a single 20 nA diode, so its time constant was about 10 µs. As the chain nodes rose from zero charge, the drains of the sink units rose with them and pulled gn up by about 50 mV within 100 ns, a factor of 4 in sub-threshold current, and gn needed tens of microseconds to come back.

## Fix

The sink units are now w=0.42 l=2, and the switch above each group is driven to vcn instead of the rail, so it is also the cascode of its units and the unit drains no longer follow the chain node. gn is driven like the source line: a replica (a unit copy through a low-vt follower diode into a cascoded unit diode) sets ny, a follower from ny pulls gn up, and four cascoded diode units pull it down; the current of the source line's pull-down devices also returns into gn.

rectifier_rf at tt, -8 dBm, code 15 now gives -2.9, -11.4 and -33.5 nA into node2, node4 and vout, so vout still misses by 3.5 nA. The remaining error is the low-vt source units' drain-voltage dependence: the wells on vout run with the least source-drain voltage. The sinks reach 10% of their final current 0.35 to 0.92 us after the rail crosses 1.5 V at tt and ff_hot and 1.7 us at ss_cold, which still misses 0.3 us.
