# Stretch latency over 8 ns at the longer words

## What failed

With the delays measured at tt, the latency sweep gave 7.18 ns at W = 4 and 8.43 ns at W = 6, and every word from 5.25 up was over the 8 ns limit. The transistor runs at W = 4 gave 6.81 ns at the worst crossing.

## Cause

Three delays are well over the plan's latency budget, which allowed 0.5 ns for the decision and the stretch latch and 0.2 ns for the toggle and output buffer.

| Delay at tt | Measured | Where |
|---|---|---|
| Sample (ring node edge) to `stretching` | 1.015 ns | phase buffer and core regeneration, 0.51 ns to the core's buffered output, then 0.45 ns through the four-input OR, the set gate, the latch and its two output inverters |
| Aperture, from the crossing to the last sample that misses it | 0.48 ns | the core samples about a buffer and a regeneration after the node edge, and the sense divider and preamplifier lag behind a 10 mV/ns dip |
| Ring node edge to the output edge | 1.08 to 1.11 ns | phase buffer, phase cell, toggle and the output buffer into 1 pF, all in the selector |

## Fix

Attempt 1: the stretch latch is set by a four-input NAND of the cores' held decisions (`held_b`), taken ahead of each core's output buffers and the OR tree, so the set path is four gates shorter. The decision delay at tt fell from 1.015 ns to 0.886 ns, and the sweep at tt now gives 6.90 ns at W = 4 and 8.15 ns at W = 6.

Attempt 2, not kept: one preamplifier for each pair of cores, which halves the load on each preamplifier output. The aperture stayed at 0.462 to 0.478 ns against 0.463 to 0.480 ns, so that load does not set the lag, and the second preamplifier was removed.

At ss and W = 6 the transistor runs at the sweep's two worst crossing times gave 8.51 ns and 8.25 ns, against 8.56 ns and 8.25 ns from the sweep, whose worst is 8.64 ns. There the decision delay is 1.13 ns and the clock-to-pulse delay 1.42 ns.

The row stays open at W = 6. The comparator's share, from the crossing to `stretching`, is up to 2.0 ns against the 1.1 ns that the plan gives it with four cores, and the selector's clock-to-pulse delay is the largest single term outside the comparator.
