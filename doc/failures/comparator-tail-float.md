# Comparator: offset with the tail left off the rail

## What failed

To save the charge of the tail precharge and of the compensation capacitors, the tail was left without a precharge device, so that it rested near its operating point between strobes. The comparator bench at tt then gave thresholds of -14.7 and +20.0 mV at 0.5 V common mode (17.3 mV offset) and 16.7 mV of offset at 0.9 V, with two wrong decisions. Without the compensation capacitors the inputs also dropped by 59 mV at the decision.

## Cause

With no device holding it, the tail is charged back after each decision only through the input pair in weak inversion, and its level at the next strobe depends on the previous decision and on which input tracked last. The pair's gate charge then differs between the held input and the freshly sampled one, which is the drift described in "Comparator: held input drifts between decisions".

## Fix

The tail is precharged to the rail again, and the compensation capacitors stay. The charge they cost remains the largest part of the comparator's rail current.
