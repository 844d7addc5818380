# Well DAC: feed-forward capacitors loaded the wells at rf

## What failed

With the feed-forward capacitors tied straight to the p-wells, rectifier_rf at tt, -8 dBm, code 15 gave Vout 0.888 V. The same DAC with the resistor described below gave 1.016 V, and the previous DAC 1.020 V.

## Cause

Each well carried about 24 fF of feed-forward capacitance to its bit drivers, which are at rf ground. That is more than the 22 fF that couples the well to its diode's terminals, so the well no longer followed the rf swing and the chain lost power in the well junctions.

## Fix

The capacitors of each well meet on their own node, which reaches the well through a 0.5 Mohm res_xhigh_po. At 2.45 GHz that path is open, and the charge still reaches the well within about 10 ns of a code step. rectifier_rf at tt now gives Vout 1.038 V.
