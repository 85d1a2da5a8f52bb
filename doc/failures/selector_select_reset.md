# Selector: path select released by the edge that clocks it

## What failed

The path select flip-flop was held on path A in reset and clocked by the latches closing at the release of `rstb` on φ4. Its reset removal and its first clock therefore came from one edge, a gate or two apart. Where the clock wins, the select stays on path A, both paths fire cell 0 and the clock runs at half rate until the next reset. The case was found by reading the netlist; no bench showed it, because the bench released `rstb` at the same point of the ring every time.

## Cause

`rstb` went straight to the select flip-flop and to the latch window, so the select had no time out of reset before the window closed.

## Fix

`rstb` is now an asynchronous run request, and a synchroniser in the toggle block releases the selector in two steps. Two flip-flops on φ0 release the select flip-flop, and a third flip-flop on the following φ4 releases the latches, the paths and the toggle, 4Δ later. The select is out of reset for a whole 4Δ before the closing latches clock it. Every case of the selector bench now raises `rstb` at 0.1 ns, asynchronously to the ring, and case a starts with every latch and flip-flop at 0.
