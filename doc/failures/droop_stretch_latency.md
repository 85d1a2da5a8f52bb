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

Attempt 2 left the row open at W = 6. The comparator's share, from the crossing to `stretching`, was up to 2.0 ns against the 1.1 ns that the plan gives it with four cores, and the selector's clock-to-pulse delay is the largest single term outside the comparator.

Attempt 3, not kept: the stretch latch was set straight from each core's buffered decision (`y_b`), ahead of the core's hold latch. A set pulled the latch's set node low through two nmos in series (the decision and `trim_mode_b`), and `stretching` was one inverter from that node. The path from a core's regeneration to `stretching` was three gates, where it had been seven (the hold latch, the four-input NAND, the set gate, the two latch gates and two inverters). The held decisions still formed `trip`, and a core that held a trip kept `release` from reaching the latch, so a trip still won over release. The latch is held reset during trim as before. The decision buffers on `x` and `y` are equal and a little wider, and `x_b` carries a copy of the latch's set input as a load, so both sides of each core stay loaded alike. The preamplifier runs at twice its current on loads of half the value and an input pair of twice the width, so its gain is unchanged and its outputs settle twice as fast. This adds about 70 µW. A clear also emptied the cores' hold latches (see "Droop bench: no stretch from the first dip at ff", section "Start with the direct set path").

The sweep is a staircase in the decision delay. At W = 6 the first late edge moves a whole two phase steps earlier only when the decision plus the resolution time crosses a sample step, so a cut in the decision delay that does not cross one gives nothing. With the resolution bounds that the bench found on the circuit of 137d563 at ss, W = 6 (even phases 0.733 to 1.356 ns, odd 0.420 to 1.044 ns), the sweep falls from 8.64 ns to 8.02 ns once the decision delay is 0.83 ns or less, and it stays at 8.02 ns down to 0.3 ns.

The latch's reset went through a stack of four pmos of 1.26 µm and one of 1.68 µm. From the middle of the release's rise to the fall of `stretching` it took 0.44 to 0.48 ns at ff, 0.61 to 0.64 ns at tt and 0.85 to 0.99 ns at ss, against 0.37 to 0.41 ns at ss on the circuit of 137d563. A second cut with that stack and the devices above it at 2.52 µm, and the release's nmos at 1.26 µm, gave 0.30 to 0.33 ns at ff, but its wider set pmos load every decision, and it missed the row at ss, W = 6 (8.05 ns), so it was not kept. Both cuts stop at ff, W = 4, in the odd-phase dip run, for a cause that is not the release (see "Droop bench: odd-phase dip run stopped at ff, W = 4").

Figures from `signoff sim signoff/zamfly.toml droop` (schematic). The figures in brackets come from the circuit of 137d563, at tt from attempt 1 and at ss from a run at W = 6 that was stopped after its sweep.

| Circuit, corner, word | Decision delay | Aperture | Sweep | `stretch_latency` (runs 1 and 2) | Narrowest half-period |
|---|---|---|---|---|---|
| first cut, tt, W = 6 | 0.530 ns (0.886) | 0.357 to 0.463 ns | 7.77 ns | 7.66 ns (7.66, 7.07) | 1.859 ns |
| first cut, ss, W = 6 | 0.735 ns (1.131) | 0.084 to 0.180 ns (0.278 to 0.375) | 8.13 ns | 7.69 ns (6.14, 7.69) | 1.835 ns |
| first cut, ff, W = 4 | 0.445 ns | 0.560 to 0.530 ns | 5.43 ns | stopped in dip run 1 | |
| second cut, ff, W = 4 | 0.463 ns | 0.560 to 0.531 ns | 5.43 ns | stopped in dip run 1 | |
| second cut, ss, W = 6 | 0.758 ns | 0.084 to 0.180 ns | 8.13 ns | 8.05 ns (8.05, 7.69) | 1.835 ns |

The aperture moves mostly with the trip after trim, because a trip that comes 1 mV early reaches the sample 0.1 ns sooner on the 10 mV/ns dip. The sweep at ss, W = 6, stays over 8 ns because the odd-phase resolution time in it is the middle of wide bounds (0.816 to 1.441 ns), while its odd-phase transistor run took the stretch an edge earlier (6.14 ns). The model figure is not a locked row. Neither cut was run at tt or ss, W = 4, or at ff, W = 6.

With the cut the comparator bench gave a trip after trim of 47.21 mV at tt (codes 15), 44.36 mV at ss (codes 15) and 52.76 mV at ff (codes 16), with the four cores within 1.1 mV of each other at every corner and no stretch during the trim, for both cuts. Over the 20 mismatch samples at tt the first cut gave 46.92 to 50.61 mV, against 46.37 to 50.91 mV before. The `comparator_cases` bench at tt gives `seen_after_clear` 1 and `stretch_in_release` 1 for both cuts, with the stretch 1.05 ns after a plain crossing and 0.88 ns after one during a release (1.08 and 0.92 ns in the second cut). With the fault `comparator_inputs_swapped` applied to a copy, the comparator bench at tt misses `trip` at 0 mV.

The cut was taken out again, and the comparator is that of 137d563, because the droop bench stopped at ff, W = 4, and a row without a value fails the sign-off. The row stays open at W = 6 with the figures of attempt 2's circuit (8.07 ns at tt, 8.51 ns at ss). The cut can come back once the lead-in of the odd-phase dip run at ff is traced.
