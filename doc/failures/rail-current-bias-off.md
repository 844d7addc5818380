# rail_current at code 15 carried no well current

## What failed

In rail_current at tt the forced code 15 drew only 0.03 µA more than the frozen code 8, against about 0.84 µA expected from seven more 20 nA units in each of six wells. ΔVB of well 1 at code 15 was 0.4 mV instead of about 0.3 V.

## Cause

The bias block did not start. On the 200 ns rail ramp from zero charge its ibias node stayed within 0.2 V of the rail (1.77 V at 0.3 µs, 1.66 V at 3 µs), so the DAC units had almost no gate drive. The bias with the well DAC alone on the same ramp did the same (ibias 1.66 V at 3 µs, 59 nA from the rail in all).

## Fix

Open, in the bias block. The bench prints dvb_code15_v and withholds idd_ua while ΔVB at code 15 is below 0.2 V, so the row gets no value instead of a pass without DAC current.
