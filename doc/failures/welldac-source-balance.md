# Well DAC: source and sink currents differ with the node voltages

## What failed

With short uncascoded units (w=0.42, l=2 or 4) the net dc current of the welldac bench at code 15, tt, was -23, +70 and +167 nA into node2, node4 and vout, and rectifier_rf gave +122, +90 and +79 nA. Standard-vt units with a pfet follower replica left ibias at 0.02 to 0.04 V at ss_cold, below the bias sink's compliance, so the wells got 114 nA at code 15 instead of about 240 nA.

## Cause

A short unit's sub-threshold current rises with its drain voltage. The sinks sit at 0.3, 0.65 and 1.0 V and their reference diode at about 0.5 V, and the follower replica's drain sits at one source-gate voltage while the line's pull-down follower sat at the full line voltage. At ss_cold a standard-vt unit diode needs 0.99 V at 16 nA and the follower another 0.59 V, which leaves nothing for the sink.

## Fix

The sink switches are driven to vcn, so they cascode the units, and the sink reference diodes are cascoded the same way. The line's pull-down follower returns its current into gn, close to the replica follower's drain voltage. The source units are low-vt, so pr sits near 0.94 V at ss_cold. The welldac bench now gives -25 to +36 nA at code 15 over the three corners and rectifier_rf -2.9, -11.4 and -33.5 nA at tt. The well bias at code 15 is 254, 311 and 350 mV at ss_cold, tt and ff_hot, outside 270 to 330 mV at the two extremes, because the low-vt units' current depends on their drain voltage more than the standard-vt ones did.
