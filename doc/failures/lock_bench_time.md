# Lock bench: run time over 30 minutes a corner

## What failed

The lock bench should take under 30 minutes a corner on a loaded machine. A clean-clone CI run took 70 to 87 minutes a corner, and a later run at tt stopped at its 75-minute time-out before the in-lock runs were done. After the fix below, the next clean-clone CI run took 42 minutes at tt, 33 at ss and 94 at ff. At ff the W = 4 run of the whole IP (242 ns) took about 70 minutes, and the settling run of the PLL ran 2.02 µs before its last 20 cycles stayed under 100 ps.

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

## Fast corner

At ff (1.89 V, -40 °C) the PLL needs about twice the Newton iterations of tt for each time point, and the whole IP about three times the iterations of tt over the same interval. Newton's iterations are shared by the whole matrix, so the block that converges slowest sets the count, and every device is evaluated on every iteration because device bypass is off.

The probes below were run with ngspice at tt and ff, each with `rusage all`, as decks of their own outside the bench. The PLL probes hold the preset codes of each corner (band 4, pump code 2 and tap 13 at tt, band 3, pump code 1 and tap 14 at ff), start at vctrl = 0.87 V and run 50 ns against a 50 MHz reference, with the measured phase mux load of 16.2 fF on each phase line. The whole-IP probes run the first 12 ns of the W = 4 run. A point counts every time point tried, accepted or rejected.

| Probe | tt iterations | tt points | tt per point | ff iterations | ff points | ff per point |
| --- | --- | --- | --- | --- | --- | --- |
| PLL as built | 6651 | 1373 | 4.84 | 16649 | 1824 | 9.13 |
| pump disabled (en low) | 6760 | 1410 | 4.79 | 17070 | 1856 | 9.20 |
| bias replaced by ideal currents (10.06 µA, 20.53 µA) | 6641 | 1372 | 4.84 | 16362 | 1795 | 9.12 |
| divider replaced by a pulse on fb | 6340 | 1392 | 4.55 | 15943 | 1802 | 8.85 |
| ladder replaced by an ideal tap | 6652 | 1373 | 4.84 | 16649 | 1824 | 9.13 |
| receiver replaced by a resistor | 6527 | 1361 | 4.80 | 16535 | 1793 | 9.22 |
| ring replaced by ideal phases (100 ps edges) | 10756 | 2663 | 4.04 | 12300 | 3024 | 4.07 |
| ring, phase buffers and divider alone, vctrl held | 6465 | 1373 | 4.71 | 15627 | 1767 | 8.84 |
| the same at -40 °C (tt) or 27 °C (ff) | 8299 | 1497 | 5.54 | 7320 | 1567 | 4.67 |
| the same at 1.8 V (ff) | | | | 15595 | 1759 | 8.87 |
| the same in band 3 (tt) or band 4 (ff) | 6260 | 1345 | 4.65 | 16228 | 1805 | 8.99 |
| the same with the skip path cut (ring at 160 to 170 MHz) | 4733 | 1153 | 4.10 | 8033 | 1327 | 6.05 |
| the same with the latch cut (ring at 550 to 585 MHz) | 7367 | 1508 | 4.89 | 14889 | 2130 | 6.99 |
| the same with Gear integration | 10545 | 2562 | 4.12 | 12497 | 2675 | 4.67 |
| whole IP, first 12 ns at W = 4 | 2055 | 313 | 6.57 | 5894 | 495 | 11.91 |
| whole IP without the comparator | | | | 4231 | 486 | 8.71 |
| whole IP without the selector (phase lines loaded by 16.2 fF) | | | | 5288 | 466 | 11.35 |

The ff count comes from the ring at -40 °C. The pump, bias, divider, ladder and receiver each move the ff count by under 5%, while ideal ring phases bring it down to the tt count. The temperature alone sets it: the ring at ff and 27 °C needs the 4.7 iterations a point of tt, and the ring at tt and -40 °C needs 5.5. Supply and band do not matter. No ring node rings or chatters beyond a few millivolts. Over 30 ns at ff, output p1 reverses its slope by more than 1 mV in 32 steps against 7 at tt, each a kick of 1 to 12 mV at the top or bottom of its swing as the latch and skip inputs switch. Each transition of a ring node starts with the skip path pulling against the main and latch paths for about one phase step, which is the ring's designed scheme. Cutting the skip path, which also halves the ring's frequency, brings the iterations a point from 8.84 to 6.05 at ff and from 4.71 to 4.10 at tt. The cost lies in the step length that the truncation error allows on these contended edges at -40 °C. With a step cap of 50 ps, steps of 40 to 50 ps are tried that Newton needs 9 to 11 iterations to converge, and a fifth of them are rejected. Under Gear integration, which takes shorter steps, the ring alone needs 6.6 iterations for each accepted point at ff against 6.1 at tt. No block has a node that fights or floats, so no block was changed.

In the whole IP the comparator adds a third to the count at ff (15.0 iterations for each accepted point against 11.3 without it), and the selector takes about two thirds of the time of each iteration (208 s against 62 s without it for the same 12 ns, at nearly the same count). The ladder takes a third of the PLL's time for each iteration at either corner without changing the count (18.1 s against 27.7 s at tt, 46.2 s against 72.6 s at ff). With `signoff sim` at a load of 4.7 to 7.2 on 8 cores, the block benches took these wall times at tt and ff: pump (which holds no ring) 68 and 113 s, vco 472 and 537 s, divider 224 and 249 s, pfd 92 and 95 s, refbuf 59 and 62 s, ladder 9 and 10 s, bias 2 and 3 s. The vco bench sweeps the ring over every band and control voltage, and why it slows so much less at ff than the ring probes (which need about twice the iterations at 0.6, 0.87 and 1.1 V alike) was not traced.

Attempt 1, not kept: looser Newton and truncation settings on the ring alone at ff. Against 15,627 iterations, abstol = 1e-10 gave 15,331, vntol = 1e-5 gave 15,316, gmin = 1e-10 gave 15,429, itl4 = 20 gave 15,627, xmu = 0.2 gave 15,658, trtol = 20 gave 15,062 and reltol = 2e-3 gave 14,309. With reltol = 2e-3 the first 12 ns of the whole IP at ff took 5,798 iterations and 209.6 s against 5,894 and 208.0 s. None comes near the tt count, so none was carried into the bench.

Attempt 2, not kept: device bypass on in the whole IP at ff. The operating point landed on a state that draws 0.91 A from vddd, against 94 µA with bypass off, and the first 20 ns took 20,122 iterations against 10,058.

Attempt 3, not kept: Gear integration in the whole IP at ff. The first 12 ns took 3,944 iterations and 144 s against 5,894 and 208 s, with 7.9 iterations for each accepted point against 15.0, but 694 points against 495. On the PLL at ff it saved 5% of the iterations and 15% of the time. The W = 4 run would still take about 48 minutes at ff, and the lock figures have been taken with the trapezoidal rule at 50 steps a ring cycle, so the change would need every printed figure compared before and after at tt and ff, which was not done.

Attempt 4, not kept yet: a step cap of 30 ps in every loop deck, in place of 50 ps, so 83 steps a ring cycle. This is finer than before, so no figure would be taken at a coarser step. On the ring alone over 50 ns the cap gave these counts:

| Step cap | tt iterations | tt rejected points | ff iterations | ff rejected points |
| --- | --- | --- | --- | --- |
| 50 ps | 6465 | 221 | 15627 | 332 |
| 40 ps | 6567 | 112 | 14178 | 319 |
| 30 ps | 7565 | 46 | 8339 | 86 |
| 25 ps | 8378 | 0 | 9058 | 36 |
| 20 ps | 9668 | 0 | 10000 | 0 |

At 30 ps the ff count falls by 47% and comes within 10% of tt's, while tt's rises by 17%.

With the cap, `signoff sim signoff/zamfly.toml lock --corner ff` ran at a load of 4 to 8 on 8 cores. The block measurements and start runs took 9 minutes, and the settling run of the PLL reached 2.215 µs in 27 minutes, at 0.73 s a nanosecond. The settling run's figures moved by more than a tenth of their distance to the limits, which shows that the figures at a 50 ps cap had not converged in step length:

| Figure at ff | Clean-clone CI run, 50 ps | 30 ps |
| --- | --- | --- |
| Settling run length | 2.02 µs (cycle 100) | 2.215 µs (cycle 110), 129.7 ps at cycle 100 |
| phase_error_ps | 84.1 | 96.9 |
| model_error_pct | 7.5 | 12.4 |
| frequency_error_w5p25_pct | 0.067 | 0.0514 |

The W = 5.25 run then took 18 minutes. The W = 4 run of the whole IP had not finished after 50 minutes, and the run was stopped there, so the bench's wall time at ff with the cap and its count, correction, W = 4 frequency, pulse and power figures are not known. The bench was not run at tt or ss with the cap, which raises the ring's count at tt by 17%. The limit stays open. Even halved, the W = 4 run at ff is the longest part of the bench, because it needs ten reference cycles of the whole IP in lock and the selector holds two thirds of the work of each iteration.

The bench kept its 50 ps cap at first, until a whole run with a finer cap had been made at every corner. The move of the ff figures between the two caps was listed as `lock_step_convergence` in the pending list.

Attempt 5, kept: a step cap of 20 ps in every loop run (125 steps a ring cycle). Probes of the whole IP over its first 30 ns at W = 4 with the selector running, and of the PLL over 100 ns, each alone on the machine, gave these CPU times for one simulated nanosecond:

| Step cap | whole IP tt | whole IP ss | whole IP ff | PLL tt | PLL ss | PLL ff |
| --- | --- | --- | --- | --- | --- | --- |
| 50 ps | 2.65 s | 1.79 s | 5.93 s | 0.14 s | 0.12 s | 0.34 s |
| 30 ps | | | 4.61 s | | | |
| 25 ps | 2.82 s | 2.54 s | 3.54 s | 0.19 s | 0.17 s | 0.19 s |
| 20 ps | 3.02 s | 2.83 s | 3.08 s | 0.20 s | 0.19 s | 0.21 s |

At 20 ps the three corners cost about the same, and the sum over the corners is lower than at 50 ps. The whole IP's operating point takes a further 1 to 2.5 minutes a run, most at ff. The clean-clone CI run of 936a04d, the first with the cap, took 39 minutes (see `ci_time.md`), with the lock bench at 20, 19 and 36 minutes at tt, ss and ff. Its settling runs needed 1.415 µs (tt) and 2.215 µs (ff) to settle, against 1.22 and 2.02 µs at 50 ps, and at tt the worst phase error at cycle 60 moved from 89.0 to 107.2 ps, so the 50 ps figures had not converged. The convergence of the 20 ps figures against a 25 ps cap is recorded in `ci_time.md`.
