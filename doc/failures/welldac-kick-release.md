# Well DAC: the start-up kick released too late or too early

## What failed

With su released only by the sink line, the unit line at tt fell to 1.11 V (its level is 1.36 V), a well source carried 16 times its current 0.3 us after the ramp, and dac_settle_us was 2.6 to 2.9 us. With a second kick lifting the sink line and a standard-vt device releasing it, the sink line came up at once, released su before the unit line had moved, and dac_settle_us rose to 4.8 us.

## Cause

The sink line is fed by four units from the unit line, so it rises only after the unit line has overshot. A standard-vt release of the sink line kick let the line rise to 0.61 V at tt (its level is 0.52 V) before sg let go, and the sink line then released su at once.

## Fix

su is also released by det, a node charged by one unit on the line, which trips after a few fC, close to the moment the units reach their current. The sink line kick is released by a low-vt device, so it lets go just below the line's level, and the release of su by the sink line also waits for vcn.

## Standard-vt detector left su undefined at dc

A standard-vt device on det was tried because the low-vt one leaks enough at ff_hot to release su during a 2 us ramp (dac_settle_us 5.7 and sink_settle_us 13.1 there). It gave 2.6 and 2.8 us at ff_hot on the 2 us ramp, but the welldac bench at ss_cold then gave dvb15_mv 346 with -680 to -921 nA into the three nodes. At -40 C the standard-vt device carries almost nothing at the line's level, so det and su had no defined dc level, and the operating point at code 15 found the kick on. The low-vt device is kept. Note that the slow ramp at ff_hot is therefore the slowest case.
