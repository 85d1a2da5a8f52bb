# Selector: a depth written during a stretch loses a ring period

## What failed

In case e of the selector bench (W = 4, the stretch on, the depth written from 2 to 0) the typical corner ran 6.10Δ, 11.93Δ and then 4.03Δ, 3.96Δ. One capture was lost at the change, so the tile clock skipped a whole ring period. Before and after the change the half-periods were right, so the paths stayed one half-period apart.

## Cause

The rotate selects are formed from the selected stretch copy and the depth in force. The depth register loads on the pulse of the load edge, so at that edge the depth changes while the latches are open, about 0.3 ns after the pulse, and the pick moves from the cell two steps on back to the cell four steps after the edge. At W = 4 that cell's phase comes 1.25 ns after the edge, and the late move armed it too late. The plan's rule that a new depth changes only the amounts captured after the load edge no longer holds in this arrangement, because the amount is not captured at an edge.

## Fix

None yet. The depth should be held with the target that selects the copy, in the same latch that follows it while the select shows the other path, so that a new depth reaches the rotate selects only before a window opens.
