# Clamp: beta multiplier in its dead state

## What failed

At ss_cold the DC solution of the clamp with 1 uA of charging current was a rail of 1.49 V with the shunt on and vref at 0.08 V, and clamp_loop gave no operating point at ss_cold (gmin and source stepping failed, rail_v 6.9 V).

## Cause

A beta multiplier also has a state with no current. With standard pfets its mirror and diode need about 1.45 V at ss_cold, so near 1.5 V the reference is barely alive, vref falls below tap, and the amplifier holds the shunt on. The start-up capacitor on st only acts on a rail ramp.

## Fix

The mirror uses lvt pfets, and xsd, whose gate is on the divider, starts the loop in DC and turns off once bias is up. clamp_loop sets nodesets on the rail and the reference nodes, because the DC solver can still land on the dead state at ss_cold; the transient benches start from zero charge, where the start-up kick avoids it. The error amplifier's adaptive tail and the fast path are limited to a multiple of the bias current, so a dead reference leaves them almost without current.
