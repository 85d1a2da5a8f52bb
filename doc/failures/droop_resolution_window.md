# Droop bench resolution credited to the wrong request

## What failed

At tt and W = 4 the selector runs gave resolution bounds that crossed over, 0.355 to -0.894 ns on even phases and 0.042 to -0.582 ns on odd phases, and the bench reported that no edge took the request at 16.445 ns. The bench then used the lower bounds as the resolution times. The odd-phase dip run, planned from them, crossed 618 ps away from its planned point. With KLU as the solver the same run failed, because its lead-in slipped an even number of edges.

## Cause

A slipped edge is credited to the last request that rose no more than 1 ns after the edge. With the comparator's decision at 0.886 ns, two requests sat 2.5 ns apart, and the edge at 18.05 ns took the first of them 1.6 ns after it rose. That edge was also within 1 ns of the rise of the second request, so it was credited to the second, which gave a negative bound, and the first request was counted as taken by no edge.

## Fix

The window is now 0.5 ns. The same waveforms then give 0.355 to 0.980 ns on even phases and 0.669 to 1.292 ns on odd phases. A test with an edge that takes its request late, just before the next request rises, covers the case.
