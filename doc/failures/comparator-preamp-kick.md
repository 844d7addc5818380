# Comparator: kickback of the preamp pair

## What failed

The preamp pair (low-Vt, 8 by 2 µm a side) pulled 13 to 18 fC from each input as it turned on, although its tail current was only a few µA. Both 190 fF holds dropped by 60 to 90 mV during the decision at tt, against about 30 mV that the decision error budget allows with 1% capacitor mismatch. Lowering the current or changing the pair to 16 by 1, 32 by 0.5 or 4 by 4 µm left the drop between 60 and 115 mV.

## Cause

The charge is the pair's own inversion and overlap charge at its operating point. A DC sweep of one device at tt, with its gate at 0.9 V, gave 10 fC of gate charge as its source fell from the rail to 0.45 V and 15 fC at 0.36 V. The kit models give 40% of a forming channel's charge to the drain, so the same event also pumps the floating preamp outputs up to 0.4 to 0.75 V above the rail before they start to integrate down.

## Fix

Each input has a matched 9 fF MIM capacitor to a node that rises to the rail at the strobe edge, which puts back about the charge that the pair takes. The holds stay within 2 mV (tt), 15 mV (ss_cold) and 24 mV (ff_hot) of their value at the decision. The pump remains and accounts for part of the decision time.
