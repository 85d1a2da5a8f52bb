# VCO bench: run time over 3 minutes a corner

## What failed

The `vco` bench should take under 3 minutes a corner. On a machine with a load of 8 to 9 it took 9.9 minutes of wall time (507 s of CPU) at tt and 10.4 minutes (569 s of CPU) at ff. It ran 72 tuning points of 24 ns, 32 start cases of 50 ns and one power run of 40 ns, one after the other in one ngspice process.

## Cause

The transients take the time. The operating point of the held ring costs about 12 Newton iterations against 2,800 for the 24 ns transient that follows it, and the transient takes 66 to 125 time points a ring cycle, set by the truncation error rather than by the 50 ps step limit.

The tuning runs cannot be shortened. After the release the frequency settles with a time constant of 2 to 5 ns, most likely through the ring's starve bias (vbp and vbn, each on a 10 µm by 10 µm MIM capacitor), whose level in the held operating point is not its running level. Runs of 60 ns, with the last 30 ns as the reference, gave these times for the period to come within 0.1% and these errors of the bench's 7 to 24 ns window:

| Corner | Band, vctrl | Settled to 0.1% | Error of the 7 to 24 ns window |
|---|---|---|---|
| tt | 0, 0.5 V | 17.5 ns | +0.27% |
| tt | 7, 1.3 V | 7.5 ns | +0.005% |
| ss | 0, 0.5 V | 21.6 ns | +0.62% |
| ss | 0, 1.3 V | 16.3 ns | +0.23% |
| ff | 0, 0.5 V | 17.3 ns | +0.15% |
| ff | 7, 1.3 V | 6.9 ns | +0.007% |

A window of 4 to 14 ns was off by up to 0.7%. Each single period also scatters by about 0.05% from the time step, so a window needs several cycles as well.

The start cases cannot be shortened either. At tt, ss and ff the slowest start (all-zero state, band 0, vctrl 0.5 V) ran within 1% of its final period by 12.3 ns. At ss, -40 °C and 1.71 V the first edge came at 14.7 ns and the period was within 1% only after 25.2 ns, so the window from 32 ns has 7 ns of margin there.

## Fix

The loop model needs only the tuning curves, so the block parameter run sets `curves_only`, and the deck then stops after the curves, the gains and `vctrl_400`. At tt the curves alone took 241 s of CPU against 447 s for the whole deck run the same way, with every tuning figure identical, so the ring's share of every model and lock run is halved. The bench's own run at every corner is unchanged and still runs every start case and the power run.

The bench is still over 3 minutes a corner. Shorter tuning runs would need a start state closer to the running one, such as the starve bias held at its running level, which is not known before the run.
