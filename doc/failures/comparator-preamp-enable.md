# Comparator: slow start of the preamp tail

## What failed

The first preamp took 17 to 30 ns from the strobe edge to valid at tt and 0.9 V common mode.

## Cause

The tail current first came from an nfet 8 µm long switched by the enable. Its gate capacitance coupled the enable edge onto the tail, which rose to 2.5 V before it could fall. A reference pfet switched at its own gate then pulled the mirror node to -0.56 V at every enable, and the node took 3 ns to reach its level.

## Fix

The tail is a six-fold nfet mirror. Its reference is a 16 µm pfet whose drain node stays charged at rest behind a short switch, so the mirror node reaches its level within 0.3 ns of the enable. valid now follows the strobe edge by 5 to 11 ns at tt, 12 to 24 ns at ss_cold and 3 to 7 ns at ff_hot.
