# Well DAC: slow start from zero charge

## What failed

After the line driver was removed, bias_startup at tt from zero charge gave dac_settle_us 11.2 and sink_settle_us 11.4 at tt on a 0.1 us ramp, and 7.5 to 15.6 us over the three corners on that ramp, against the specification's 0.3 us.

## Cause

The gate capacitance of the unit line couples ibias up with the rail, so the units start off and the line comes down only by the 19 nA of the bias sink. The sink cascode level vcn and the source cascode level vcp are fed by branches of about 2.4 nA, so vcn stays near zero for microseconds, and the sink line cannot come up until it does.

## Fix

A start-up kick is placed in the DAC. Two MIM capacitors from the rail charge the nodes su and sg while the rail rises. su drives a follower that lifts vcn, and pulls vcp and ibias down through long devices gated by vcn. sg drives a follower that lifts the sink line. sg is released by a low-vt device on the sink line just below its level. su is released by a unit on the line that charges det once the line carries current, or by the sink line and vcn together. Once released, both nodes sit at ground and draw nothing, and at the operating point they are held there, so the dc figures are unchanged. Both nodes are released only by levels that the running DAC reaches, and the DAC reached its final currents from zero charge in every run below.

bias_startup now gives the figures below (us, from the rail crossing 1.5 V).

| corner | ramp | dac_settle_us | sink_settle_us |
|---|---|---|---|
| tt | 0.1 us | 0.72 | 1.43 |
| tt | 2 us | 0.87 | 1.52 |
| ss_cold | 0.1 us | 4.93 | 5.76 |
| ss_cold | 2 us | 2.70 | 3.83 |
| ff_hot | 0.1 us | 0.11 | 0.41 |
| ff_hot | 2 us | 5.74 | 13.1 |

At ff_hot on the 2 us ramp the low-vt unit on det leaks enough to release su before the rail is up, and the sink current at the end of the 20 us run is still 1% above its value on the fast ramp.

This is still well above the specification's 0.3 us. The rest is the natural relaxation of the lines: at tt the unit line has 3.2 Mohm against about 0.22 pF (a 0.71 us time constant, from an ac run at the operating point), and a current within 10% needs the line within about 3.6 mV, so any release more than a few mV from the operating point costs about two time constants. The sink line is expected to relax in the same way, but its time constant was not measured. Meeting 0.3 us needs either a release within a few mV of the operating point or more conductance on the lines while they settle.
