# Start-up rectifier: gate-biased chain stalls from zero charge

## What failed

With gate taps on every diode, a chain started near its operating point delivered 3.5 uA into 1.86 V at tt for 25 uW (w=3, 40 fF coupling). Started from zero charge in the startup bench, the same two sections stopped with the rail near 0.72 V at tt, drawing 44 uW with done low and 38 uW with done high. The first attempt, with the tap resistors' substrate terminal at vss, stopped at 65 mV.

## Cause

The resistor capacitance to vss loaded the odd nodes and cut their swing, which explains the first attempt. With the resistors moved onto the diodes' own p-wells the remaining stall is not explained yet. The gate bias comes from the chain's own node voltages, so at zero charge every diode starts as a plain diode with gate at anode, and the chain may settle in a low state where the taps give too little bias to lift it further. The nearly equal rail with both loads points to a voltage limit rather than a current limit.

## Fix

Not found yet. The next steps are to plot the node voltages of both sections during start-up, and to compare with the same chain started from its operating point in the same bench.
