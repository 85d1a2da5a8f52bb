# Comparator bench: run time over 2.5 minutes

## What failed

The comparator bench runs 23 times in CI (three corners and 20 mismatch samples at tt) and once more inside the block measurements of the lock and model benches, so it should take under 2.5 minutes a run. On a machine with about eight simulations running it took 7 min 46 s at tt and 8 min 14 s at ff (395 s and 471 s of CPU).

## Cause

Each run is five trim transients of 13 ns and a 120 ns ramp, about 185 ns of a deck with some 750 kit transistors, most of them in the trim and threshold multiplexers. Three things made it slow:

- The deck used the default sparse solver of ngspice, which took twice as long as KLU on the same deck.
- The ramp ran to 120 ns, although every core trips near 50 mV about 45 ns after the step. The 15 ns ahead of the step were also longer than needed, because the preamplifier and the threshold tap settle within 0.1 mV in two clock cycles.
- Each trim step waited for the fifth decision of each core. The third, fourth and fifth decisions agreed on every step of the search at tt and ff and in five mismatch samples at tt.

## Fix

The deck uses KLU. The step starts at 7.5 ns, a whole number of clock periods, so every core samples the ramp at the same depths as before. The ramp stops as soon as all four cores have tripped, and a core that trips before the step fails the bench. Each trim step reads the third decision and ends at 8 ns. A run now takes 1 min 42 s at tt and 1 min 58 s at ff (101 s and 117 s of CPU). The trim codes and the trip of every core are unchanged at tt. At ff, cores a, b and c are unchanged, and core d trips at 49.5 mV instead of 37.3 mV, because the old run's first trip of core d was a false decision (see the note on the comparator's false decision at ff). At ss the worst core trips at 44.1 mV, as before.

The `comparator_cases` deck uses KLU too, which halves its time with unchanged figures at tt and ff. Moving its dips and pulses earlier saved little more and moved the stretch delay of the second dip at ff from 1.55 ns to 0.27 ns, so its timing is kept.
