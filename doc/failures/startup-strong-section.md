# Start-up rectifier: no strong section for done to cut off

## What failed

The plan splits the start-up rectifier into a strong section, which done disconnects after freeze, and a keep-alive section sized for the frozen load. No way of cutting the strong section off was found that both saves power and stays within the ratings of the kit's 1.8 V devices, so the chain is one section and done is unused inside it.

## Cause

The chain's diodes conduct only near the peaks of the swing, so each coupling capacitor moves the charge of one rail-current cycle across the whole node swing. The RF power drawn is then close to 2N times the swing times the rail current, whatever the rail voltage. Held-rail probes at tt, -8 dBm (main rectifier at code 0 on the pad, rail at 1.75 V, schematic, first-cut chain without its well junctions) gave 21.1 µW for 3.19 µA, 14.4 µW for 2.23 µA and 10.1 µW for 1.60 µA with three sizes of coupling capacitor, which is 6.3 to 6.6 µW for each microampere into the rail.

A section therefore stops drawing power only when its current stops, that is with its output open. An open four-stage chain pumps its output toward eight times the node swing (the node swing is about 0.85 V peak at -8 dBm), and the switch between that output and the rail has to block the difference, several volts above the 1.8 V rating. A switch on the RF side of the section carries the coupling capacitor's current: with the switch's width chosen for the least loss, the resistance against its own junction capacitance is estimated to cost a few microwatts a node, about what the section draws.

## What is done instead

The rail current is what sets the start-up rectifier's share of the pad, so the frozen load is kept small (clamp, bias, POR and gated logic) and the chain is sized so that its current into the rail at -8 dBm is close to that load. The split stays listed as open in signoff/pending.
