# Droop bench: run time over 15 minutes a word

## What failed

The droop bench should take under 15 minutes a word at the slow corner on a loaded machine. At the typical corner W = 4 took 39 minutes of wall time and 65 minutes of CPU with two simulations at a time, and after the changes below W = 6 took 37 minutes at the slow corner.

## Cause

The bench runs in three steps, each waiting for the one before: a comparator run with eight short dips (about 100 ns of the comparator alone), two selector runs of stretch requests on the comparator's sample grid (40 to 50 ns each), and the two transistor runs at the sweep's worst crossing times (35 to 60 ns of comparator and selector). The comparator and selector hold about 3,500 kit devices, and on a machine with other simulations beside them each nanosecond of the last two steps costs 12 to 20 s of CPU. A run at odd phases also needs a first stretch of depth 1 and a word load before its dip.

## Fix

The reset is released one ring period after the start instead of three, the dip returns at twice its falling slope, and the runs stop four half-periods after the release. The bench keeps its three steps, because the selector runs need the comparator's decision delay and the dip runs need the sweep. It has an 80-minute time-out, and its time at each corner is recorded with its figures.

Those changes still left it over 15 minutes a word. A profile of a selector run then showed about 70% of its time in the default solver's walks along its element lists, against about 20% in the device models, so every deck now solves with KLU. The bench logs each run's time points, simulated time and wall time. The table gives the runs at tt and W = 4 with a load of 7 to 9 on the 8 cores, before and after.

| Run | Simulated | Time points | Default solver | KLU |
|---|---|---|---|---|
| Comparator | 100.1 ns | 4,996 | 7.6 min | 2.9 to 3.4 min |
| Selector, two side by side | 38.2 and 34.4 ns | 1,954 and 1,746 | 16.2 min | 4.5 min |
| Dips, two side by side | 33.4 to 45.9 ns | 1,554 to 2,260 | 23.2 min | 6.8 min |
| Whole bench | | | 47 min, 72 CPU-minutes | 14.3 min, 23 CPU-minutes |

On the same decks the two solvers agree on the decision and aperture within 0.1 ps, on the resolution bounds and clock-to-pulse delays to the printed 1 ps, and on the even-phase dip's latency (5.871 and 5.870 ns) and narrowest half-period (1.228 ns). The time step, tolerances and stimulus are unchanged.

At ss and W = 6 with KLU the bench took 14.1 minutes and 23 CPU-minutes (comparator 2.3, selector 5.2, dips 6.5 minutes), with the load falling from 7 to 3 during the run, against 37 minutes with the default solver. Every figure that it printed was within 1 ps of that earlier run: 8.514 ns stretch latency, 8.642 ns from the sweep, 1.833 ns narrowest half-period.
