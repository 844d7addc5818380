# Well DAC: multi-finger units did not carry their ratio

## What failed

A dc run of the well DAC with the kit's .lib stopped in model checking on xw6b2u0, a pfet of w=4 nf=4, with a negative vsat and pclm in its bin. The sign-off runs had not stopped, because their settings skip model checks, so that device ran with those parameters. An nfet of w=1 l=8 gave 0.92 nA at 0.4 V of gate, while w=4 nf=4 gave 2.58 nA (2.8 units) and w=8 nf=8 gave 8.3 nA (9 units).

## Cause

The kit's models select a bin by the total width and evaluate some parameters per finger, so a device with nf is neither one wide device nor nf unit devices.

## Fix

Equal units in parallel are one kit instance with m=N and mult=N, which scales the current exactly (4 and 16 units gave exactly 4 and 16 times one unit) and scales the mismatch sigma as for N units, in one draw. The rectifier's 12 um diodes use three 4 um units the same way.
