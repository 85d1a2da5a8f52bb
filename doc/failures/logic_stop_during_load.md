# A stop during a load of depth 0 left the outage unstretched

## What failed

The fb domain forced depth 1 only when the reference-domain loader was idle at depth 0. A reference that stopped during a load of depth 0, which follows every release after a holdover and every write at depth 0, left the whole outage at depth 0 with the stretch latch set. In `holdover_load_test.sv` on the RTL of commit 3d94a2b (its combining of the two loaders moved unchanged into `depth_hold.sv`), stops at cycles 0 to 7 of such a load, after a release and after a write, left the selector at depth 0 0.4 µs after the last edge (`stop_during_load_failures = 16`). With the warm case's 11% drift, depth 0 gives a half-period at W = 4 of about 1.08 ns on the `slow` set, under the 1.1 ns row.

## Cause

The condition that kept the two loaders apart also kept the fb domain out of the nine-cycle load window.

## Fix

The fb domain acts whenever depth 0 is presented with no new pair waiting, whatever the loader's state. While the depth is forced the reference-domain `word_load` is masked, so a loader stopped with its pulse high gives the selector a low fb cycle and then a clean edge for depth 1. The test then gives `stop_during_load_failures = 0`.
