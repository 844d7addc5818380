# Comparator: valid feedback held the delay node

## What failed

A feedback nfet from the delay node to vss, gated by valid to sharpen the slow ramp, left the comparator drawing about 38 µA. valid stayed high after the strobe fell.

## Cause

At the end of the strobe the precharge pfet pulled the delay node up while the feedback device, still on through valid, pulled it down. The node settled near the middle of the rail, where it kept valid high and the feedback on.

## Fix

The feedback device is in series with the switch that is open at rest, so it can only pull down while the delay runs. It is gated by the first inverter after the delay node (vw), which starts to rise before valid does.
