# Hold: slow tracking at 0.9 V at ss_cold

## What failed
With 2 um low-Vt switches the tracking time constant reached 5.3 ns at 0.9 V input with a 1.6 V rail at ss_cold, and the tracking error after 30 ns was 0.6 mV for a 100 mV step.

## Cause
At mid-range input both low-Vt devices have less than about 0.7 V of gate drive at the slow cold corner, and body effect raises the NMOS threshold.

## Fix
The switches are 4 um wide and the series poly resistor sets the lower bound of the time constant at ff_hot instead.
