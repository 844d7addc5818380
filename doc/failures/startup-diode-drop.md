# Start-up rectifier: diode drop too large for a 1.8 V rail

## What failed

With 0.8 V peak at rf behind 100 ohm, a four-stage Dickson of diode-connected nfet_01v8_lvt devices did not charge the rail against the 6 uA calibrating load. With the bodies at vss the rail stayed near 13 mV at tt. Moving each diode into its own p-well tied to its anode (gate, drain and body together) raised the diode current about sevenfold at 0.45 V, but a chain of such diodes still delivered only 0.12 uA into 1.86 V at tt (w=2, 30 fF coupling) and 0.06 uA with w=20 and 100 fF coupling.

## Cause

Each of the eight diodes adds the node swing minus its own forward drop, so 1.86 V from an odd-node swing of about 0.72 V allows about 0.49 V of drop at the peak current. The diode conducts only near the crest, so its peak current is about ten times the 6 uA average, and a diode-connected lvt device (l=0.35, body at anode) needs about 0.52 V for 70 uA even at w=20. Wider diodes load the odd nodes and lower the swing by as much as they lower the drop.

## Fix

The gate of every diode is lifted above its anode by a resistive tap between its anode and the node two diodes up, which carries the same rf swing. A tap two thirds of the way (2 Mohm to the anode, 1 Mohm to the upper node) gives about 0.3 V of gate bias. A tap at the upper node itself conducted too much backwards (6.6 uA into 1.86 V for 78 uW), and one at half a stage left too little current (1.7 uA for 11 uW). Gates of diodes whose anode is a dc node have a small capacitor to vss, and the others one to their anode, so that the gate follows the anode at rf and not the cathode through the gate capacitance.
