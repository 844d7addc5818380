# Bias: settling on the 2 us rail ramp

## What failed

On the 2 us ramp the ibias current stays 10 to 20% above its final value until the ramp ends, so settle_us reads 0.36 us at tt and 0.49 us at ff_hot against the 0.3 us limit. The 0.1 us ramp settles in 0.12 to 0.20 us at every corner.

## Cause

While the rail still rises at 0.9 V/us, the core current depends on the rail through channel-length modulation of the l=1 mirror devices and the output sink. The error disappears within about 0.1 us of the ramp's end. Shrinking the kick capacitor and strengthening its discharge device made no difference, so the start-up path is not the cause.

## Fix

Not done yet. A cascode on the pmos mirror and on the output sink, or longer mirror devices with a larger core current to keep the settling time, should lower the rail sensitivity.
