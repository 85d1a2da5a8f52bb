# A word write just after a return hung the holdover

## What failed

With depth 0 programmed, a word write accepted at the second or third reference edge after a holdover left the loop in HOLDOVER until a reset. The reference-domain loader held the new word back while `forced` was high, so it never raised its own depth from 0. `taken` stayed low, the fb domain kept the depth forced, and `hold_ready` never rose, so the sequencer kept the pump off. In `holdover_load_test.sv` on the RTL of commit 3d94a2b (its combining of the two loaders moved unchanged into `depth_hold.sv`), writes at the second and third edges after the return gave 6 failed checks (`write_after_return_failures = 6`). Writes at the first edge and from the fourth edge on recovered.

## Cause

The interlock that kept a new word out while the depth was forced also kept out the depth raise that ends the force.

## Fix

While `forced` is high the loader raises the depth under the word already presented and keeps the new word pending. The existing reload after the hand-back brings the new word in. The test then gives `write_after_return_failures = 0`, and the logic bench's new case (writes at each of the first six edges after a 5 µs holdover, `typical` set, model) saw the pump run again 0.40 to 0.58 µs after the return and the new word loaded after the release.
