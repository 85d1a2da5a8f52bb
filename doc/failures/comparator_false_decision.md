# Comparator false decision at ff

## What failed

At ff the comparator bench reported a trip of 37.3 mV for core d, while cores a, b and c tripped at 49.2 to 50.1 mV with the same trim code (15) and identical devices.

## Cause

Core d made one wrong decision on its clock edge at 33.125 ns. The preamplifier held 55 mV in the no-trip direction, and the decisions before and after it were right, so `trip_d` rose at 33.45 ns and fell again at 35.86 ns. The first rise was taken as the trip. On that edge the simulator crossed the whole regeneration of the core in two steps of 26 ps and 39 ps, and `y` fell instead of `x`. The same deck and solver, run again outside signoff, made the right decision there, and the KLU runs did too. Core a made a similar wrong decision at 87.7 ns in the same run, after its trip. The fault is in the integration, not in the circuit.

## Fix

None in the circuit. The comparator bench now starts the ramp three clock periods earlier and uses KLU, and every core's first trip is a real one at tt, ss and ff. At ff a run with a 10 ps step limit on the ramp gives 49.5 to 50.3 mV for the four cores, against 49.2 to 50.1 mV with 50 ps. The hazard stays for any run with a 50 ps step limit, so a trip figure far from the other cores' must be checked for a lone rise of its core's output.

## Again at ff, after the stretch latch's third input

After the stretch latch's second gate became a three-input NAND (for `hold_stretch`), the comparator bench at ff read a trip of 34.5 mV: cores c and d tripped at 19.7 ns and 26.0 ns, about 15 mV early, while cores a and b gave 49.2 and 49.8 mV. The deck and its cores are otherwise unchanged; the extra nodes only moved the simulator's time points. The same deck run by hand with signoff's ngspice settings (ngbehavior hsa) gave the same wrong decisions at a 50 ps step limit, and the right ones at 20 ps and 10 ps: 50.33, 49.79, 50.06 and 49.51 mV for cores a to d at both, within 1 uV of each other, in 61 s and 125 s against 68 s at 50 ps.

The ramp now runs at steps of at most 20 ps, and `signoff sim comparator` then read 47.22, 44.66 and 49.51 mV at tt, ss and ff (schematic, runs comp_tt, comp_ss and comp_ff of 6eaaf43).

## In the trim search, at ff with mismatch

The same run at ff gave 20 mismatch samples from 42.06 to 66.08 mV, and sample 5 missed the 65 mV limit: core c tripped at 66.08 mV on trim code 24, while cores a, b and d gave 50.3 to 50.9 mV. Its deck, rerun by hand with signoff's ngspice settings, kept the third trim bit on a wrong decision at 50 ps steps. At 20 ps steps the search gave core c code 18 and a trip of 51.15 mV. The trim search now runs at steps of at most 20 ps too, and the 20 samples at ff read 48.41 to 53.60 mV (schematic, rerun of comp_ff with this change). Samples run at tt alone in CI, so CI did not see this miss.
