# Comparator: tail current from the static delay bias

## What failed

The preamp tail was fed from the static delay bias through a series switch, in place of its switched reference (the reference refills the channel of its 16 µm pfet at every strobe). With a 2.52 by 0.5 µm sink on the 0.42 by 8 µm diode, the decision at tt came 44 ns after the strobe and none came within the strobe at ss_cold.

## Cause

At the diode's 40 nA the devices are in weak inversion, and the 0.5 µm sink has a higher threshold than the 8 µm diode. The sink gave a few hundred nanoamperes instead of the 4 µA that its width ratio suggests, and the tail stayed at 0.77 V during the evaluation.

## Fix

A 10 by 2 µm sink restored the decision time at tt and ss_cold but made the decision at ff_hot 2.6 ns slower, and it saved only about 4 fC a cycle at tt against the switched reference, because the slower tail let the preamp outputs fall further. The switched reference is kept.
