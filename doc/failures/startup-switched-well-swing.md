# Start-up rectifier: switched p-well follows the rf

## What failed

In the first strong section with a done switch, the gate and p-well of each switched pair were held at the anode by a 1 µm pfet and a 20 fF capacitor. At -8 dBm, tt, with done low, the p-well of the second pair swung from 0.387 to 0.555 V around a 0.49 V anode, and the section gave 0.52 µA against 0.88 µA from an identical section without switches beside it.

## Cause

The p-well and the gate couple to the odd node above them through the junction and gate capacitance. Behind the pfet's resistance they follow part of the odd node's swing, so the gate falls as the source falls and the diode conducts less at each trough.

## Fix

A 60 fF capacitor from the switched node to the anode and a 2 µm pfet held the swing to 0.41 to 0.50 V, and the section then gave 0.67 µA beside 0.84 µA from the plain one.
