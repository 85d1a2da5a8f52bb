# Lock bench: run time over 30 minutes a corner

## What failed

The lock bench should take under 30 minutes a corner on a loaded machine. A clean-clone CI run took 70 to 87 minutes a corner, and a later run at tt stopped at its 75-minute time-out before the in-lock runs were done.

## Cause

The settling run of the PLL was a fixed 4 µs transient of 35 to 50 minutes, although its worst phase error over the last 20 cycles fell under 100 ps after about 60 cycles at tt and 45 at ss. The in-lock part ran the whole IP four times: two 35 ns start runs to find the phase 4 edge and to trim vctrl with the selector running, then a W = 4 run of 285 ns and a W = 5.25 run of 245 ns, about 600 ns in all. The whole IP costs 7 to 10 s of CPU for each nanosecond on a loaded machine, against about 0.75 s for the PLL, and its start runs are the slowest part because of the operating point and the ring's first cycles.

## Fix

The settling run is paused in ngspice's pipe mode every 10 reference cycles from cycle 40, which the model comparison needs, and ends at the first pause where the worst phase error of the last 20 cycles is under 100 ps, half the lock rows' bound. It never runs past 4 µs. The bench prints the rule and the error at each pause.

The in-lock runs start from PLL start runs of 35 ns, which trim vctrl until the ring runs within 0.1% of 400 MHz and give the divider's first edge and the phase 4 edge for rstb. The PLL carries the measured load of the phase mux, and its ring runs within 0.05% of the whole IP's at the same vctrl. The W = 4 run steps the reference at the last edge of its ten-cycle window and ends after the next cycle's charge (242 ns). The W = 5.25 run measures two reference cycles, six whole fractional patterns, and ends 2 ns later (65 ns). The W = 4 run goes beside the settling run, and the W = 5.25 run follows the settling run and starts from its settled vctrl, so that two simulations run at once. Started from the trim instead, the W = 5.25 run at ss read -0.097% against the 0.1% row, because the trim lands up to 1.2 mV under the lock point and two cycles are too short for the loop to pull that out.

| Run at tt, loaded machine (load 7 to 9 on 8 cores) | Before | After |
| --- | --- | --- |
| Block measurements | 10 to 13 min | 15.6 min |
| Settling run of the PLL | 35 to 51 min (4 µs) | 15.3 min (1.215 µs) |
| Start runs | 12.5 to 24 min (whole IP, 70 ns) | 1.1 min (PLL) |
| In-lock runs of the whole IP | 34 min each (530 ns) | 35.4 and 11.0 min (307 ns) |
| Whole bench | 75 to 88 min | 53 min |

At ss the whole bench took 27 to 28 minutes, with block measurements of 4 to 5 minutes, a settling run of 9 minutes (1.216 µs), a W = 5.25 run of 8.7 minutes and a W = 4 run of 22 minutes. The bench can still take over 30 minutes a corner on a loaded machine. The W = 4 run alone takes 22 to 35 minutes, because the count row needs ten reference cycles of the whole IP in lock.
