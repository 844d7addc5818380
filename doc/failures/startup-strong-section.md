# Start-up rectifier: strong section and keep-alive section

## What failed

A start-up rectifier of two four-stage Dickson chains of nfet_01v8_lvt diodes on the pad and the rail was built and measured, and not kept: the circuit in circuits/startup.spice is still the single 220 fF chain with done unused. In the split, the keep-alive section (440 fF coupling, w=2 diodes, p-wells on the even nodes) is always on and the strong section (220 fF coupling, w=1 diodes) is cut off by done. It saves the strong section's share at -5 dBm, but at -8 dBm its keep-alive section gives less than the single chain and after done it overstresses diode 7 (below).

| section | coupling | diodes | done high |
|---|---|---|---|
| keep-alive | 440 fF | w=2, l=0.15 | unchanged |
| strong | 220 fF | w=1, l=0.15 | gate and p-well of diodes 3, 5 and 7 at vss |

The chain draws RF power only while it passes current, close to 2N times the node swing for each unit of rail current, so the strong section must stop conducting rather than be disconnected from the rail. An open four-stage chain pumps its output to several volts, and a switch on the RF side carries the coupling capacitor's current. In the strong section, done therefore moves the gate and the p-well of diodes 3, 5 and 7 from their anodes (the even nodes) to vss through a small inverter supplied from the anode. Diode 1 has its anode at vss and stays a diode. With done high, the switched devices block every path from the even nodes up to the rail, so the section passes no current and draws about 1 µW. The p-well has to move with the gate, because a p-well left on the anode forward-biases its junctions to the odd node above and keeps the section pumping.

Held-rail probes (schematic, tt, 18 nH, main rectifier at code 0, 1.2 µs, means over the last 49 RF periods):

| input power | rail | done | keep-alive | strong | start-up power | main rectifier power | Vout |
|---|---|---|---|---|---|---|---|
| -8 dBm | 1.75 V | low | 1.29 µA | 0.48 µA | 12.2 µW | 45.0 µW | 0.926 V, 100 kohm |
| -8 dBm | 1.75 V | high | 1.40 µA | -0.002 µA | 10.3 µW | 46.1 µW | 0.943 V, 100 kohm |
| -5 dBm | 1.80 V | high | 3.34 µA | -0.001 µA | 24.6 µW | 179.3 µW | 0.711 V, 20 kohm |

Started with done high, the strong section's nodes stay between -0.51 and 1.45 V at -5 dBm and its switched p-wells within 25 mV of vss. Switched from done low to done high after 1 µs of operation (held rail, 2 µs runs), the section passes 0.008 µA at -5 and 0 dBm, but node 7 keeps its level from conduction and swings from 0.60 to 2.46 V at -5 dBm and from 0.25 to 2.52 V at 0 dBm, while the gate and p-well of diode 7 sit at vss. That is about 2.5 V across gate and drain of diode 7 and from gate to body of diode 8, against at most about 1.45 V across any two terminals of the section with done low at 0 dBm, so the strong section exceeds the 1.8 V ratings after done. A gate level for diode 7 that follows node 6 rather than vss is the next step.

## Why it was not kept

A second section on the pad lowers the swing of the first, and near its open-circuit voltage the chain's current falls steeply with that swing (the note on parallel sections). The keep-alive section alone gives 1.40 µA into 1.75 V at -8 dBm against the frozen load of about 1.8 µA, and both sections 1.77 µA against the calibrating load of 5.5 µA. So the split saves the strong section's share at -5 dBm and above, and does not make the rail at -10 and -8 dBm. The single 220 fF chain that it replaces gave 1.49 µA at -8 dBm.

The split therefore stays out of the macro until diode 7 has a safe off level and the keep-alive section carries the frozen load; signoff/pending lists it.
