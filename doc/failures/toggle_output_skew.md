# Toggle: the tile clock fell later than it rose at ss

## What failed

At the slow corner (ss, 1.71 V, 125 °C) the selector bench gave 5.13 steps for the longest half-period of a depth-1 stretch (`selector_stretch_depth1`) and 5.13 steps with the stretch on at the first edge (`selector_first_edge_stretch_max`), against 5.1. At W = 4 with no stretch the half-periods alternated between 4.10 and 3.89 steps, and the duty cycle was 51.1%. The pulses that clock the toggle came 3.90 to 4.02 steps apart, so the ring phases and the cells were not the cause (run sel_base_ss, schematic).

## Cause

From the rising pulse to the tile clock, a rising edge took 763 ps and a falling edge 803 ps at ss. The whole difference arose in the slave of the toggle flip-flop. Its store node fell in 86 ps when q rose, but rose in 127 ps when q fell, because a high level from the master had to pass the slave's pfet, which waited for the flip-flop's loaded clock inverter, and the nfet alone passes a high level slowly at a hot, low supply. At tt the difference was 12 ps and at ff (-40 °C, 1.89 V) 5 ps, so the skew followed the corner. These delays were read stage by stage from a copy of case a with the toggle's and the buffer's nodes saved (not a bench run).

## Attempt

The slave's pfet was given its own clock inverter, which drove nothing else and had an lvt pull-down, and twice its former width. The slave's nfet got a parallel finger. This took the skew at ss to about 1 ps, but at tt and ff the tile clock now rose 16 and 29 ps later than it fell. That remainder came from the last stage of the clock buffer, whose rise into 1 pF took 164 ps against a fall of 121 ps at ff but about 210 ps both ways at ss. The last two stages of the buffer were given twice the width, so the final edge took about 100 ps and its skew moved less with the corner, and the final pfet width set the mean skew. Copies of case a with the saved nodes gave a fall-minus-rise skew of 3.0, 1.4 and 6.0 ps at tt, ss and ff with 34 pfet fingers, and -7.3, -6.8 and -3.1 ps with 31. The buffer took 33.

With the flip-flop change alone the selector bench at ss gave 5.035 steps for the depth-1 stretch, 5.049 for the first-edge stretch, 6.133 for the depth-2 stretch and an edge placement of 94 ps (run sel_v2_ss, schematic). The circuit with 33 fingers gave these figures on the selector bench, `signoff sim signoff/zamfly.toml selector` at each corner (runs sel_base_tt, sel_base_ss and sel_base_ff before the change, sel_v4_tt, sel_v4_ss and sel_v4_ff after it, schematic). The placement is counted from each case's first rising edge in both columns (see below).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| W = 4, longest and shortest half-period (steps) | 4.013, 3.981 | 4.021, 3.951 | 4.104, 3.886 | 4.012, 3.891 | 4.004, 3.995 | 4.005, 3.995 |
| Duty cycle at W = 4 | 50.17% | 49.64% | 51.11% | 49.56% | 50.05% | 49.94% |
| Depth-1 stretch, longest half-period (steps) | 5.055 | 5.017 | 5.129 | 5.030 | 5.011 | 5.011 |
| First-edge stretch, longest half-period (steps) | 5.026 | 5.029 | 5.131 | 5.038 | 5.005 | 4.994 |
| Depth-2 stretch, longest half-period (steps) | 6.104 | 6.049 | 6.260 | 6.135 | 6.035 | 6.039 |
| Narrowest pulse | 1.228 ns | 1.217 ns | 1.181 ns | 1.213 ns | 1.241 ns | 1.232 ns |
| Edge placement | 14.5 ps | 20.8 ps | 33.8 ps | 30.3 ps | 16.8 ps | 14.4 ps |

With the change the tile clock followed the pulse. The pulses themselves alternate by 0.03 to 0.06 step at W = 4 (3.955, 4.014, 3.980, 4.017 steps at tt), which the old skew had partly hidden at tt, so the shortest half-period at tt fell from 3.981 to 3.951 steps. The depth-2 stretch at ss still ran 6.13 steps in the first half-period of each stretch, whose edge is captured about 0.12 step late when the slip changes from 0 to 2.

## Taken out

The droop bench gave a stretch latency at W = 6 of 8.01 ns at tt (8.07 before), 8.47 ns at ss (8.51) and 7.59 ns at ff (7.63), and 6.34 ns at ff at W = 4, and the lock bench at ss met every row (runs droop_v4_tt_w6, droop_v4_ss_w6, droop_v4_ff_w6, droop_v4_ff_w4 and lock_v4_ss, schematic). The clean-clone CI run of d046521, which held the change, then ended SIGNOFF FAIL on one row: the lock bench's whole-IP run at W = 5.25 at ff gave a frequency error of +0.106% over 10 output cycles, against at most 0.1%, and the run at W = 4 gave +0.081% over 79 cycles. The clean-clone CI run of aa4e2fb, with the old toggle and buffer, gave 0.067% and 0.064% there. In the run of d046521 the ring's period in the whole IP was 2483 ps at the start and 2496.9 ps on average in the W = 5.25 run, and the divider's edges came 19.97 ns apart, so the ring ran fast and the loop was still pulling it in; the tile clock's half-periods were whole patterns of 5 and 6 steps within 0.09 step. The toggle and the buffer load no ring phase and the supplies of that deck are ideal. That run's deck was then run again by ngspice alone with the old toggle and buffer, and with only the slave change, from the same starting point. The ring's first periods were 2490.8 and 2490.7 ps against 2483.1 ps, its mean periods 2501.2 and 2500.8 ps against 2496.9 ps, and the frequency errors -0.095% and -0.079% against +0.106%. These errors were taken over whole patterns between the reference edges at 23.3 and 63.3 ns, which gives the bench's +0.106% on the CI run's own waveform. So at ff the loop is still pulling the ring in during the two reference cycles that this row measures, and the row sits near its limit with either circuit: a small change in the selector moves the ring's start in the whole IP by a few picoseconds a period, through the solver's time steps or through a coupling that was not traced, and the row by 0.1%. The change was taken out again, and the toggle and the buffer are those of 6acfbeb.

## Placement measurement

The placement figure took every falling edge of the tile clock, including the one before the first rising edge. Reset holds the tile clock low, so that falling edge comes from the deck's starting state and not from a phase cell, and it set the figure: 54.5, 143.3 and 116.4 ps at tt, ss and ff on the circuits before this change, against 14.5, 33.8 and 16.8 ps without it (measured again from the waveforms of runs sel_base_tt, sel_base_ss and sel_base_ff). The bench now counts edges from each case's first rising edge, and that change is kept.

## Fix

None yet. The change can come back once the lock bench's whole-IP runs at ff start from a ring that the loop has settled in the whole IP, so that the frequency rows no longer sit near their limits with any selector, or once the coupling from the selector to the ring's start in that deck is found.
