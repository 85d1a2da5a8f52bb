# Pump code from the chord of the first two points

## What failed

In the `low_lock` case of the logic bench, the ring's tuning curve steepens with vctrl and the lock point lies near 0.73 V, where Kvco is 250 MHz/V against 338 MHz/V over the chord of codes 14 and 18. With the pump code taken from that chord, the sequencer chose 13 µA, and Icp·Kvco at the lock point was 72% of 4,500 µA·MHz/V, outside the 15% that the bench allows.

## Cause

The pump code was set from the first two counts, before the third count near the lock point was made. The chord measures the gain between 0.9 and 0.995 V, not where the loop will run.

## Fix

Every interpolation pass now sets the pump code from the slope of the segment that it interpolates on, so after a third count the gain comes from that tap and the nearer first point. `low_lock` now gets 17 µA and Icp·Kvco at 95%. The bench checks the gain against Kvco at the lock point, taken over one tap, in every cold start.
