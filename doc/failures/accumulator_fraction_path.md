# Accumulator: next target late at fractional words at the slow corner

## What failed

With the selector bench split into its cases, case c alone at the slow corner (ss, 1.71 V, 125 °C) lost a capture at W = 4.25 and again at W = 4.5. After the pattern 4.04Δ, 3.89Δ, 4.12Δ, 4.90Δ, 4.06Δ a half-period of 11.95Δ followed, and at W = 4.5 one of 12.96Δ. The latch input of the next target (cell 1 after cell 5) rose 0.50 ns after the latches opened and only 0.01 ns before its phase.

## Cause

At a fractional word the target moves on at every edge, so the adder result is on the timed path. A path took the record of the cell that it fired on the pulse of its own edge, and the record then passed a minimum flip-flop, the 5-bit ripple adder, the decoder, the rotation by the other path's amount, the pick and the choose gate. That chain took 1.93 ns from the pulse at this corner, against about 1.7 ns to the setup of the next capture two half-periods later. At W = 4 the target repeats every period, so the adder result never changes and the case ran clean.

## Fix

A path now takes its record as the latches close on its target, from the cell encoded from the latches while the select still shows that path. That is 1Δ to 1.25Δ ahead of the edge at W = 4 and 4.25, and it gives the adder that much more of the output period. The record flip-flops are clocked by `latch_enb` and chosen by the select in place of the turn.
