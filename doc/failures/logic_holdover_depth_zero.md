# Holdover at depth 0 ran unstretched while the reference was gone

## What failed

The first stretch over a lost reference loaded depth 1 from the reference domain only. In the logic bench of commit d0c522e (model), the holdover of 5 µs and the short gap at depth 0 gave a narrowest tile half-period at W = 4 of 1.214 ns on the `slow` set (1.242 ns on `typical`, 1.244 ns on `fast`). That figure came from the outage itself, where the stretch latch was set but the selector still held depth 0. It met the 1.1 ns row only because the held ring ran slow. A die that warms during a long outage runs the ring about 11% faster on a held vctrl, which at depth 0 leaves about 1.25/1.11 - 0.045 = 1.08 ns at ss.

## Cause

The reference domain has no clock while the reference is stopped, so its word and depth loader cannot act until the reference returns. The depth could not simply be forced at the output, because the selector takes depth only with the word on a `word_load` pulse.

## Fix

`depth_hold.sv` in the fb domain loads the pair (the word already loaded, depth 1) itself when the flag rises in lock with the reference-domain loader idle at depth 0. It gives the depth back once the reference domain has shown that it wants the hold and has loaded a depth of at least 1, and the reference domain loads the pair again then. In the logic bench of commit a229e21 (model) the selector held depth 1 0.08 µs after the last reference edge, the narrowest half-period at depth 0 rose to 1.279 ns, and a warm-up of 11% during a 100 µs outage gave 1.279 ns as well, its stretched part 1.37 ns or more.
