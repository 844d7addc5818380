# rail_current never reached the frozen state

## What failed

The first runs of benches/rail_current.sp went to their end without a freeze, so no current was read. One of them ran its whole transient twice, because the control section resumed a run that had already ended.

## Cause

Three things stopped the climb. With no RF the output sat at 0 V, where the comparator's low-Vt input pair is off, so no decision and no valid came. The rail source had 10 ohm, and at tt the clamp draws about 1 mA at 1.8 V (falling slowly through the run), so the rail sat near 1.79 V. The power-on reset of the first cut did not release there, nor at 1.95 V. In ngspice, resume after the end of a transient starts a new one and drops the vectors of the first.

## Fix

The output is held near 1 V through the 100 kohm load, as after a harvest. The rail and the clamp copy are held through 0.1 ohm, so the rail is at 1.8 V and the subtraction of the clamp copy stays accurate. With the power-on reset now on main the logic released and froze at 1.05 µs. Each resume runs only if the previous stop came before the end of the transient.
