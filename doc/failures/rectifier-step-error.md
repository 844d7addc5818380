# Rectifier: Vout depends on the maximum time step

## What failed

rectifier_rf at tt, -8 dBm, 100 kohm, code 15 (rail held at 1.8 V, schematic) gave a different Vout for every maximum step, while the p-well means stayed within a few millivolts. Runs of the same deck with `signoff sim` and direct ngspice runs of its generated deck:

| integration | maximum step | reltol | Vout | well 6 mean | CPU s |
|---|---|---|---|---|---|
| trapezoidal | 20 ps | 1e-3 | 1.0203 V | 1.0457 V | 76 to 80 |
| trapezoidal, trtol 1 | 20 ps | 1e-3 | 1.0180 V | 1.0441 V | not printed |
| trapezoidal, trtol 0.3 | 20 ps | 1e-3 | 1.0033 V | 1.0337 V | not printed |
| gear | 20 ps | 1e-3 | 0.9970 V | 1.0292 V | not printed |
| gear | 10 ps | 1e-3 | 1.0063 V | 1.0357 V | not printed |
| trapezoidal | 10 ps | 1e-3 | 0.9909 V | 1.0247 V | 169 to 187 |
| trapezoidal | 5 ps | 1e-3 | 0.9832 V | not read | 362 |
| trapezoidal | 5 ps | 1e-4 | 0.9831 V | 1.0189 V | 336 to 376 |
| trapezoidal | 2.5 ps | 1e-4 | 0.9812 V | 1.0175 V | 701 |

Started with every p-well at its source and with every p-well 0.4 V above it, each setting settled to the same Vout and well means to within 0.1 mV, so the settled state is unique at these settings.

## Cause

The diodes conduct for a small part of each 408 ps carrier period, and the trapezoidal rule with a step of 20 ps overshoots the charge that each conduction pulse moves. The error falls about fourfold for each halving of the step (39, 10 and 2 mV above the 2.5 ps run at 20, 10 and 5 ps), as expected of a second-order method. Gear integration and a tighter trtol at the same step reduce it but don't remove it.

## Fix

A 5 ps maximum step is within 2 mV of 2.5 ps and meets the 5 mV agreement that the architecture asks. It costs about 4.5 times the 20 ps step, which the CPU budget of CI does not allow for the whole-circuit benches, so every bench still runs at 20 ps. Whole-circuit Vout figures are therefore about 39 mV (4%) high at -8 dBm, tt, code 15; the offset has been measured only at that point. `make rectifier-settings` repeats the 20, 10 and 5 ps runs from both well states. The step stays open in signoff/pending.
