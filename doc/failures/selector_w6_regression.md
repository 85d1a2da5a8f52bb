# Selector and comparator changes taken out after a fault at W = 6

## What failed

A change that was tried and taken out again, and is not in the project's history, changed the selector and the comparator together: each path held the depth in its own latches, formed its unslipped and its slipped pick a period ahead so that the stretch copy only chose between them, recorded its own pick in place of the armed cell latches, and gained a watchdog that reopened the latches after three rises of φ4 with no pulse; the ring phases carried equal loads and the toggle flip-flop a wider pull-down; and each comparator core's buffered output set the stretch latch directly, with a faster preamplifier. On the selector bench these changes met every selector row at tt except the edge placement, and at ss and ff all but the depth-2 stretch at ss and the placement. Its clean-clone CI run then showed three faults that the selector bench does not reach, so the changes were taken out again and the circuits are those of 137d563.

| Bench, run | Fault |
|---|---|
| droop, ff, W = 6, selector run with a stretch of depth 1 | half-periods of 5, 8, 9, 10 and 11 steps in place of 6 and 7 |
| droop, tt, W = 6, dip run 1 | `stretching` rose at 1.625 ns, during the opening clear, and stayed on into the dip (8-step half-periods before the crossing); a rerun with the dip run's opening release moved to 3.0 ns, after the clear, on a copy of the tree, gave the same |
| droop, ff, W = 4, dip run 2 | the stretch was on before the crossing (6-step half-periods) |
| selector, ff | no figures at the bench's 40-minute time-out: case a's operating point took 1,566 Newton iterations of about 0.6 s each with its 71 `.ic` lines (111 at tt), case d waited for memory behind the droop runs, whose requests had grown to 3 GB and so went first in the memory ledger, and case record had grown to 48 ns |

## Cause

The selector bench runs no word above 5.25 and no stretch at W = 6, so the first fault is in a case that only the droop bench covers. Each change was then run alone on the circuits of 137d563 with `signoff sim signoff/zamfly.toml droop` (schematic):

| Change alone | Run | Result |
|---|---|---|
| Depth held per path and both candidate picks formed ahead | ff, W = 6 | met: 7.63 ns, narrowest half-period 1.86 ns |
| Own-pick record, watchdog, equal phase loads and the toggle pull-down | ff, W = 6 | selector run with a depth-1 stretch gave half-periods of 4, 5 and 9 steps |
| Direct set path and faster preamplifier in the comparator | tt, W = 6 | met: 7.66 ns, no stretch before the crossing |

So the W = 6 fault comes with the pick record, the watchdog or the phase loads, not traced further. The false stretch at start came only with all changes together. The comparator's direct set path alone gave none at tt and W = 6, so it may be a race at start between a core's first decisions and the opening release that the extra phase loads tipped, which has not been checked.

## Figures of the changes, for the next attempt

Selector bench, `signoff sim signoff/zamfly.toml selector` on the tree with the changes (schematic), tt / ss / ff:

| Row | Before (CI run of aa4e2fb) | With the changes |
|---|---|---|
| `selector_stretch_depth1` (at most 5.1) | 5.10 / 5.129 / | 5.023 / 5.035 / 5.022 |
| `selector_stretch_depth2` (at most 6.1) | 6.104 / 6.26 / | 6.012 / 6.132 / met |
| `selector_depth_change` (at most 4.1) | 11.93 / 9.80 / | 4.009 / 4.046 / 4.048 |
| `selector_first_edge_stretch_max` (at most 5.1) | / 5.131 / | 5.038 / 5.034 / 5.032 |
| `selector_resolution` (at least 1 ns) | 0.81 / 0.68 / 0.91 | 1.39 / 1.26 / 1.42 |
| `selector_edge_placement` (at most 8 ps) | 55 / 143 / 116 | 8.96 / 21.3 / 8.49 |
| `selector_fired_record` (at least 1) | 0 | 1 / 1 / 1 |

The edge placement figure with the changes counts edges from each case's first rising edge, since reset holds the tile clock low and the falling edge before it comes from the deck's starting state. In the clean-clone CI run of the changes the lock bench gave at tt and ss: phase error 87.3 and 94.4 ps, model error 11.3 and 15.0%, count error 0, correction 1.00 and 1.04, frequency error 0.018% and 0.032% at W = 4 and 0.006% and 0.027% at W = 5.25, narrowest pulse 1.23 and 1.22 ns, power 6.46 mW at tt. The droop bench gave 6.43 ns at tt, W = 4, 6.54 ns at ss, W = 4, and 7.79 ns at ss, W = 6, with a decision delay of 0.56 ns at tt and 0.72 ns at ss against 0.89 and 1.13 ns.

## Attempts

The change's own notes were lost with it; these are the attempts they recorded:

| Row | Attempts recorded there |
|---|---|
| `selector_depth_change` | 3: the depth in force from the register (11.93 steps at tt), latches on the register's output (5.88), latches on its input (4.06) |
| `selector_resolution` | 3: the copy into the rotate selects (0.81 ns at tt), candidate picks with buffers on the copy's store node (0.99), the same with the copy's outputs buffered (1.40) |
| `selector_fired_record` | 4: a lowest-index encoder (0), the own-pick record with a watchdog (broke the fractions at ss), the record's choice taken from the turn driver, the toggle pull-down |
| `selector_edge_placement` | 3 design changes (a lowest-index record, equal phase loads, the toggle pull-down) and one change of the measurement, which counts edges from the first rising one |
| `selector_stretch_depth2` | 3: the hand-written selector, the candidate picks, the toggle pull-down |
| `stretch_latency` | 3: the held-decision NAND (kept, in 137d563), one preamplifier per core pair, the direct set path with the faster preamplifier |

## Fix

A selector bench case w6 was written, which ran W = 6 into and out of a stretch of depth 1 and then, after a depth write, of depth 2, with rows for the longest and the shortest half-period of each. On the circuits of 137d563 at tt (run sel_base_tt, a shorter deck whose depth-2 window ended before the release) it gave 6.99 and 5.97 steps at depth 1 and 8.08 and 5.92 at depth 2.

The depth latches and the candidate picks were then built again on their own, as described in "Selector: a depth written during a stretch loses a ring period" and "Selector: the stretch sample had about 0.3 ns to resolve". Each run below is `signoff sim signoff/zamfly.toml` at the corner and word given, named by its output folder under `build/` (schematic):

| Run | Bench, corner, word | Result |
|---|---|---|
| sel_new2_tt | selector, tt | `selector_depth_change` met (4.05 steps), the depth-2 stretch 6.12 steps against 6.10 on 137d563, the other rows moved by at most 0.01 step, the narrowest pulse 1.222 against 1.228 ns and the placement 52.7 against 53.7 ps; case w6 6.996 and 5.973 steps at depth 1, 8.080 and 5.917 at depth 2 |
| sel_new2_ss | selector, ss | as on 137d563 but the depth-change row, which prints 4.12 steps and hides a lost capture ("Selector: a depth written during a stretch loses a ring period"); case w6 7.072 and 5.912 steps at depth 1, 8.151 and 5.817 at depth 2, outside the depth-2 rows because a half-period that starts on a rising output edge runs about 0.18 step longer than one on a falling edge at ss |
| sel_new2_ff | selector, ff | every row met but the resolution (0.922 ns), the placement (116.8 ps) and the fired record; case w6 6.999 and 6.041 steps at depth 1, 8.023 and 5.971 at depth 2 |
| droop_new1_tt_w6 | droop, tt, W = 6 | stretch latency 8.07 ns, as before; narrowest half-period 1.86 ns |
| droop_new1_tt_w4 | droop, tt, W = 4 | stretch latency 6.49 ns, as before; narrowest half-period 1.23 ns |
| droop_new1_ff_w6 | droop, ff, W = 6 | stretch latency 7.63 ns, as with this change alone before; narrowest half-period 1.86 ns |
| droop_new1_ff_w4 | droop, ff, W = 4 | stretch latency 6.38 ns, as before; narrowest half-period 1.24 ns |

In every droop run the selector runs with stretches of depth 1 gave only half-periods of W and W + 1 steps (the bench stops on any other), and both dip runs were at W before the crossing (the bench stops on a stretch before it). At ss the droop bench gave 7.30 ns at W = 4 and 8.51 ns at W = 6, as before, with narrowest half-periods of 1.19 and 1.83 ns (runs droop_ss_w4 and droop_ss_w6, with case w6's window fix and three selector cases at a time, which change no circuit).

The pick record, the watchdog and the phase loads were not built again, and need the W = 6 fault traced first. The direct set path was tried again alone with a clear that empties the cores' hold latches, which traced and closed the start race, but the droop bench then stopped at ff, W = 4, in its odd-phase dip run, so it was not kept either ("Stretch latency over 8 ns at the longer words", attempt 3).

In the clean-clone CI run of 6db8033, which held the change, the lock bench's whole-IP run at W = 5.25 at ss gave a frequency error of -16.0% over 8 output cycles, against 0.025% and a correction of 0.95 in the clean-clone CI run of aa4e2fb, which has the same selector, and the correction was 0.79. -16.0% is exactly 5.25 against 6.25 steps, so the selector slipped by one step at every half-period there. In that run the deck holds `clear` and `release` low and the depth inputs at 00, and the comparator's stretch latch leaves the operating point set ("Droop bench: no stretch from the first dip at ff"), so `stretching` is likely high throughout and only the depth keeps the slip off; the run saves no `stretching` waveform, so this was read from the deck and not seen. At W = 4 at ss (-0.026%) and at tt and ff at both words the frequency rows were met. The cause was not traced. The depth latches and candidate picks were taken out again, with case w6 and the row `selector_depth_write`, and the selector is that of 137d563.
