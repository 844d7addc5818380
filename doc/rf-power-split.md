# RF power split at the pad

The 50 ohm source drives the pad through the series inductor of the L-match (20 nH, Q 15 at 2.45 GHz, so 20.5 ohm of loss resistance). The pad carries its own 100 fF, the main rectifier and the start-up rectifier. The loss in the inductor is set by the input Q of the pad, Q_in = ωRC, where C is the whole pad capacitance and R the parallel resistance of both rectifiers at the carrier. With the inductor tuned near resonance the share lost in it is roughly Q_in/(Q_in + 15).

Every figure below is from the schematic. The runs are named in the last column and listed at the end. The tables were made with the gate-biased start-up rectifier that was tried and not kept, the first 4 µm main rectifier and 20 nH, so they describe that design.

With the netlist as it now stands (first-cut start-up rectifier, 12 µm main diodes behind 0.8 pF, 20 nH), the startup bench at tt and -8 dBm gave these means over whole RF periods while calibrating and after freeze: 153 µW past the source, 85 and 87 µW lost in the inductor, 27 and 20 µW into the start-up rectifier, 41 and 45 µW into the main rectifier, and 7.6 and 8.5 µW into the 100 kohm load. The inductance is now 18.5 nH, which gave the main rectifier 0.93 V instead of 0.86 V with the rail held at 1.8 V.

## Pad seen by the source

C is the capacitance of both rectifiers at the carrier. The pad's own 100 fF is added for Q_in.

| input power | corner | rectifiers' C | whole pad C | parallel R | Q_in | pad swing, peak | run |
|---|---|---|---|---|---|---|---|
| -10 dBm | tt | 93.6 fF | 193.6 fF | 8.73 kohm | 26 | 0.774 V | bench tt -10 |
| -10 dBm | ss_cold | 108.2 fF | 208.2 fF | 16.3 kohm | 52 | 0.814 V | bench ss_cold -10 |
| -10 dBm | ff_hot | 80.2 fF | 180.2 fF | 6.53 kohm | 18 | 0.705 V | bench ff_hot -10 |
| -8 dBm | tt | 95.2 fF | 195.2 fF | 4.49 kohm | 13.5 | 0.849 V | probe -8 done low |
| -5 dBm | tt | 98.2 fF | 198.2 fF | 2.23 kohm | 6.8 | 0.957 V | probe -5 done low |

Of the rectifiers' capacitance, the main rectifier presents 61 to 62 fF and the start-up rectifier 33 to 36 fF at tt. The main rectifier's parallel resistance falls from 24.9 kohm at -10 dBm to 10.2 kohm at -5 dBm, the start-up rectifier's from 14.3 to 2.9 kohm.

## Power at each point of the path

All values are in µW and are means over whole RF periods. "Past the source" is what enters the inductor, and the rest of the available power is reflected.

| input power | state | available | past the source | lost in the inductor | into the start-up rectifier | into the main rectifier | into the 100 kohm load | run |
|---|---|---|---|---|---|---|---|---|
| -10 dBm | done low | 100 | 88.8 | 55.1 | 21.9 | 12.0 | 0.77 | bench tt -10 |
| -10 dBm | done high | 100 | 89.1 | 55.4 | 21.9 | 12.0 | 0.76 | bench tt -10 |
| -10 dBm | done low, ss_cold | 100 | 90.5 | 70.5 | 10.2 | 9.9 | 0.46 | bench ss_cold -10 |
| -10 dBm | done low, ff_hot | 100 | 77.2 | 39.7 | 27.0 | 10.7 | 0.73 | bench ff_hot -10 |
| -8 dBm | done low | 158.5 | 151.8 | 69.5 | 58.3 | 24.2 | 2.86 | probe -8 done low |
| -8 dBm | done high | 158.5 | 151.8 | 69.9 | 57.4 | 24.6 | 2.95 | probe -8 done high |
| -5 dBm | done low | 316.2 | 307.6 | 93.9 | 166.8 | 46.9 | 8.49 | probe -5 done low |
| -5 dBm | done high | 316.2 | 307.8 | 94.8 | 164.8 | 48.3 | 8.87 | probe -5 done high |

In the 400 ns probes the start-up rectifier converted about a fifth to a quarter of its share into the rail: 2.64 µA into 1.65 V from 21.2 µW at -10 dBm, 8.1 µA into 1.8 V from 58.3 µW at -8 dBm and 22.4 µA into 1.8 V from 166.8 µW at -5 dBm (rail held, done low). Those currents are not settled. Run to 1.2 µs the -10 dBm figure fell to 1.50 µA from 21.8 µW, and to 2.4 µs to 1.21 µA from 22.2 µW, so the conversion falls to about 9% and is still falling. The power figures themselves moved by less than 3% between 0.4 and 1.2 µs.

## What the split shows

At -10 dBm, tt, more than 60% of the power past the source is lost in the inductor, because Q_in is about 26. The start-up rectifier takes about a fifth of the available power and gives about 1.2 µA at 1.65 V once settled, so the calibrating load of 5.5 µA is out of reach with this pad, this inductor Q and this rectifier. At ss_cold the rectifiers conduct less, Q_in doubles and the start-up rectifier gets only 10 µW. At ff_hot the pad is better matched (Q_in about 18) but reflects 23% of the available power, because 20 nH sits further below resonance with the smaller capacitance there.

At -8 and -5 dBm the start-up rectifier takes more than twice the power of the main rectifier, with done high as well as low. Its strong section is a single diode beside diode 3, so done removes only a few percent of its share. The main rectifier then gives 0.54 V into 100 kohm at -8 dBm (probe, 400 ns, and 0.53 V at 1.2 µs), short of the 1.0 V that the specification asks. A keep-alive section that limits its own current, or a strong section that carries most of the chain, is needed before the main rectifier can have the pad after done.

## Runs

| name | deck | conditions |
|---|---|---|
| bench tt -10 | startup bench from zero charge, 3 µs, done at 2 µs | tt, -10 dBm, 20 nH |
| bench ss_cold -10 | the same | ss_cold, -10 dBm, 20 nH |
| bench ff_hot -10 | the same | ff_hot, -10 dBm, 20 nH |
| probe -8 done low, probe -8 done high | main and start-up rectifiers on the pad, rail held at 1.8 V through 100 ohm, 400 ns, means over the last 40 ns | tt models at 27 C, -8 dBm, 20 nH |
| probe -5 done low, probe -5 done high | the same | tt models at 27 C, -5 dBm, 20 nH |
| long probes | the same held-rail deck run to 1.2 and 2.4 µs | tt models at 27 C, -10 and -8 dBm, 20 nH |

The startup bench stops with "timestep too small" at -8 dBm and above on a p-well node of the main rectifier, so the -8 and -5 dBm figures come from the held-rail probes.
