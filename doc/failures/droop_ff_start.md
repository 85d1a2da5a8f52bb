# Droop bench: no stretch from the first dip at ff

## What failed

In the clean-clone CI run the droop bench stopped at ff, at W = 4 and at W = 6, with "the dip crossing at 5.614 ns set no stretch". Rows `pulse_in_droop` and `stretch_latency` got no value at ff.

## Cause

The comparator cores come out of the operating point with their trip outputs high. At ff they fall only at 0.85 ns (core c), 1.47 ns (a), 2.10 ns (d) and 2.71 ns (b). The bench's opening clear and release pulses start at 1.0 ns and the release ends at 2.0 ns, while cores b and d still trip. A trip wins over a release (row `release_keeps_stretch`), so `stretching` stayed high from time 0 to 10.87 ns, through the first dip, and that dip could not set it. At tt and ss the cores clear before the release ends.

## Fix

The comparator run's opening release now starts at 3.0 ns, after the clear has ended, and every dip stays where it was. With `signoff sim signoff/zamfly.toml droop` the bench then gave 1.24 ns and 6.38 ns at ff, W = 4, and 1.86 ns and 7.63 ns at ff, W = 6. At tt (W = 4 and 6) and ss (W = 4) it gave the same figures as the clean-clone CI run. ss at W = 6 was not run again.

## Start with the direct set path

When the stretch latch was set straight from the cores' decisions, with the release blocked by a held trip, the start was traced again from the comparator run's waveforms. At every corner the stretch latch leaves the operating point set (1.80 V at tt, 1.71 V at ss, 1.89 V at ff). At ff every core's hold latch also leaves it holding a trip, and at tt the trip outputs sit at 0.18 V. Core c clears itself with its first decision at about 0.9 ns. Cores d and b are first clocked only at 1.8 and 2.4 ns, so a trip held from power-up would have raced core b's first decision against the end of the dip runs' opening release (1.0 to 3.1 ns), and a slow decision would have left the latch set into the first dip.

In that cut a clear emptied every core's hold latch. While `clear` was high a core showed a trip only during its own decision, so a trip in a clear still set `trip_seen`, and the next decision after the clear held it again. In the comparator run at ff the clear empties cores a, b and d at 1.18 ns. No decision before the first dip is a trip, and the release resets the latch. With `signoff sim signoff/zamfly.toml droop` (schematic) `stretching` fell in the dip runs at 2.02 ns at tt (W = 6) and at 2.35 and 2.55 ns at ss (W = 6), before the release ends, and it stayed low until the dip. The latch took 0.6 to 1.0 ns from the release to the fall of `stretching`, which leaves about 0.5 ns of margin at ss. In the dip runs at ff, W = 4, no stretch came before a crossing. The cut was not kept (see "Stretch latency over 8 ns at the longer words", attempt 3).
