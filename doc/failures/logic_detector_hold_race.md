# The missed-reference detector raced the fb clock tree

## What failed

The detector sampled `pfd_dn` on the rising edge of fb, the same edge that raises dn in the PFD. `pfd_dn` is high for about 0.35 ns after that edge in lock, so a clock tree that delays fb to the logic by more than the PFD's delay to `pfd_dn` samples dn high on every edge and flags a loss at each lock. In `detector_test.sv` with fb reaching the logic 0.45 ns after the PFD, the `fb_counter.sv` of commit 3d94a2b flagged 5 losses in 1000 fb cycles of lock and then failed both checks of the 0.1 µs gap. It also flagged the 0.3 µs gap with fb 3 ns after the reference only 4 fb edges after the last reference edge, where the test allows 1 to 3 (4 failed checks in all).

## Cause

The sample and the event that raised it came from the same clock edge, which is a hold race against the tree's insertion delay.

## Fix

`pfd_dn` is sampled on the falling edge of fb, 10 ns clear of the dn pulse in lock, and a missing reference edge is flagged at the next rising edge, 20 ns sooner than before. The loop model now reports both divider edges with dn as it stands at each, and the harness and the logic bench clock the logic on both. The detector test then gives `detector_failures = 0`. While rewriting that test, its fb phases were found to differ from their labels (0 ns and 13 ns ahead of the reference in place of 3 ns after and before), because the reference could restart off its grid. fb is now placed at a set delay from a fixed grid that the reference follows.
