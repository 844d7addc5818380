# Start-up bench: calibrating load applied from zero charge

## What failed

With the 5.5 µA calibrating sink on the rail from the start of the run, the rail stayed at 0.06 V at -10 dBm, tt, and rose only to 0.55 V in the 1 µs after done with the 2.4 µA frozen sink.

## Cause

The gate bias of every diode comes from the stage steps of the chain, so at a low rail the diodes work without it, and the chain's current near zero output is below 5.5 µA. In the macro the logic is held off by por_n and draws nothing until the release.

## Fix

The bench sink draws the calibrating current only while por_n is high, and the frozen current after done. Below the release the rail carries only the clamp and the POR themselves.

The gate-biased start-up rectifier described here was not kept: it gave less rail current than the first-cut chain and left the main rectifier less power (the note on the -8 dBm function), so circuits/startup.spice holds the first-cut chain again.
