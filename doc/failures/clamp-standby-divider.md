# Clamp: standby current of the rail divider

## What failed

With the bias legs cut to about 10 nA each, the clamp still drew 66 nA at 1.80 V at ff_hot (DC operating point). The twelve divider diodes alone carried 31 nA of it.

## Cause

The divider diodes were lvt pfets of w=1 l=1, each with about 0.14 V across it. At ff_hot that is well inside weak inversion but still tens of nanoamperes for a device of that size.

## Fix

The diodes are now w=0.42 l=4 and carry 2.3 nA at 1.80 V, ff_hot. The divider no longer sets the ratio on any transient (see the note on the divider ratio), so its current only has to exceed the junction leakage of its nodes.
