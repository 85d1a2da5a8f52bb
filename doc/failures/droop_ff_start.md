# Droop bench: no stretch from the first dip at ff

## What failed

In the clean-clone CI run the droop bench stopped at ff, at W = 4 and at W = 6, with "the dip crossing at 5.614 ns set no stretch". Rows `pulse_in_droop` and `stretch_latency` got no value at ff.

## Cause

The comparator cores come out of the operating point with their trip outputs high. At ff they fall only at 0.85 ns (core c), 1.47 ns (a), 2.10 ns (d) and 2.71 ns (b). The bench's opening clear and release pulses start at 1.0 ns and the release ends at 2.0 ns, while cores b and d still trip. A trip wins over a release (row `release_keeps_stretch`), so `stretching` stayed high from time 0 to 10.87 ns, through the first dip, and that dip could not set it. At tt and ss the cores clear before the release ends.

## Fix

The comparator run's opening release now starts at 3.0 ns, after the clear has ended, and every dip stays where it was. With `signoff sim signoff/zamfly.toml droop` the bench then gave 1.24 ns and 6.38 ns at ff, W = 4, and 1.86 ns and 7.63 ns at ff, W = 6. At tt (W = 4 and 6) and ss (W = 4) it gave the same figures as the clean-clone CI run. ss at W = 6 was not run again.
