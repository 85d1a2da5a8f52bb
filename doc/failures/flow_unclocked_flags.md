# Comparator flags left untimed by a bare maximum delay

## What failed

In a trial run of the flow before its first commit, the routed logic met setup and hold at both corners, but the `D` pins of the six first synchroniser stages of `trip_a` to `trip_d`, `trip_seen` and `stretching` were not timed. `check_setup -verbose` listed them as unconstrained endpoints and their ports as inputs without an input delay, while the worst slacks gave no sign of it.

## Cause

The constraints bounded the flags with `set_max_delay 5 -from` on their ports and gave them no input delay. OpenSTA starts no path at an input port that has no input delay, so the exception matched nothing and the first stages had no check at all.

## Fix

The flags now have an input delay of 0 on the reference, the bound is `set_max_delay -ignore_clock_latency 5`, and `set_false_path -hold` removes their hold check. The routed timing then shows each flag's path to its stage against the 5 ns bound. The flow script reads the output of `check_setup` at each corner and fails on any warning, so an unconstrained endpoint can no longer pass with a slack.
