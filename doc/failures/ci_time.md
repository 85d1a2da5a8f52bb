# CI time over 45 minutes

## What failed

The clean-clone CI runs of the landed commits took 90, 99 and 96 minutes on 8 cores, and one with nothing else on the machine took 88 minutes and about 8.7 core-hours of CPU. The lock bench at ff set that time: its whole-IP run at W = 4 (242 ns) alone ran about 70 minutes. The specification aims at 30 minutes, and a run must end within 45.

## Cause

At ff (-40 °C) the loop runs were capped at 50 ps steps, which left the ring's contended edges to steps that Newton needed 9 to 11 iterations for, and a fifth of them were rejected (see `lock_bench_time.md`). Up to twelve simulations ran at once on the 8 cores, six benches with two each, so every run took longer than on its own, the critical chain of the lock bench at ff too.

## Fix

Every loop run is capped at 20 ps steps. The whole IP then costs 3.0, 2.8 and 3.1 s of CPU a simulated nanosecond at tt, ss and ff, and the PLL 0.20 s, against 2.65, 1.79 and 5.93 s and 0.14 to 0.34 s at 50 ps. The long runs stream their vectors to a raw file, so the settling run stops once settled without the memory that pauses cost (`loop_pause_memory.md`). The W = 5.25 run starts from the trimmed in-lock start beside the W = 4 run, not after the settling run. The simulations of every bench but the lock bench run at `nice 10`.

## Bench times

The table gives each bench's wall time at each corner, from the first to the last file of its run folder, and for the project's command benches the CPU time of the simulations and tools that they ran, as the bench printed it. The deck benches run one ngspice each, so their CPU time is about their wall time. The comparator's 20 mismatch samples at tt are summed.

Run 1 is the clean-clone `.ci/run` of 936a04d (20 ps cap, the W = 5.25 run after the settling run), started at 02:48 UTC on 2026-12-22. A `make loop` and probe decks of about 10 GB ran beside it, and the kernel killed the lock bench's W = 4 run at ff for lack of memory, so it ended SIGNOFF FAIL on the lock rows at ff and its lock time at ff lacks that run's CPU. It took 39.1 minutes and 3.55 core-hours of CPU (12,213 s user and 570 s system).

| Bench | Run 1 tt | Run 1 ss | Run 1 ff |
| --- | --- | --- | --- |
| lock | 20.1 min, 29.4 min CPU | 19.0 min, 26.1 min CPU | 35.8 min (W = 4 killed) |
| selector | 5.9 min, 7.0 min CPU | 6.2 min, 6.1 min CPU | 10.4 min, 11.6 min CPU |
| droop, W = 4 | 16.4 min, 9.5 min CPU | 7.4 min, 7.3 min CPU | 10.9 min, 13.7 min CPU |
| droop, W = 6 | 13.8 min, 11.2 min CPU | 9.5 min, 10.1 min CPU | 12.0 min, 16.0 min CPU |
| model | 2.0 min, 2.7 min CPU | 2.1 min, 2.4 min CPU | 3.8 min, 3.7 min CPU |
| comparator | 1.9 min | 0.7 min | 0.7 min |
| comparator, 20 samples | 11.4 min | | |
| comparator_cases | 0.4 min | 0.3 min | 0.4 min |
| vco | 2.5 min | 1.9 min | 2.9 min |
| bias, ladder | under 0.1 min each | | |
| logic | 0.1 min | | |
| fault comparator_inputs_swapped | 0.4 min | 0.5 min | 0.4 min |
| fault filter_r1_half | 1.6 min, 2.5 min CPU | 1.4 min, 2.2 min CPU | 1.4 min, 2.8 min CPU |
| fault band_search_direction | 0.3 min | | |

signoff starts the faults once every bench has ended, so the lock bench at ff and then about 3 minutes of faults set the time of the run.
