# cal_fsm rail current window opened before freeze

## What failed

The first runs of benches/fsm_gates.sp reported 0.88 µA of rail current after freeze for the gate-level netlist at tt, about six times the 0.15 µA that the architecture budgets for the gated logic and its clock input.

## Cause

The logic froze at 0.953 µs, just after the averaging window opened at 0.95 µs, so the window held the last calibrating cycle with all of its clocked cells. Once frozen, the gated logic draws 0.075 µA at tt with the clock running.

## Fix

The clock and the reset release were moved earlier so that the logic freezes at 0.92 µs, the window runs from 0.99 to 1.99 µs, and the deck prints idd_gate_ua and idd_cosim_ua only when the freeze time lies before the window.
