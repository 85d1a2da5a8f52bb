# Selector: the stretch sample had about 0.3 ns to resolve

## What failed

The slip flip-flops sampled the asynchronous stretch latch on the pulse of the edge whose half-period the sample sets. At W = 4 and the slow corner that left about 0.3 ns for a sample taken inside its aperture to resolve before the pick had to settle, against about 1 ns for a failure rate under one in ten years. In CI the slow corner also lost captures in the stretch, fraction and word-change cases, with half-periods of 10.8Δ to 12.2Δ.

## Cause

Sampling at the edge put resolution, pick and latch all into the 4Δ between the edge and the next capture.

## Fix

The stretch is now resolved on fixed ring phases. Eight copy flip-flops sample it on the rising edge of each phase. Each path selects, through one pass gate, the copy taken two steps before the cell of its coming edge, and that copy drives the path's rotate selects through two gates. The cell is the other path's target before its own amount, which settles a whole period ahead and is held in a latch from the close before that edge to the close after it, so the copy is the last input to arrive. The depth is decoded into the rotate selects, and each path keeps its amount in a latch that follows it while its own window is open, for the other path's next sum.

Three arrangements were tried before this one. Holding the armed vector while the latches were open delayed the copy select until the previous window had closed, which at W = 4 is after the edge, so the amount reached the latches only 0.6 ns to 1.0 ns after it. Holding the other path's target while the pulse was low failed at the slow corner, where the pulse is low for only about 150 ps at W = 4, so the held target stayed empty. Taking the path records as the latches closed, to gain adder time, failed for the same reason, because `latch_enb` is high for only about 100 ps there.
