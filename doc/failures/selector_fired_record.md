# Selector: no recovery from a wrong fired-cell record

## What failed

Case fired_record of the selector bench upsets the phase cell latches at W = 4. A charge of 80 fC sets the latch of cell 1 while the latches are closed, so that two cells are armed, and a later 2 ns sink on every latch leaves none armed. At the slow corner both upsets took, and the selector recovered from neither within the 8 ns and 10 ns that the case allows (half-periods 4.03Δ, 3.91Δ, 4.09Δ, 4.91Δ, then 11.18Δ and 4.82Δ, and no edge at all after the second upset).

## Cause

A path encodes the cell that fired from the latch outputs. Two armed cells give an encoded cell that is neither of them, and the record never clears, because every later target is formed from it. No armed cell gives no pulse, and without a pulse the latches never open again, so the clock stops until the next reset.

## Fix

None yet. A priority encoder from the cell flip-flops, so that only one fired cell is ever recorded, and a watchdog that reopens the latches when no pulse has come for a ring period, would close it. The case stays in the bench as a listed miss.
