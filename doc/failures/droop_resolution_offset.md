# Droop bench stretch tests off the sample grid

## What failed

At tt and W = 4 the latency sweep named a crossing 0.82 ns after an edge on even phases as the worst, at 7.14 ns. The transistor run at that crossing gave 5.89 ns, one half-period shorter, because the edge before the one the model expected took the stretch. The other crossing, on odd phases, agreed within 20 ps.

## Cause

The selector runs place each stretch request where a comparator sample a whole number of steps before an edge would start a stretch, so that each test answers exactly the question the sweep asks. The request reaches `stretching` through the stretch latch's two output inverters, which added 119 ps. Every test therefore rose 119 ps after its grid point, and the even-phase bounds (0.731 to 1.355 ns) held a grid point at 0.86 ns that no test had decided. The sweep took the middle of the bounds and put that grid point on the wrong side.

## Fix

The comparator run now also times the request drive (source to `stretching`) and the selector runs start each request that much earlier. The tests then sit on the grid, and no grid point falls inside a bound.
