# Droop bench: odd-phase dip run stopped at ff, W = 4

## What failed

With the stretch latch set straight from the cores' decisions, `signoff sim signoff/zamfly.toml droop --corner ff --at word=4` (schematic) stopped in dip run 1 with "the edges before the crossing sit on even phases, not as planned". Rows `stretch_latency` and `pulse_in_droop` got no value at ff, W = 4. Dip run 2 (even phases) finished.

## Cause

Dip run 1 reaches odd phases through a lead-in stretch of depth 1 that must slip an odd number of edges. It slipped four. Its release is placed from the resolution times that the bench's selector runs find, and at ff those bounds crossed on both parities, so the bench took the later bound of each.

| Cut of the latch | Decision delay | Resolution bounds, even phases | Odd phases | Lead-in stretch falls |
|---|---|---|---|---|
| first cut | 0.445 ns | 0.175 to -0.450 ns | 0.487 to -0.138 ns | 18.18 ns |
| wider reset stack | 0.463 ns | 0.157 to -0.469 ns | 0.467 to -0.158 ns | 18.07 ns |

The wider reset stack, tried and not kept, cut the time from the release to the fall of `stretching` at ff from 0.44 to 0.48 ns down to 0.30 to 0.33 ns, and the run stopped the same way, so the release delay is not the cause. The selector runs place their stretch tests from the decision delay, which the new latch shortened, and the crossed bounds have not been traced further. No stretch came before a crossing in either dip run, and the opening release reset the latch at 1.91 and 1.88 ns (runs 1 and 2, first cut) and 1.74 and 1.54 ns (wider stack).

## Fix

None yet. The direct set path was taken out again, so the comparator is that of 137d563, on which the bench runs at ff, W = 4.
