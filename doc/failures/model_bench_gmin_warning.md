# Model bench: a gmin warning read as a failed run

## What failed

The first run of the model bench at the typical corner stopped after 12 minutes with "vco did not run (Warning: Dynamic gmin stepping failed)". Every tuning point of the `vco` bench had been measured and its log was complete, so no block parameter was missing.

## Cause

The check that the command benches apply to each ngspice log treats any line that ends in "failed" as a failed run. With the ring fed from the bias block, the operating point of many tuning points needs more than one attempt. ngspice prints "Warning: Dynamic gmin stepping failed", goes on to true gmin stepping and reports it completed, and the transient then runs normally. The check read the warning as a failure of the whole deck.

## Fix

The log check in `benches/simulation.py` no longer counts the warnings that a gmin or source stepping attempt failed. At ss and -40 °C the `vco` bench also prints "Warning: source stepping failed", after which ngspice finds the operating point by a transient and the run goes on. A run is still failed by an error line, an aborted simulation, a time step too small, a missing vector, a failed measure or a non-zero exit, so an operating point that no method finds still stops the bench. The lock bench shares the same check and gains the same fix.
