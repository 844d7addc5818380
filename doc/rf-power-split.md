# RF power split at the pad

The 50 ohm source drives the pad through the series inductor of the L-match (18 nH, Q 15 at 2.45 GHz, so 18.5 ohm of loss resistance). The pad carries its own 100 fF, the main rectifier and the start-up rectifier. The start-up rectifier has two sections on the pad, a keep-alive section (440 fF coupling, w=2 diodes) and a strong section (220 fF coupling, w=1 diodes) that done cuts off. The loss in the inductor is set by the input Q of the pad, Q_in = ωRC, where C is the whole pad capacitance and R the parallel resistance of both rectifiers at the carrier. With the inductor tuned near resonance the share lost in it is roughly Q_in/(Q_in + 15).

Every figure below is from the schematic, with the main rectifier at code 0. The runs are named in the last column and listed at the end.

## Pad seen by the source

C is the capacitance of both rectifiers at the carrier, taken while calibrating (done low). The pad's own 100 fF is added for Q_in.

| input power | corner | rectifiers' C | whole pad C | parallel R | Q_in | pad swing, peak | run |
|---|---|---|---|---|---|---|---|
| -10 dBm | tt | 126.5 fF | 226.5 fF | 7.55 kohm | 26 | 0.719 V | bench tt -10 |
| -8 dBm | tt | 125.0 fF | 225.0 fF | 5.30 kohm | 18 | 0.858 V | bench tt -8 |
| -8 dBm | ss_cold | 139.4 fF | 239.4 fF | 6.71 kohm | 25 | 0.852 V | bench ss_cold -8 |
| -8 dBm | ff_hot | 110.0 fF | 210.0 fF | 4.38 kohm | 14 | 0.824 V | bench ff_hot -8 |
| -5 dBm | tt | 127.4 fF | 227.4 fF | 2.11 kohm | 7.4 | 0.944 V | bench tt -5 |

## Power at each point of the path

All values are in µW and are means over 49 RF periods. "Past the source" is what enters the inductor, and the rest of the available power is reflected. Calibrating is done low with 5.5 µA on the rail, frozen is done high with 2.5 µA. The load is 100 kohm at -10 and -8 dBm and 20 kohm at -5 dBm.

| input power | corner | state | available | past the source | lost in the inductor | into the start-up rectifier | into the main rectifier | into the load | run |
|---|---|---|---|---|---|---|---|---|---|
| -10 dBm | tt | calibrating | 100 | 92.5 | 58.7 | 20.9 | 13.2 | 1.08 | bench tt -10 |
| -10 dBm | tt | frozen | 100 | 91.3 | 60.4 | 15.6 | 15.5 | 1.36 | bench tt -10 |
| -8 dBm | tt | calibrating | 158.5 | 151.5 | 82.5 | 30.0 | 39.2 | 6.94 | bench tt -8 |
| -8 dBm | tt | frozen | 158.5 | 149.3 | 85.1 | 20.1 | 44.4 | 8.30 | bench tt -8 |
| -8 dBm | ss_cold | calibrating | 158.5 | 146.0 | 91.9 | 27.4 | 26.6 | 3.25 | bench ss_cold -8 |
| -8 dBm | ss_cold | frozen | 158.5 | 145.0 | 94.7 | 18.9 | 31.4 | 4.14 | bench ss_cold -8 |
| -8 dBm | ff_hot | calibrating | 158.5 | 143.1 | 66.4 | 36.1 | 41.0 | 8.08 | bench ff_hot -8 |
| -8 dBm | ff_hot | frozen | 158.5 | 138.4 | 68.7 | 24.1 | 46.0 | 9.57 | bench ff_hot -8 |
| -5 dBm | tt | calibrating | 316.2 | 315.4 | 103.6 | 37.7 | 173.9 | 24.0 | bench tt -5 |
| -5 dBm | tt | frozen | 316.2 | 315.4 | 104.8 | 23.7 | 186.8 | 27.0 | bench tt -5 |

Except at -5 dBm and at ff_hot, the rail in these runs is far below its target while calibrating (table below), and a chain with a low rail draws more power for each microampere it passes than at 1.75 V. The held-rail probes separate the two sections at a fixed rail:

| input power | rail | done | keep-alive | strong | into the start-up rectifier | into the main rectifier | Vout | run |
|---|---|---|---|---|---|---|---|---|
| -8 dBm | 1.75 V | low | 1.29 µA | 0.48 µA | 12.2 µW | 45.0 µW | 0.926 V | probe -8 low |
| -8 dBm | 1.75 V | high | 1.40 µA | 0.00 µA | 10.3 µW | 46.1 µW | 0.943 V | probe -8 high |
| -5 dBm | 1.85 V | low | 2.81 µA | 1.09 µA | 28.0 µW | 176.0 µW | 0.700 V | probe -5 low |
| -5 dBm | 1.85 V | high | 3.06 µA | 0.00 µA | 22.7 µW | 181.0 µW | 0.716 V | probe -5 high |

## Rail

| input power | corner | rail with 5.5 µA, done low | rail with 2.5 µA, done high | rail with no load, done high | clamp current with 2.5 µA | run |
|---|---|---|---|---|---|---|
| -10 dBm | tt | 0.330 V | 0.487 V | 0.792 V | 0.01 µA | bench tt -10 |
| -8 dBm | tt | 1.213 V | 1.396 V | 1.718 V | 0.05 µA | bench tt -8 |
| -8 dBm | ss_cold | 0.708 V | 0.847 V | 1.142 V | 0.02 µA | bench ss_cold -8 |
| -8 dBm | ff_hot | 1.471 V | 1.682 V | 1.907 V | 0.76 µA | bench ff_hot -8 |
| -5 dBm | tt | 1.701 V | 1.861 V | 2.043 V | 0.44 µA | bench tt -5 |

The phases of the bench are 0.8 µs, 1.0 µs and 0.6 µs long, and at -10 and -8 dBm the rail is still moving at the end of each, so these are levels reached rather than settled levels.

## What the split shows

At -5 dBm, done removes the strong section's share. In the held-rail probes the start-up rectifier's current into a 1.85 V rail fell from 3.90 to 3.06 µA and its power from 28.0 to 22.7 µW, while the main rectifier's load power into 20 kohm rose from 24.5 to 25.6 µW. With a frozen load of 1.8 µA the clamp current would fall from about 2.1 to 1.3 µA. In the bench the start-up rectifier took 37.7 µW while calibrating and 23.7 µW after done, and the load power rose from 24.0 to 27.0 µW, part of which comes from the lighter rail load.

At -10 and -8 dBm the split does not help. The pad swing is held between 0.72 and 0.94 V by the main rectifier from -10 to -5 dBm, a four-stage chain then runs close to its open-circuit voltage, and each section on the pad lowers the swing of the other. Both sections together give 1.77 µA into 1.75 V at -8 dBm, against 1.64 µA from the keep-alive section alone without the strong section on the pad, and the keep-alive section with the strong section cut off gives 1.40 µA. The frozen load of about 1.8 µA and the calibrating load of 5.5 µA are out of reach at -8 dBm and far out of reach at -10 dBm, where the rail stays below 0.8 V even without load.

More than half of the power past the source is lost in the inductor at -10 and -8 dBm, because Q_in is 18 to 26. At -5 dBm the rectifiers' resistance falls to 2.1 kohm, Q_in to about 7, and a third is lost.

## Runs

| name | deck | conditions |
|---|---|---|
| bench tt -10, bench tt -8, bench ss_cold -8, bench ff_hot -8 | startup bench from zero charge: 5.5 µA from 1.2 µs (the power-on reset released only at ff_hot), done at 2.0 µs with 2.5 µA, no load from 3.0 to 3.6 µs | 18 nH, 100 kohm on Vout |
| bench tt -5 | the same | tt, -5 dBm, 18 nH, 20 kohm on Vout |
| probe -8 low, probe -8 high | both rectifiers and 8 fF of wire on the pad, rail held through 100 ohm, done held low or high from the start, 1.2 µs, means over the last 49 RF periods | tt models at 27 C, -8 dBm, 18 nH, 100 kohm |
| probe -5 low, probe -5 high | the same | tt models at 27 C, -5 dBm, 18 nH, 20 kohm |
