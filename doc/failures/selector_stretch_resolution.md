# Selector: the stretch sample had about 0.3 ns to resolve

## What failed

The slip flip-flops sampled the asynchronous stretch latch on the pulse of the edge whose half-period the sample sets. At W = 4 and the slow corner that left about 0.3 ns for a sample taken inside its aperture to resolve before the pick had to settle, against about 1 ns for a failure rate under one in ten years. In CI the slow corner also lost captures in the stretch, fraction and word-change cases, with half-periods of 10.8Δ to 12.2Δ.

## Cause

Sampling at the edge put resolution, pick and latch all into the 4Δ between the edge and the next capture.

## Fix

The stretch is now resolved on fixed ring phases. Eight copy flip-flops sample it on the rising edge of each phase. Each path selects, through one pass gate, the copy taken two steps before the cell of its coming edge, and that copy drives the path's rotate selects through two gates. The cell is the other path's target before its own amount, which settles a whole period ahead and is held in a latch from the close before that edge to the close after it, so the copy is the last input to arrive. The depth is decoded into the rotate selects, and each path keeps its amount in a latch that follows it while its own window is open, for the other path's next sum.

Three arrangements were tried before this one. Holding the armed vector while the latches were open delayed the copy select until the previous window had closed, which at W = 4 is after the edge, so the amount reached the latches only 0.6 ns to 1.0 ns after it. Holding the other path's target while the pulse was low failed at the slow corner, where the pulse is low for only about 150 ps at W = 4, so the held target stayed empty. Taking the path records as the latches closed, to gain adder time, failed for the same reason, because `latch_enb` is high for only about 100 ps there.

## Candidate picks, tried and taken out

Each path formed both of its picks a period ahead: the unslipped pick is its target with the other path's kept slip added, and the slipped pick is the same vector rotated by the path's held depth. The selected copy only chose between the two at the pick gates. Each copy flop drove a pair of inverters, so its regenerating store no longer carried the pass gates and the select node behind them, and each select node drove one x8 inverter into the eight pick gates (one pass gate and one inverter in place of a pass gate, a NAND or NOR and an x8 inverter into 24 inputs).

The row did not move: 0.811 ns at tt before and after (runs sel_base_tt and sel_new1_tt), 0.649 ns at ss and 0.922 ns at ff (runs sel_new1_ss and sel_new1_ff, against 0.68 and 0.91 ns in the CI run of aa4e2fb). The bench's figure then read the two pick selects of the path where it read the three rotate selects, and is otherwise unchanged. The figure is not set by the copy's path. At every edge that the measurement takes at tt (all in case b) the pick selects settle 1.46 to 2.22 ns before the close, while the mux still shows the other path. The first latch input that moves after them is moved by the select turning to the path, 0.57 to 0.70 ns later, and the measurement subtracts the median of those waits (about 0.65 ns) as if it were the delay from the pick selects to a latch input. So the figure is the close less the turn of the select, which the copy path cannot change, and it was the same quantity before the change (0.8105 against 0.8107 ns at tt).

The measurement's own description takes the delay only where the mux already showed the path, but no edge of these cases has one, because the picks settle before the select turns. The delay from a pick select to a latch input with the path shown (one pick gate and one choose gate) must be observed some other way, for example by saving the pick lines, before the measurement can be corrected. The circuit change does show in the raw times. At the worst edge of case b the time from the last move of the path's selects to the close grew from 1.13 ns (rotate selects, run sel_base_tt) to 1.46 ns at tt (pick selects, run sel_new1_tt), and it is 1.50 ns at ff (run sel_new1_ff). The copy reached the pick selects 0.17 to 0.25 ns after it changes, against 0.31 ns to the rotate selects before, and the unloaded copy flop changed about 0.24 ns sooner after the same ring edge. The time left is those times less the pick and choose gates' delay, which is not measured.

The candidate picks were taken out with the depth latches, after the lock bench's run at W = 5.25 at ss slipped a step at every half-period ("Selector: a depth written during a stretch loses a ring period", attempt 4). Fix: none yet.
