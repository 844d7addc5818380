# Start-up rectifier: short held-rail runs overstate the current

## What failed

The start-up rectifier was sized on held-rail runs of 400 ns (rail held through 100 ohm, main rectifier on the pad, means over the last 40 ns). Run longer at -10 dBm, tt, into 1.65 V, the same netlist gave 2.64 µA at 0.4 µs, 1.50 µA at 1.2 µs and 1.21 µA at 2.4 µs, while the power it took from the pad stayed at 21.2 to 22.2 µW. Into 1.8 V at -8 dBm with done high it gave 7.78 µA at 0.4 µs and 5.45 µA at 1.2 µs. The startup bench from zero charge agrees with the long runs: at tt the rail reached only 1.59 V in 2 µs with the clamp and the power-on reset as its only load.

## Cause

Not found yet. The rectifier takes the same power while its output current falls, so more of each cycle's charge flows backwards as the run goes on. The gate bias of each diode settles through 1 Mohm, and the levels it settles to, together with the node levels of the chain, appear to move on a time scale of about a microsecond. A chain with every gate at its anode gave only 0.24 µA at 1.2 µs, so the gate bias is still worth having.

## Fix

Not found yet. Every sizing choice in the start-up rectifier notes rests on 400 ns figures and must be checked again on runs of 2 µs or more, and design figures are taken from the startup bench or from held-rail runs of at least 2 µs.
