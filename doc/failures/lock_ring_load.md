# Ring frequency in the loop differs from the ring bench

## What failed

The `vco` bench gave 400 MHz at 0.934 V in band 3 at tt, but the closed loop settled at about 1.0 V. Later, with the bench corrected, the in-lock run of the whole IP started from the settled filter and drifted by 0.17%, which is the whole frequency row.

## Cause

In the loop every ring node drives two phase buffers (the selector's and a second one for the divider, the comparator clocks or a dummy), while the first `vco` bench had one. The in-lock run then adds the working selector and comparator, whose load on the phase lines and clock buffers differs from the equivalent load that the settling run carries.

## Fix

The `vco` bench now hangs the second buffer on every node, so its band and vctrl match the loop. The in-lock runs take vctrl from 35 ns start runs of the PLL loaded by the measured mux charge, which move vctrl by the frequency error over Kvco until the ring is within 0.1% of 400 MHz, and the W = 5.25 run starts from the settled vctrl.
