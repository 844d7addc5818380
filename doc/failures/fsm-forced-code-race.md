# cal_fsm loaded a forced code only in part

## What failed

In the rail_current bench at tt (a direct ngspice probe of the same deck), with the logic on kit cells inside the whole macro, code 15 was forced after the logic had frozen at code 8. The code went to 9 and stayed there, and the clock gate closed as if the load had finished. The Icarus benches passed, since their cells have no delay.

## Cause

A race, judging by the mixed result. Both synchroniser stages took the rising clock edge, and the state flip-flops take force_sync and code_sync on valid. The comparator raises valid shortly after the strobe, so valid could reach the state flip-flops while code_sync was still changing behind the extra clock gate. Bit 0 was taken new and bits 1 and 2 old (bit 3 was already set).

## Fix

The second stage of every synchroniser (force, code_in and the reset release) now takes the falling edge of its gated clock, so its output is steady for half a cycle before the next valid. The first stage keeps the rising edge, so the latency from a change of force to the load is as before. The gate enable keeps the compare of the code register with code_sync while force is synchronised high, because the load now happens on the cycle after the last synchroniser pulse.
