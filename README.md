# reuse-harvest

reuse-harvest is a 2.45 GHz RF-to-DC harvesting macro in SKY130 for a wirelessly powered sensor node. A three-stage Dickson rectifier of six diode-connected nfet_01v8 devices delivers Vout. Each diode sits in a deep n-well of its own, and its p-well is held ΔVB above its own source by a DAC current through a res_xhigh_po well resistor. Forward body bias lowers the threshold and the on-resistance but raises reverse leakage, so the best ΔVB moves with corner, temperature and input power. A four-stage low-Vt start-up rectifier makes a 1.6 to 1.95 V control rail with a shunt clamp and a power-on reset, and a calibration loop on that rail hill-climbs the 4-bit well code at start-up, then freezes it and stops its own clock.

```
 50 ohm - L-match (Q 15) - pad 100 fF -+- rectifier ------------------------------ vout -+- load
                                       |   ^ well1..6     ^ node2, node4, vout           |
                                       |   +- welldac ----+ <- code[3:0] <- cal_fsm <- comparator <- hold (A/B) <-+
                                       |        ^ ibias                       ^  valid, rose    ^ sample_a/b
                                       |      bias <- rail                    clk --------------+
                                       +- startup (strong + keep-alive) - rail -+- clamp
                                                                    done --+    +- por - por_n
```

## Results

Every figure below is from a schematic simulation (no block is drawn yet) and names the run that made it. The table is regenerated from the last runs; a dash means the run was not made.

RESULTS_TABLE

## Pins

| pin | direction | function |
|---|---|---|
| rf | in | RF input, behind the off-chip L-match and the pad |
| vout | out | harvested DC output |
| vss | supply | ground |
| rail | out | control rail, 1.6 to 1.95 V, brought out for test and for the rail-current measurement |
| clk | in | 10 MHz clock from the sensor node, at its own supply level |
| force | in | test override: while high, the code follows code_in |
| code_in[3:0] | in | forced code |
| code[3:0] | out | well code in use |
| done | out | calibration frozen |

Inputs are gates of kit buffers on the rail, so they draw nothing while the rail is down.

## Operation

At zero charge the rail, the DAC and the logic are off and every well sits at its source. The start-up rectifier charges the rail capacitor while the main rectifier charges its own capacitors. When the rail passes the power-on release, por_n releases the logic through a two-flop synchroniser and the DAC takes code 8. Each 100 ns clock cycle holds one code. The comparator strobes at the rising edge and compares the two hold capacitors, never live Vout. Its valid output clocks the code register, and the capacitor that no longer holds the reference tracks Vout until the next rising edge.

The climb keeps the best code so far as its reference. Going up from 8, a code becomes the reference only after a clear rise (more than the threshold T of about 7 mV), and the search ends after two codes in a row without one. If nothing rose, the search turns down from 8 and goes on unless it sees a clear fall. The code freezes at the reference, done rises, the kit clock gate stops the logic's clock, and done cuts the strong start-up section off from RF. While force is high the code follows code_in, and done stays high if it was high when force rose. The release of force restarts the climb at code 8 with two fresh samples.

## Design files

| path | content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block; harvester.spice wires them with kit buffers and estimated wire loads |
| rtl/cal_fsm.sv | calibration logic, synthesisable SystemVerilog on sky130_fd_sc_hd |
| benches/ | plain ngspice decks, one for each bench |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, notes on design failures |
| scripts/ | logic synthesis to a kit-cell netlist, CPU-time probe for benches |
| tests/ | unit tests, the logic's Icarus benches, planted faults |

The harvest and staircase benches run the logic in ngspice's d_cosim (Icarus) behind kit-cell drivers on the rail. The powerup, rail_current and fsm_gates benches run it as its kit-cell netlist on transistors.

## Set-up

The project needs the tools of its machine: ngspice 45, Yosys with read_slang, Icarus Verilog, the SKY130 PDK in `$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff is a tool the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands on the pending list.

- `make` builds the logic and runs the main job, the harvest bench at tt, -8 dBm, 2.45 GHz into 100 kΩ, which prints Vout, efficiency, the frozen code, the highest rail and its own CPU time.
- `make test` runs what CI runs: unit tests, the logic's Icarus benches, `signoff run` on every configuration in signoff/, and the pending list.

`.ci/run` installs what is missing and calls `make test`.

## Open items

signoff/pending lists every row that is not met, with its measured figure and reason, and every part of the specification that is not built yet.
