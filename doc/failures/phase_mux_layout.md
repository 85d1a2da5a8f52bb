# Phase mux layout: via notches and unequal pair lines

## Metal 2 notches between close vias

### What failed

The first drawing of the phase mux failed DRC with 76 errors of rule m2.2 in the kit's KLayout deck (456 met2.2 errors in Magic's full rules), all at terminals of the latches and incoming paths.

### Cause

Each terminal reaches its metal 3 row through a via1 pad 0.26 µm wide, a metal 2 riser and a via2 pad 0.28 µm wide, which needs 0.045 µm more metal 2 above and below. Where a terminal lies within about 0.4 µm of its row, the two pads nearly meet, and the narrower riser between them left a notch of 0.065 µm, under the 0.14 µm spacing rule.

### Fix

Every riser is now 0.28 µm wide and covers both pads, so the metal 2 of a terminal is one rectangle at any distance from its row. Terminal slots are 0.45 µm apart, which leaves 0.17 µm between neighbouring risers.

## Pair lines loaded unequally

### What failed

In the first drawing each phase line had 1.6 fF of coupling to one of the four pair lines (line0 to line3, the nor pair outputs into the nand). Once the pair-line bundle had been moved to the left edge, the pair lines themselves still differed: line1 and line2 carried 40.2 and 40.1 fF, against 35.8 and 36.4 fF on line0 and line3, a spread of 12%. Each pair line sets the delay from two cells to the pulse, so this spread would show as a step error. Both sets of figures come from the extracted layout of drawings that were not committed.

### Cause

The clear stub of each slice ran on the metal 3 row next to the line stub under the bundles. In the pulse row the four nand inputs ran on adjacent rows for about 35 µm, so the two middle inputs had two neighbours and the outer ones one. The line stubs of neighbouring slices also faced each other across their shared vss rail.

### Fix

The pair-line bundle now lies at the left edge of the block, so the clock and clear stubs no longer cross it. Under the bundles the line stub runs between two grounded metal 3 rows, two rows away from the clear stub. The nand inputs use every second row of the pulse row, with grounded rows between and outside them, and all four run the same length.

The extracted layout of make layout at 619a138 gives 42.2 to 42.8 fF on the pair lines (a spread of 1.5%) and 27.59 to 27.68 fF on the phase lines (a spread of 0.30%).

If you add a wire under a bundle, run it across the whole bundle. A wire that ends under the bundle loads some tracks and not others.

## Timing at the slow corner

With this drawing's extracted netlist the selector loses edges at ss, so the loop still simulates the schematic. The attempts at that failure are in `phase_mux_extracted_timing.md`.
