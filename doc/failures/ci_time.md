# CI time over 45 minutes

## What failed

The clean-clone CI runs of the landed commits took 90, 99 and 96 minutes on 8 cores, and one with nothing else on the machine took 88 minutes and about 8.7 core-hours of CPU. The lock bench at ff set that time: its whole-IP run at W = 4 (242 ns) alone ran about 70 minutes. The specification aims at 30 minutes, and a run must end within 45.

## Cause

At ff (-40 °C) the loop runs were capped at 50 ps steps, which left the ring's contended edges to steps that Newton needed 9 to 11 iterations for, and a fifth of them were rejected (see `lock_bench_time.md`). Up to twelve simulations ran at once on the 8 cores, six benches with two each, so every run took longer than on its own, the critical chain of the lock bench at ff too.

## Fix

Every loop run is capped at 20 ps steps. The whole IP then costs 3.0, 2.8 and 3.1 s of CPU a simulated nanosecond at tt, ss and ff, and the PLL 0.20 s, against 2.65, 1.79 and 5.93 s and 0.14 to 0.34 s at 50 ps. The long runs stream their vectors to a raw file, so the settling run stops once settled without the memory that pauses cost (`loop_pause_memory.md`). The W = 5.25 run starts from the trimmed in-lock start beside the W = 4 run, not after the settling run. The lock bench's runs take memory ahead of the other benches in the memory ledger, and the simulations of every other bench run at `nice 10`. Run 3 below ended within the 45 minutes, but not within the 30 that the specification aims at (`ci_aim` in `signoff/pending`).

## Bench times

The table gives each bench's wall time at each corner, from the first to the last file of its run folder, and for the project's command benches the CPU time of the simulations and tools that they ran, as the bench printed it. The deck benches run one ngspice each, so their CPU time is about their wall time. The comparator's 20 mismatch samples at tt are summed.

Run 3 is the clean-clone `.ci/run` of 73a0e6a, started at 05:39 UTC on 2026-12-22 with nothing else on the machine and an empty HOME. It ended `SIGNOFF OPEN` after 36.8 minutes, with 3.84 core-hours of CPU (13,696 s user and 112 s system), and gave the same figures as run 2 in every row.

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| lock | 21.3 min, 32.9 min CPU | 19.6 min, 29.2 min CPU | 28.8 min, 45.4 min CPU |
| selector | 9.5 min, 6.8 min CPU | 10.4 min, 5.8 min CPU | 23.7 min, 10.9 min CPU |
| droop, W = 4 | 12.2 min, 8.9 min CPU | 6.1 min, 7.0 min CPU | 9.1 min, 12.9 min CPU |
| droop, W = 6 | 11.4 min, 10.5 min CPU | 10.0 min, 9.0 min CPU | 9.5 min, 15.2 min CPU |
| model | 1.3 min, 2.5 min CPU | 1.2 min, 2.1 min CPU | 1.7 min, 3.0 min CPU |
| comparator | 0.4 min | 0.4 min | 0.5 min |
| comparator, 20 samples | 9.5 min | | |
| comparator_cases | 0.4 min | 0.3 min | 0.4 min |
| vco | 2.4 min | 1.8 min | 2.7 min |
| bias, ladder | under 0.1 min each | | |
| logic | 0.1 min | | |
| fault comparator_inputs_swapped | 0.2 min | 0.2 min | 0.3 min |
| fault filter_r1_half | 1.2 min, 2.4 min CPU | 1.1 min, 2.0 min CPU | 1.4 min, 2.8 min CPU |
| fault band_search_direction | 0.2 min | | |

The lock bench at ff set the run's time, and signoff started the faults once every bench had ended, 33.9 minutes into the run. The lock bench's runs take memory ahead of the others, so the selector at ff waited for memory while the three lock benches held their whole-IP runs, and took 23.7 minutes of wall time for 10.9 minutes of CPU, over half of its 40-minute time-out. That stands in `signoff/pending` as `selector_time`.

Run 4, the clean-clone `.ci/run` of 87dea89 (the same lock bench, with the start and progress runs timed by one helper), started at 06:24 UTC with nothing else on the machine. It ended `SIGNOFF OPEN` with the same figures in every row after 37.8 minutes and 3.79 core-hours (13,545 s user and 101 s system). The lock bench took 21.9, 19.6 and 28.5 minutes at tt, ss and ff, and the selector 7.3, 16.4 and 15.4 minutes.

Run 2, of 460006c, started at 04:33 UTC with a `make loop` beside it from the start and, for its last 20 minutes, three runs of the lock bench at a 25 ps cap. It took 54.3 minutes and 3.91 core-hours. Its lock bench at ff waited about 16 minutes for memory in its start runs, behind the larger runs of the other benches, and ran 50.3 minutes, which led to the lock bench's priority in the memory ledger. Run 1, of 936a04d (20 ps cap, the W = 5.25 run after the settling run), started at 02:48 UTC with a `make loop` and probe decks of about 10 GB beside it. The kernel killed its lock bench's W = 4 run at ff for lack of memory, so it ended `SIGNOFF FAIL` on the lock rows at ff. It took 39.1 minutes and 3.55 core-hours, with the lock bench at 20.1, 19.0 and 35.8 minutes at tt, ss and ff.

## Over 45 minutes again, after the review repairs

Run 5, the clean-clone `.ci/run` of 26bc6a7, started at 21:29 UTC on 2026-12-22 with a layout script run in Magic beside it for its first 25 minutes. It took 62.0 minutes and 6.11 core-hours (21,771 s user and 243 s system), and ended `SIGNOFF FAIL`: the droop bench at ss, W = 6, stopped because the stretch latch stayed set from the start (see below). The table gives each bench's wall time and, for the project's command benches, the CPU time that they printed.

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| lock | 29.0 min, 47.4 min CPU | 28.8 min, 41.3 min CPU | 40.4 min, 64.5 min CPU |
| selector | 20.9 min, 10.3 min CPU | 21.1 min, 9.0 min CPU | 20.1 min, 17.7 min CPU |
| droop, W = 4 | 15.9 min, 11.9 min CPU | 14.2 min, 10.6 min CPU | 14.3 min, 16.1 min CPU |
| droop, W = 6 | 11.6 min, 14.7 min CPU | 7.2 min, 11.5 min CPU (stopped) | 14.0 min, 18.6 min CPU |
| word, W = 4.25, 4.5 and 4.75 | 3.5, 2.7 and 3.8 min | 3.0, 2.3 and 3.0 min | 4.6, 3.0 and 5.0 min |
| model | 1.9 min, 3.2 min CPU | 1.6 min, 2.8 min CPU | 4.0 min, 6.0 min CPU |
| comparator | 1.1 min | 0.7 min | 1.3 min |
| comparator, 20 samples | 17.7 min in all | | |
| comparator_cases | 1.6 min | 1.6 min | 2.0 min |
| vco | 2.5 min | 2.0 min | 6.3 min |

The lock bench at ff ended 40.4 minutes into the run. Its whole-IP runs took 6.4 s of wall time a simulated nanosecond at W = 4 (242 ns in 26 minutes) and 14 s in the 35 ns start run, about twice the CPU time that the same runs took on their own when the step cap was chosen. The load stayed at 7 to 7.5 on the 8 cores until the lock bench at ff ended, so the run was bound by CPU. Against run 3 the CPU time grew by 2.3 core-hours: about 0.9 from new work (the word bench at three fractions and three corners, the comparator's trim search and ramp at 20 ps steps, the vco bench's phase spacing runs, the comparator_cases deck and the logic faults), and the rest from the lock, droop and selector benches, which ran more slowly beside each other. After the lock bench at ff ended, 21 minutes went to the word runs, the vco deck at ff (6.3 minutes, started 50 minutes into the run) and the faults (6 minutes), with the load falling to 3.

The droop bench's dip runs pulsed the clear and the release together at 1 to 3.1 ns. At ss, cores b and d hold a trip from their operating point until 3.0 ns, so the stretch latch stayed set until the next release at 30 ns, and the output was stretched before the crossing. The dip runs now open with a release at 3.0 to 4.1 ns, after the clear, as the delay runs already did, and the stretch latch clears at 3.62 ns at ss (scratch run of that deck). `signoff sim droop --corner ss --at word=6` then gave a latency of 8.518 ns and a narrowest pulse of 1.828 ns, the figures of the pending row.

Changes since run 5: the lock and model benches measure their blocks three at a time, so the tuning curves no longer wait behind the other decks; sign-off runs a bench on every core (`JOBS` is the core count), since the memory ledger holds back the runs that do not fit; and the vco rows come ahead of the word rows, so the vco deck at ff no longer starts last. Run 6 below shows the effect.

## Run 6, with the mux, noise and flow benches

Run 6, the clean-clone `.ci/run` of f35781d, started at 23:47 UTC on 2026-12-22, with a helper's layout work (two word bench runs at a time) beside it for its first 30 minutes. It ended `SIGNOFF OPEN` for both configurations after 65.2 minutes and 6.81 core-hours (24,245 s user and 282 s system). Against run 5 it adds the `mux` bench (three corners and 20 samples at tt), the `noise` bench, the logic's `flow` bench and `signoff/phase_mux.toml`, which runs before `signoff/zamfly.toml` and took 4 minutes, and it runs a bench on every core.

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| lock | 25.9 min, 39.7 min CPU | 24.2 min, 35.0 min CPU | 34.5 min, 57.0 min CPU |
| selector | 40.1 min, 9.1 min CPU | 36.8 min, 7.3 min CPU | 39.4 min, 13.6 min CPU |
| droop, W = 4 | 23.5 min, 11.0 min CPU | 7.4 min, 9.0 min CPU | 10.1 min, 16.3 min CPU |
| droop, W = 6 | 24.7 min, 13.4 min CPU | 13.1 min, 11.5 min CPU | 17.5 min, 18.7 min CPU |
| word, W = 4.25, 4.5 and 4.75 | 4.5, 3.1 and 4.7 min | 3.5, 2.8 and 4.6 min | 6.3, 4.6 and 6.1 min |
| model | 1.3 min, 2.8 min CPU | 1.2 min, 3.0 min CPU | 4.6 min, 5.4 min CPU |
| noise | 8.3 min, 9.5 min CPU | | |
| flow | 7.5 min, 13.4 min CPU | | |
| vco | 2.4 min | 1.9 min | 6.0 min |
| comparator_cases | 2.1 min | 1.8 min | 2.5 min |

The lock bench at ff ended 34.5 minutes into its configuration's run, 6 minutes sooner than in run 5, because its block runs no longer wait behind one another. With a bench on every core, though, more benches waited for memory behind the lock bench's whole-IP runs: the selector bench took 36.8 to 40.1 minutes of wall time for 7.3 to 13.6 minutes of CPU, over half of its 60-minute time-out, and the droop bench at tt 23.5 and 24.7 minutes, over half of its 40. The faults took the last 5.5 minutes. The run is over the 45 minutes that it must end in, and stands in `signoff/pending` as `ci_time`, with the selector's and the droop bench's wall times as `selector_time`.

## Run 7, with nothing else on the machine

Run 7, the clean-clone `.ci/run` of 3552fda (the circuits and benches of run 6, with changes to documents, the datasheet generator and the noise bench's raw reader), started at 10:02 UTC on 2026-12-23 with nothing else on the machine and an empty HOME. It ended `SIGNOFF OPEN` for both configurations, with the figures of run 6 in every row, after 54.4 minutes and 5.68 core-hours (20,154 s user and 278 s system). The specification check of `signoff/zamfly.toml` took 45.5 minutes and its faults 4.9 minutes.

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| lock | 22.1 min, 34.2 min CPU | 21.0 min, 30.5 min CPU | 30.0 min, 45.6 min CPU |
| selector | 31.8 min, 7.9 min CPU | 29.2 min, 6.5 min CPU | 34.1 min, 12.6 min CPU |
| droop, W = 4 | 19.9 min, 9.9 min CPU | 8.2 min, 7.4 min CPU | 13.2 min, 12.7 min CPU |
| droop, W = 6 | 20.3 min, 10.8 min CPU | 7.8 min, 8.8 min CPU | 12.7 min, 15.1 min CPU |
| word, W = 4.25, 4.5 and 4.75 | 3.8, 2.8 and 4.0 min | 3.1, 2.2 and 3.3 min | 4.4, 3.1 and 4.3 min |
| model | 2.1 min, 2.8 min CPU | 1.6 min, 2.5 min CPU | 4.9 min, 5.1 min CPU |
| noise | 5.7 min, 8.0 min CPU | | |
| flow | 6.4 min, 11.4 min CPU | | |

Without work beside it the run is 10.8 minutes shorter than run 6, and still over the 45 minutes that it must end in. The selector bench again waited for memory behind the lock bench's whole-IP runs, with 29.2 to 34.1 minutes of wall time for 6.5 to 12.6 minutes of CPU, over half of its 60-minute time-out, and the droop bench at tt, W = 6, took 20.3 minutes, just over half of its 40.

## Step cap

The lock bench ran once more at each corner with its loop runs capped at 25 ps in place of 20 ps (`make lock_cap`, from the working tree of 73a0e6a, whose lock bench gives the same figures as 460006c), and its figures are compared with those of runs 2 and 3 below. A figure has converged when it moves by less than a tenth of its distance to the nearest limit.

| Figure | tt, 20 ps | tt, 25 ps | ss, 20 ps | ss, 25 ps | ff, 20 ps | ff, 25 ps |
| --- | --- | --- | --- | --- | --- | --- |
| lock phase error | 82.5 ps | 78.4 ps | 98.1 ps | 72.3 ps | 90.5 ps | 95.4 ps |
| model against transistors | 12.54% | 12.37% | 15.08% | 15.18% | 12.83% | 12.79% |
| count error | 0 | 0 | 0 | 0 | 0 | 0 |
| correction ratio | 0.972 | 1.031 | 0.998 | 0.977 | 0.993 | 1.001 |
| frequency error, W = 4 | 0.0106% | 0.0081% | 0.0232% | 0.0267% | 0.0029% | 0.0022% |
| frequency error, W = 5.25 | 0.0010% | 0.0007% | 0.0008% | 0.0041% | 0.0028% | 0.0080% |
| narrowest pulse in lock | 1.239 ns | 1.239 ns | 1.212 ns | 1.212 ns | 1.245 ns | 1.244 ns |
| power | 6.222 mW | 6.224 mW | | | | |

Every figure moved by less than a tenth of its distance to its limits but two. The correction ratio at tt moved by 0.059 against 0.047. The lock phase error at ss moved by 25.7 ps against 10.2 ps, because the settling rule stopped the 20 ps run at cycle 40 with 98.1 ps and the 25 ps run, at 103.8 ps there, at cycle 50 with 72.3 ps; at cycle 40 the two runs differ by 5.7 ps. Both stand in `signoff/pending` as `lock_step_convergence`. No run at a cap finer than 20 ps was made.
