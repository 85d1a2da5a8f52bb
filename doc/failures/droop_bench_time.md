# Droop bench: run time over 15 minutes a word

## What failed

The droop bench should take under 15 minutes a word at the slow corner on a loaded machine. At the typical corner W = 4 took 39 minutes of wall time and 65 minutes of CPU with two simulations at a time, and after the changes below W = 6 took 37 minutes at the slow corner.

## Cause

The bench runs in three steps, each waiting for the one before: a comparator run with eight short dips (about 100 ns of the comparator alone), two selector runs of stretch requests on the comparator's sample grid (40 to 50 ns each), and the two transistor runs at the sweep's worst crossing times (35 to 60 ns of comparator and selector). The comparator and selector hold about 3,500 kit devices, and on a machine with other simulations beside them each nanosecond of the last two steps costs 12 to 20 s of CPU. A run at odd phases also needs a first stretch of depth 1 and a word load before its dip.

## Fix

The reset is released one ring period after the start instead of three, the dip returns at twice its falling slope, and the runs stop four half-periods after the release. The bench keeps its three steps, because the selector runs need the comparator's decision delay and the dip runs need the sweep. It has an 80-minute time-out, and its time at each corner is recorded with its figures. It is still over 15 minutes a word.
