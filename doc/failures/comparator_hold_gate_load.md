# Stretch latch slowed by the hold input

## What failed

The first gate for `hold_stretch` replaced the stretch latch's set NAND (Xst2) with a three-input NAND sized like the two-input gate, with three 0.84 µm pfets and a stack of three 1.26 µm nfets. The hold set the latch and won over release at tt, but the `comparator_cases` deck at tt gave a stretch 1.960 ns after the first dip's crossing and 1.775 ns after the second, against 1.951 and 1.765 ns before the change. The trip-to-stretch path is part of the stretch latency, which is not met at W = 6.

## Cause

The set path from a trip is set_n falling and one pfet pulling stretch_q high. The third pfet and the wider top nfet added drain area on stretch_q, so the set was about 10 ps slower. Only the set pfet must be fast. The hold is a static level from the logic, the latch's own feedback holds a level, and a release has a reference cycle to pull stretch_q low, with no device fighting it.

## Fix

The set pfet stays at 0.84 µm. The pfets of the hold and of the feedback and all three stacked nfets are minimum devices, so stretch_q carries less drain area than with the two-input gate. The deck at tt now gives 1.940 and 1.755 ns, about 10 ps shorter than before the change, and every row of the deck is met.
