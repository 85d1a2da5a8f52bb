# Preset tap extrapolated 20 mV off the lock point

## What failed

In the `band_edge` case of the logic bench (band 0 at 449.7 MHz at vmid), the preset tap landed 19.7 mV below the vctrl of 400 MHz, outside the 15 mV that the settling run at ss allows for.

## Cause

The tap came from a straight line through the counts at vmid (0.9 V) and vmid_high (1.0 V). The lock point of that band lies near 0.75 V, so the line was extended 0.15 V beyond its two points, and the bend of the tuning curve over that span moved the estimate by a whole tap.

## Fix

When the first tap lies outside codes 15 to 20, the sequencer counts 1,024 fb edges at that tap as well and interpolates again between it and the nearer of the first two points. The `band_edge` case now lands 0.5 mV from its lock point. Over the 60 random parameter sets of the sweep that found the band edge, the worst tap error fell from 17.9 to 10.2 mV. The third count adds about 45 µs to a cold start that needs it, and the longest lock in that sweep took 256 µs.
