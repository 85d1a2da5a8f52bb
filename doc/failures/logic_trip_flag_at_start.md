# Clock started with the trim's trip flag still set

## What failed

In the logic bench's sequence case on the typical blocks, `trip_seen` was still set when `selector_run` rose. The trim search leaves it set, because every core trips at its final code while `trim_mode` is high.

## Cause

The sequencer raised `selector_run` on the same reference edge that asserted `clear`. The comparator clears the flag only while `clear` is high, so the selector was released one reference cycle before the flag was gone. The running logic would then have read the stale flag as a trip of the running clock and counted it.

## Fix

The sequencer now pulses `clear` and waits four reference cycles, the clear itself and the three cycles that the flag needs to come back through its synchroniser, before it raises `selector_run`. The sequence case checks that the flag is clear when the selector starts.
