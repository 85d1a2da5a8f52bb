# Comparator false decision at ff

## What failed

At ff the comparator bench reported a trip of 37.3 mV for core d, while cores a, b and c tripped at 49.2 to 50.1 mV with the same trim code (15) and identical devices.

## Cause

Core d made one wrong decision on its clock edge at 33.125 ns. The preamplifier held 55 mV in the no-trip direction, and the decisions before and after it were right, so `trip_d` rose at 33.45 ns and fell again at 35.86 ns. The first rise was taken as the trip. On that edge the simulator crossed the whole regeneration of the core in two steps of 26 ps and 39 ps, and `y` fell instead of `x`. The same deck and solver, run again outside signoff, made the right decision there, and the KLU runs did too. Core a made a similar wrong decision at 87.7 ns in the same run, after its trip. The fault is in the integration, not in the circuit.

## Fix

None in the circuit. The comparator bench now starts the ramp three clock periods earlier and uses KLU, and every core's first trip is a real one at tt, ss and ff. At ff a run with a 10 ps step limit on the ramp gives 49.5 to 50.3 mV for the four cores, against 49.2 to 50.1 mV with 50 ps. The hazard stays for any run with a 50 ps step limit, so a trip figure far from the other cores' must be checked for a lone rise of its core's output.

## Again at ff, after the stretch latch's third input

After the stretch latch's second gate became a three-input NAND (for `hold_stretch`), the comparator bench at ff read a trip of 34.5 mV: cores c and d tripped at 19.7 ns and 26.0 ns, about 15 mV early, while cores a and b gave 49.2 and 49.8 mV. The deck and its cores are otherwise unchanged; the extra nodes only moved the simulator's time points. The same deck run by hand with signoff's ngspice settings (ngbehavior hsa) gave the same wrong decisions at a 50 ps step limit, and the right ones at 20 ps and 10 ps: 50.33, 49.79, 50.06 and 49.51 mV for cores a to d at both, within 1 uV of each other, in 61 s and 125 s against 68 s at 50 ps.

The ramp now runs at steps of at most 20 ps. The trim search keeps its 50 ps steps, since it reads decisions at fixed times after the preamplifier has settled within 0.1 mV.
