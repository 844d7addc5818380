# Well DAC: the start-up kick released too late or too early

## What failed

With su released only by the sink line, the unit line at tt fell to 1.11 V (its level is 1.36 V), a well source carried 16 times its current 0.3 us after the ramp, and dac_settle_us was 2.6 to 2.9 us. With a second kick lifting the sink line and a standard-vt device releasing it, the sink line came up at once, released su before the unit line had moved, and dac_settle_us rose to 4.8 us.

## Cause

The sink line is fed by four units from the unit line, so it rises only after the unit line has overshot. A standard-vt release on the sink line conducts below the sink line's level, so the sink line kick also turned off the unit line kick.

## Fix

su is also released by det, a node charged by one unit on the line, which trips after about 2 fC, close to the moment the units reach their current. The sink line kick is released by a low-vt device, so it lets go just below the line's level, and the release of su by the sink line also waits for vcn.
