# Logic bench hung after its last case

## What failed

The first logic bench with the holdover sweeps printed every case and then never ended. It used no CPU and waited on a mutex in the destructor of the run-time cases' Verilated model.

## Cause

The bench built the sweep benches while the bench of the run-time cases was still alive in `main`, so two Verilated contexts lived at once. Destroying the first model after the others had been destroyed deadlocked in Verilator's scope registry. The earlier benches had never held two models at once.

## Fix

The run-time cases run in their own function, so their bench is destroyed before the next one is built. The bench ends in about 13 s.
