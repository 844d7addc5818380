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
     - rectifier_rf prints ΔVB, junction current and peak forward bias of every well. A run at code 15, tt, with the deep n-well tied hard gave ΔVB of -0.08 to -0.30 V against 0.3 V intended (the note on the deep n-well tie); its rows have not run in sign-off yet and stand in signoff/pending.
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
