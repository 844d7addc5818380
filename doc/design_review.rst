Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases through the plan by hand and reported only faults they could show. A second reading of the plan added cases C1 to C3. The table keeps each failing case, its severity, the fix taken and the run that covers it. A run named here as a later step has not been made yet, and its row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At -10 dBm and ss_cold the start-up rectifier's share of about 20 µW gives 2.5 µA at 1.6 V against a calibrating load of 6 µA, so the rail falls through the POR hysteresis and start-up repeats.
     - blocks
     - The start-up rectifier is to have a strong section for calibration, which done cuts off from RF, and a keep-alive section for the frozen load, with the rail at the clamp while calibrating. The present start-up rectifier is one section and starts the rail at -8 dBm but not at -10 dBm, so the split and the -10 dBm start stay open in signoff/pending.
     - powerup at every corner (startup_10dbm, rail_low_10dbm); the startup bench at 0.8 V peak with the calibrating load (startup_rail_10dbm, startup_frozen_10dbm).
   * - R2
     - A 15 ns chain of kit delay cells draws about 9 µA at 10 MHz and spreads from 10 to 48 ns over corners. Ahead of the clock gate it keeps drawing after freeze.
     - blocks
     - No delay chain. The comparator's valid output times the code load and the sampling, and every clocked cell sits behind the kit clock gate.
     - rail_current, with the clock running after freeze; powerup.
   * - R3
     - An input pair sized for 2 mV of offset has about 50 fF of gate and kicks about 8 fC back at each strobe. Against a hold capacitor and live Vout of unequal impedance this is a fixed error of 17 to 40 mV, so every decision reads the same.
     - blocks
     - Two matched hold capacitors in ping-pong. The comparator only compares two held samples, and the logic tracks which capacitor holds the reference.
     - comparator bench with both holds, ±1 mV beyond the threshold at common modes 0.5, 0.9 and 1.3 V; cal_accuracy_mismatch.
   * - R4
     - At -8 dBm, code 15, typical, a p-well held only by its deep n-well capacitance sees its terminal swing by about 0.4 V. The junction then rectifies about 12 µA against 0.3 µA of well current and ΔVB collapses.
     - fails rows
     - Each p-well is coupled by MIM capacitors to both terminals of its diode. ΔVB, junction current and peak forward bias of every well are measured with RF applied.
     - rectifier_rf at codes 0, 8 and 15, -8 dBm, every corner, prints ΔVB, junction current and peak forward bias of every well (codes 0 and 8 added to CI; all sixteen with make rectifier-codes, not yet run). At code 15, tt, the well means sat only 48 to 106 mV above their sources with 209 to 264 nA of the 314 nA well current lost in the junctions, and peak forward bias reached 0.63 V on the odd wells, so the 10% limit is far exceeded and the code range or coupling still has to change (listed in signoff/pending). A run at code 15, tt, with the deep n-well tied hard gave ΔVB of -0.08 to -0.30 V against 0.3 V intended (the note on the deep n-well tie); its rows have not run in sign-off yet and stand in signoff/pending.
   * - R5
     - A DAC return sink on node1 (which dips to about -0.27 V each cycle) or node3 conducts backwards and acts as a code-controlled rectifier.
     - fails rows
     - Sinks only at node2, node4 and vout, two wells each.
     - rectifier_rf prints the net DC current into node2, node4 and vout against one well current.
   * - R6
     - At ss_cold with a 1.6 V rail a plain transmission gate is off between about 0.87 and 1.03 V, so the hold does not track and decisions depend on history.
     - fails rows
     - Low-threshold sample switches that conduct from 0.5 to 1.3 V at a 1.6 V rail.
     - hold bench at ss_cold with a 1.6 V rail. The corner run is a later step.
   * - R7
     - A POR released at 1.45 V and re-asserted at 1.35 V sits below the 1.6 V floor and inside the clock-edge dip.
     - fails rows
     - Release between 1.70 and 1.78 V, re-assertion below 1.45 V.
     - por bench at every corner; rail_low_10dbm.
   * - R8
     - A staircase that ends at code 15 with an asynchronous release makes the first comparison against Vout at 15, so the climb freezes at 8 or 9.
     - fails rows
     - force passes a two-flop synchroniser, and its release restarts at code 8 with two fresh samples.
     - staircase, which releases force 20 ns before a clock edge and judges the second calibration too; logic bench force sequence.
   * - R9
     - With the optimum at code 0, the last step 1 to 0 gains about 1 mV, which the decision error can read as a fall, so the climb stops at 1.
     - fails rows
     - Asymmetric thresholds: toward higher codes only after a clear rise, toward code 0 unless a clear fall. Every bench Vout is a mean over whole RF periods.
     - cal_no_loss_10dbm at every corner; logic bench case with the optimum at 0.
   * - R10
     - At ss_cold the well time constant (1.36 MΩ against about 40 fF) and the output pole leave 20 to 30% of a step at the decision.
     - fails rows
     - Self-timed code load for about 95 ns of settling, minimum p-wells, bias running from the rail ramp on. The residue is to stay below 15% at ss_cold on the extracted well capacitance.
     - staircase and cal_accuracy at ss_cold, bias_startup. The extracted check is a later step.
   * - R11
     - 27 RF transients, the longest 3.7 µs, with the logic on transistors in start-up runs, would take CI past 45 minutes.
     - risk
     - Logic on transistors only in powerup and rail_current. harvest and staircase run it in co-simulation behind kit-cell drivers.
     - CPU time printed by every RF bench; CI wall time in the README.
   * - C1
     - A gentle monotonic rise of 5.5 mV a code, below the 7 mV threshold, makes a climb that compares each code with the last one walk down to code 0 and freeze there.
     - fails rows
     - The climb keeps the best sample as its reference and compares each new code with it, so small rises add up. Upward it tries two codes past the reference before it turns.
     - logic bench case with a 5.5 mV a code rise. The same rule toward code 0 still moves the reference one code at a time, so a gentle fall toward 0 can still cost more than 2%; this stays open in signoff/pending.
   * - C2
     - Calibration runs with the strong start-up section connected, and normal use without it. Read after freeze, calibrated Vout gains about 40% at any code, so the rows judge two different RF states.
     - fails rows
     - The staircase forces its 16 codes after the first freeze with done held high, and takes code 0, the maximum and the calibrated Vout from that one state.
     - staircase.
   * - C3
     - A powerup run that ends 300 ns after done can pass while the keep-alive section lets the rail slide toward the POR threshold.
     - fails rows
     - powerup runs 1.5 µs past the start-up budget and prints the rail's slope over its last 0.5 µs.
     - powerup (rail_slope_mv_us); the startup block bench holds the frozen load at 1.6 V.

Review of the first cut
-----------------------

The first cut was read as netlists, benches and logic, and measured in short runs on the schematic at tt unless a corner is named. No whole-macro figure existed yet. Rows R12 to R21 come from that reading, R22 to R26 from a recomputation of the revised budgets by hand, and R27 and R28 from direct runs of the rectifier alone behind the benches' source at -8 dBm.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The kit's p-well to deep n-well and substrate to deep n-well junction models carry a series resistance of 900e-12, which gives each of the twelve junctions an internal node. The whole macro took about 13 Newton iterations a point and 1.9 CPU s a simulated ns, and stopped with "timestep too small" on a p-well at ss_cold, ff_hot and -5 dBm.
     - blocks
     - circuits/rectifier.spice holds copies of the two junction subcircuits with rs = 0 and fcs = 0.9 and nothing else changed, the simulations use KLU and a 20 ps maximum step, and whole-macro runs start from zero charge with uic. The kit's own terminal current is not resolved by the solver below about 0.7 V forward (it reads exactly zero), so the copies are compared with the kit on each device's internal junction current and capacitance.
     - tests/unit/junction_copy.sh at tt, ss and ff: junction current at every bias, capacitance below 0.25 V and the copy's terminal current within 0.5% of the kit (passes). The copies also set fcs = 0.9, because ngspice stops at half of php with the kit's model as well (the note on the junction stall). A 400 ns run of the first-cut whole macro at tt, -8 dBm, took 73 CPU s (0.18 CPU s a simulated ns) with no stop; a whole harvest run of the present macro takes about 10 CPU minutes.
   * - R13
     - At -10 dBm, tt, with both rectifiers on the pad, 61 to 65% of the available power is lost in the inductor and the start-up rectifier gives 1.4 µA into a held 1.8 V rail against a calibrating load of 6 µA.
     - blocks
     - A rail budget of 0.5 µA below release and 5.5 µA while calibrating; a start-up rectifier with a strong section that done disconnects and a keep-alive section; one series inductance for the whole macro; a lower input Q.
     - startup bench through the real source with the main rectifier on the pad: with the calibrating load at -10 dBm the rail reached 1.40, 1.03 and 1.69 V at tt, ss_cold and ff_hot (startup_rail_10dbm, missed). fsm_gates prints the climbing current of the kit-cell logic (2.51 µA at tt in a block run, after the logic was cut to five flip-flops clocked in a steady step). doc/rf-power-split.md gives the pad impedance and the power split, for the chain as it then stood without well junctions. With its junctions in (diodes paired on the even nodes), the start-up rectifier gives about 1.5 µA into 1.75 V at -8 dBm, tt, in held-rail probes, and the series inductance is 18 nH. The split into strong and keep-alive sections is not built, for the reason in the note on the strong section.
   * - R14
     - The POR released by delay, not by threshold: 1.699 V (tt) and 1.658 V (ff_hot) on a 2 mV/µs ramp against DC trips of 1.677 and 1.643 V, 1.785 to 1.793 V on 0.1 to 20 µs ramps, and no re-assertion at ff_hot.
     - fails rows
     - A trip defined in DC and a comparator that is fast against the ramp.
     - por bench with 0.1, 2, 20 and 200 µs ramps, an exponential settle and a slow fall, every corner: release at 1.81 to 1.94 V on the faster ramps and 1.80 V at ss_cold on the exponential approach (missed); re-assertion at 1.34 to 1.39 V and 0.13 µA at most (met). A reference from PNP branches held the DC trip within 1.738 to 1.752 V over corners but needed 1 to 4 µs to settle from zero, so it was not kept.
   * - R15
     - The well-bias reference was PTAT: ibias 13.4, 22.0 and 35.7 nA at ss_cold, tt and ff_hot, so ΔVB at code 15 was 0.23, 0.33 and 0.46 V.
     - fails rows
     - circuits/bias.spice sets ibias from the threshold difference of a standard and a low-threshold nfet across five well resistors in series, so ΔVB at code 15 depends on a resistor ratio. Every mirror uses one unit device.
     - welldac bench driven by the real bias block (welldac_dvb15): with cascoded unit sources whose reference unit sits at the drain voltage of every well unit, 293.5, 276.6 and 306.5 mV at tt, ss_cold and ff_hot, and 284.5 and 299.8 mV at tt with 1.6 and 1.95 V rails (met, block runs). The cascoded DAC starts slowly: bias_dac_settle and bias_sink_settle read 0.11 to 13.1 µs against 0.3 µs (missed).
   * - R16
     - The DAC's drain switches kick the wells: at tt with the real bias, a step from 7 to 8 leaves +72% of the step at 95 ns and 8 to 7 shows a quarter of its fall.
     - fails rows
     - Code steps without an uncontrolled kick, residue below 15% of the step at the decision.
     - welldac bench residue of every code step, both directions (welldac_residue), with a feed-forward charge from each bit's driver into the wells: 10.5, 13.0 and 20.2% at tt, ss_cold and ff_hot (missed at ff_hot; it was 26, 30 and 24% without the feed-forward).
   * - R17
     - The comparator's input pair has about 134 fF of gate a side against 206 fF holds, so each strobe drops both holds by about 0.19 V, and 1% mismatch makes that 1.9 mV.
     - fails rows
     - A clocked preamp between holds of at most 0.2 pF and the latch, with input devices that work at 0.5 V common mode.
     - comparator and hold benches at every corner, with the clocked preamp and 190 fF holds: zero wrong decisions and a held difference of at most 0.003 mV at tt, ss_cold and ff_hot in block runs (the earlier 1.07 mV came from the bench sampling both holds at once). After the valid path was rebuilt (completion gate and a slow stage, so that valid follows the settled rose), zero wrong decisions and held differences of at most 0.005 mV at every corner; comparator, preamp and holds draw 2.43 µA at 10 MHz at tt (2.21 and 2.89 µA at ss_cold and ff_hot), over the 0.7 µA budget, and 20 direct ngspice mismatch samples (seeds 1 to 20, tt) gave 1.65 mV offset sigma.
   * - R18
     - On the drain side of each diode the junction to the p-well sees about 0.50 V DC at code 15, -8 dBm, and about 0.70 V at the RF peak.
     - risk
     - ΔVB and junction currents under RF at every code and corner; the code range or the coupling changes where a junction passes 10% of its well current.
     - rectifier_rf at code 15, -8 dBm, every corner prints ΔVB, junction current and peak forward bias of every well. Codes 0 and 8 are not run.
   * - R19
     - At zero rail each p-well is clamped about one junction above the rail through its deep n-well junction and the DAC switch drains while Vout rises.
     - risk
     - Ties to the higher of rail and Vout, or the kit's parasitic PNP in the netlist where the path exists.
     - powerup prints each p-well's bias against its source and its level against the rail at 200 ns, as means over 49 RF periods; not yet run to 200 ns with those means (a short tt probe at -8 dBm read the peaks only). The ties are not built.
   * - R20
     - The staircase windows ended 135 ns after each code's clock edge, so 10 to 13 ns of each window belonged to the next code.
     - fails rows
     - Each window ends a few ns before the code change, found from the code bits.
     - staircase bench, whose windows end 3 ns before the load found from bit 0. The staircase now starts with the rail charged (R21); in a 1 µs probe at tt, -10 dBm the rail fell from 1.79 to 1.30 V under the calibrating load, so no staircase has run to its end yet.
   * - R21
     - CI took 71 minutes on 8 cores with no whole-macro figure; a later machine may have 2 cores.
     - blocks
     - Whole-circuit runs stop when the POR has not released in time, and otherwise a fixed time after done. The staircase starts with the rail charged by a bench source that lets go at 300 ns and with the chain near its settled charge, runs forced codes from the release, 16 steps and one calibration, and stops at a reset. rectifier_rf starts the bias and DAC from their own operating point and runs 1 µs.
     - cpu_s printed by every RF bench, tabulated by scripts/cpu_table.py from a sign-off run into the README. The CI run of 3bd7ed3 printed 195 CPU minutes in the runs that report cpu_s (harvest alone 119), plus the block runs and three powerup runs that reached their limit, so CI is over its 180 CPU minute budget. The precharged staircase took 259 CPU s a simulated µs in a tt probe.
   * - R22
     - Twelve flip-flops at 10 MHz and the clock gate draw about 3.3 µA, so the calibrating load is about 5.3 µA, not 4.5 µA.
     - blocks
     - Calibrating budget 5.5 µA, start-up rectifier sized for 5.5 µA at 1.65 V.
     - fsm_gates prints the climbing current of the kit-cell logic: 2.51 µA at tt, 2.07 at ss_cold and 2.98 at ff_hot in block runs, with five flip-flops clocked in a steady climbing step and nine in the others (it was 5.42 µA at tt with ten). powerup has no rail minimum yet, since the rail never releases at -10 dBm.
   * - R23
     - Forcing kept the clock gate open, so the synchronisers clocked about ten flip-flops and the forced code 15 drew about 5.7 µA.
     - fails rows
     - force wakes the clock gate, which closes again a few cycles after force and code_in last changed.
     - tests/fsm/force_tb.sv: synchronisers idle while climbing, force held after freeze, release just before and just after an edge (all pass). rail_current read 2.41 µA at code 15 after the gate had closed, but withholds idd_ua because the well bias read only 0.12 V there.
   * - R24
     - At ss_cold a 55 ns well pole and a 25 ns output pole leave 31% of a step at 95 ns, 37% with a tracking hold on Vout.
     - fails rows
     - A feed-forward charge into each p-well per code step and a clocked preamp with small holds.
     - welldac residue both ways with the feed-forward charge: 13.0% at ss_cold (met) and 20.2% at ff_hot (missed); the clocked preamp and 190 fF holds are built (R17). valid comes up to 29 ns after the strobe at ss_cold, so the settling window there is about 70 ns; the staircase at ss_cold has not checked that.
   * - R25
     - After freeze at -5 dBm the rail sits at the clamp, so a start-up rectifier left on RF sends about 80 µW into the clamp.
     - fails rows
     - done disconnects the strong section; the keep-alive section carries the frozen load.
     - startup bench at 0 dBm: 55 µA into the clamp after done, since nothing is cut off; efficiency_5dbm missed. A strong section whose diodes 3, 5 and 7 done turns off (gate and p-well to vss) was built and measured: at -5 dBm, tt, held rail, it passed no current after done and the main rectifier's power rose from 176 to 181 µW, but its keep-alive section gave only 1.40 µA into 1.75 V at -8 dBm and diode 7 saw about 2.5 V after done, so it was not kept (the note on the strong section).
   * - R26
     - The locked rows at three corners come to about 103 CPU minutes on the schematic, plus about 39 for the kit-cell logic in powerup and 13 for rectifier_rf.
     - risk
     - A CI budget of 180 CPU minutes, with each bench's CPU at each corner recorded.
     - CPU table in the README.
   * - R27
     - The rectifier's operating point without RF is false: chain nodes at 0.22 to 0.33 V where every node must be at zero.
     - fails rows
     - Runs from zero charge use uic. rectifier_rf holds the chain at zero with .ic lines while the bias and DAC take their own operating point.
     - harvest and powerup use uic from zero charge, the staircase uic from a charged rail and chain; rectifier_rf holds chain and p-wells at zero with .ic.
   * - R28
     - Settled Vout and the mean of diode 6's p-well moved by up to 65 mV and 0.17 V with the step and reltol, so the well's state was either bistable or the simulation ill-posed.
     - blocks
     - The settled state of every p-well must be unique, reached from zero charge and the same within 5 mV across solver settings.
     - make rectifier-settings (rectifier_rf at tt, -8 dBm, code 15, table in the README): from p-wells at their sources and 0.4 V above them every setting settles to the same values within 0.1 mV, so the state is unique. Vout moves with the step (1.0203, 0.9909 and 0.9831 V at 20, 10 and 5 ps, 0.9812 V at 2.5 ps), so the benches' 20 ps step is about 39 mV high and does not meet the 5 mV agreement (the note on the rectifier step error). The p-well means moved by 1 to 27 mV.
