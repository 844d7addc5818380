# Clamp: slow start of long-channel bias legs

## What failed

The first low-current cut biased the reference and the error amplifier from stacks of 48 hvt pfets (w=0.42, l=20, gates at vss), about 10 nA each at ff_hot. On a 10 us ramp at tt, with the start-up kick on bias, vref was still 8 mV, about 6%, below its DC value when the rail reached 1.9 V. With 1 uA of charging current after a 0.1 or 1 us ramp the rail was still at 1.44 to 1.60 V after 10 us, held there by the shunt.

## Cause

Each stack is a distributed RC line: about 3.4 pF of gate against 180 Mohm of channel, a time constant of hundreds of microseconds. The output current of the stack follows the rail only after its channel charge has been supplied through the stack itself.

## Fix

The bias is now a beta multiplier with one xhigh_po resistor of about 11 Mohm (l=1800), which has no long channel to charge. Its lvt pfet mirror leaves it headroom at ss_cold; with standard pfets it stalled near 1.5 V there (see the note on the dead reference). Standby at 1.80 V is 16, 11 and 29 nA at tt, ss_cold and ff_hot.
