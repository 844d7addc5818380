# Well DAC: return sinks draw more than the wells get

## What failed

rectifier_rf at tt, -8 dBm, code 15 gave a net dc current of -909, -935 and -954 nA into node2, node4 and vout, against the project's limit of ±30 nA. Each well source gave 290 nA, as designed, but each sink group drew about 1.5 µA instead of 0.58 µA. In a dc operating point with the same node voltages the sinks drew 562 to 581 nA, so the dc design is right and the error appears only in the transient.

## Cause

The sink gate line gn carries the gates of 91 nfet units of w=1 l=8, about 6.5 pF, and is set by a single 20 nA diode, so its time constant is about 10 µs. As the chain nodes rise from zero charge to their operating voltage, the drains of the sink units rise with them and pull gn up by about 50 mV within 100 ns, which is a factor of 4 in sub-threshold current. gn then needs tens of microseconds to come back. A 50 kohm and 0.2 pF low-pass between each chain node and its sinks changed the error only from -909 to -757 nA, so the ripple is not the main path; the dc movement of the drains is. The same line is kicked at every code step that switches a sink on, and in the whole macro gn starts at zero with the rail.

## Fix

Open. The sinks need a gate line that is stiff against its own drains: a cascode that holds the unit drains still, steered units that never switch off, or far less gate area on the line, with a restoring conductance that settles it within one clock cycle. The rows rectifier_node2_current, rectifier_node4_current and rectifier_vout_current stay in signoff/pending until then.
