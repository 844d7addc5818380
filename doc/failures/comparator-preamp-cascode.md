# Comparator: cascode node moved a held input

## What failed

With a cascode between the preamp's input pair and its output, a held input was 3.9 mV low 35 ns after a decision at 1.3 V common mode (tt), and the loss grew with the input difference of that decision.

## Cause

The node between pair and cascode was pulled down during evaluation and was recharged after the reset only through the cascode in weak inversion. With the tail back at the rail, the pair then conducted in reverse from the tail into that node, and its gate charge followed the node for tens of nanoseconds. The same node was also pumped above the rail when the pair turned on, which kept the cascode off and delayed every decision by several nanoseconds.

## Fix

The cascode is removed. The pair drains are the preamp outputs themselves, precharged to the rail with the tail, so every node of the pair is at the rail during the reset. A held input now returns within 0.04 mV after a decision.
