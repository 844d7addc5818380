# Bias: settling on the 2 us rail ramp

## What failed

On the 2 us ramp the ibias current stays 10 to 20% above its final value until the ramp ends, so settle_us reads 0.36 us at tt and 0.49 us at ff_hot against the 0.3 us limit. The 0.1 us ramp settles in 0.12 to 0.20 us at every corner.

## Cause

While the rail still rises at 0.9 V/us, the core current depends on the rail through channel-length modulation of the l=1 mirror devices and the output sink. The error disappears within about 0.1 us of the ramp's end. Shrinking the kick capacitor and strengthening its discharge device made no difference, so the start-up path is not the cause.

## Fix

The PTAT core was replaced by a threshold-difference core with lvt cascodes on the diode and the output sink, which removed most of the static rail dependence (ibias changes by 5% from 1.6 to 1.95 V). The rail ramp still lifts the output: at ff_hot on the 2 us ramp ibias reads about 12% above its final value at the end of the ramp, so settle_us reads 0.47 us there and 0.32 to 0.33 us at tt. The remaining error is current drawn by capacitance on pg and nd while they follow the rail. A larger core current or a smaller pg capacitance is the next step.
