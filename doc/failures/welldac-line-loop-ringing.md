# Well DAC: a regulated gate-line driver rings

## What failed

A first driver for the source gate line sensed one unit's current against the bias sink on a high-impedance node and closed the loop onto the line through a low-vt follower. On a 0.1 us ramp at tt the line undershot by 200 mV when the bias started, and a unit took 1.3 to 6 us to come within 10%, with a slow oscillation of about 0.6 us period.

## Cause

The sense node integrates the current difference into a few fF while the line is a second pole of about 0.5 pF against 2.4 uS, so the loop has about 25 degrees of margin. A follower only pulls one way, and a complementary pair has a dead zone of both thresholds that the sense node must cross with 20 nA.

## Fix

The loop was dropped for a replica: a unit diode and a follower diode in series carry the bias current, and the line's own diode and follower pull it toward the replica voltage, each exponentially, with no integrating node.
