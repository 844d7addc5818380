# Comparator: rail current above its budget

## What failed

Comparator, preamp and holds draw 2.43 µA from the rail at 10 MHz at tt (idd_10mhz_ua in the comparator testbench, worst over the twelve checked decisions), against the 0.7 µA in the calibrating rail budget. The block before the valid rework drew 2.36 µA in the same testbench.

## Cause

The charge of one cycle at tt, 0.9 V common mode, for a decision that moves rose from low to high, was measured with each group of devices on its own supply. It totals 235 fC against the 70 fC that the budget allows.

| group | charge a cycle (fC) |
|---|---|
| strobe inverter, enable, compensation driver and its two 9 fF capacitors | 56 |
| tail precharge and switched reference | 43 |
| preamp outputs | 29 |
| set-reset latch, rose and roseb | 18 |
| output inverters | 13 |
| holds | 12 |
| latch inputs | 11 |
| completion detect | 11 |
| valid delay, weak inverter and output stages | 29 |
| static bias of the valid delay | 4 |
| tilt | 8 |

Nearly half of it follows from the input pair. The pair is 8 by 2 µm a side for the offset, its tail rests at the rail so that its gate charge is the same at every strobe, and every strobe moves about 15 fC of channel and overlap charge on each input, which the compensation capacitors put back. The tail precharge and the compensation together cost about 60 fC. Neither can be removed without the drift described in "Comparator: offset with the tail left off the rail".

## Fix

Partly fixed. The tilt steps the selected input through two 1 µm MIM capacitors in series instead of a rising and a falling capacitor on each input (17 fC to 8 fC, same threshold). The latch inputs are 0.5 µm wide instead of 1 µm, which lowers the load on the preamp outputs (35 fC to 29 fC on the preamp outputs and 17 fC to 11 fC in the latch inputs). The completion detect and the valid delay, needed for the timing of rose and valid, cost 15 fC more than the old valid chain.

| corner | idd_10mhz_ua |
|---|---|
| ss_cold | 2.21 |
| tt | 2.43 |
| ff_hot | 2.89 |

Meeting 0.7 µA needs a different preamp: one whose input pair does not swing its tail over the full rail at every strobe, or a smaller pair with the offset trimmed. Feeding the tail from the static bias of the valid delay saved only about 4 fC ("Comparator: tail current from the static delay bias").
