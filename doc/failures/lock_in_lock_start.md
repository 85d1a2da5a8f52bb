# Lock bench: the in-lock runs started away from lock

## What failed

With the loop runs capped at 20 ps steps, the clean-clone CI run of 936a04d gave a frequency error of -0.1545% at W = 4 at tt, against the 0.1% of `frequency_w4`, and -0.0519% (tt) and -0.0544% (ss) at W = 5.25. The same rows had read 0.016% and 0.003% at tt with 50 ps steps.

## Cause

The ring of the W = 4 run ran at 398.4 MHz over the first reference cycle and came up to 399.75 MHz by the tenth, so the loop was still pulling a phase error out. Its divider's first edge came at 3.075 ns, while the reference had been placed on the PLL start run's first edge at 3.443 ns. The first comparison therefore gave a 335 ps down pulse (5.7 fC on C2), and the loop spent the window taking the ring's phase back.

Neither the PLL nor the ring differs that much. The whole IP left free at the trimmed vctrl ran within 0.02% of the PLL, and its first divider edge came 32 ps after the PLL's. The difference came from the whole IP's operating point. With only p0 and n0 held, the whole IP's ring started 0.45 ns earlier with the pump enabled than with it disabled (first phase 4 edge at 1.404 ns against 1.857 ns), because the operating point of the 2,600 devices took another path. The PLL alone started at the same time either way (first divider edge 3.4401 ns against 3.4427 ns). A start run with the pump disabled could therefore not time the real run.

## Fix

Every loop run now starts with all eight ring nodes held in the differential pattern of the vco bench. With that start the whole IP gave its first divider edge at 3.4724 ns and its phase 4 edges at the same times (within 1 ps up to 6.8 ns) with the pump enabled and disabled. The in-lock runs take their reference and the selector's release from one start run of the whole IP itself, and move vctrl by the difference between its ring and the PLL's. The bench prints the ring's error over the first reference cycle of each window.

With the start timed that way, the W = 4 run's ring still ran -0.088% (tt) and -0.140% (ss) off 400 MHz over the first cycle of its window, and the row read -0.047% and -0.081%. The start runs had trimmed vctrl with the pump off. With the pump on, its switching ripples vctrl every cycle, the ring's average over that ripple is lower than at the mean voltage, and the lock point of C1 lies 0.9 mV (tt), 2.5 mV (ss) and 0.5 mV (ff) above the pump-off trim. The PLL is now trimmed with its pump on and its reference on the divider's first edge, over the second and third reference cycles, where the windows begin. Three such runs of 64 ns brought the PLL's ring within 0.0002% (tt), 0.0011% (ss) and 0.0002% (ff).

The W = 5.25 run was first started from the C1 and C2 voltages at the end of the settling run, moved by the same amount. At ss its ring ran -0.0634% off 400 MHz over the first reference cycle of the window, and the row read -0.0676%. The settling run stops once its phase error is under 100 ps, while its C1 is still about 1 mV above the lock point (0.8756 V against 0.8746 V), and the pull-in of that millivolt fills the three-cycle window. The W = 5.25 run therefore starts from the trimmed start of the W = 4 run, with C1 and C2 at the lock point, and runs beside it. The frequency of the tile clock is measured over whole cycles of phases, paths and fraction (16 output periods at W = 5.25), because each phase cell adds its own delay to an edge and a window that ends on another phase carries the difference.
