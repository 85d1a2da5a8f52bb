# Ring phase spacing: phase 0 and phase 4 late in the whole IP

## What failed

The `vco` bench measures the eight phase lines ph0 to ph7 with the ring at its 400 MHz band and vctrl, over eight ring cycles from 28 ns with 5 ps steps. Each line is loaded as in the whole IP, with the gates given as the capacitance that draws the same charge from a phase buffer (see the table below). With these loads the worst adjacent rising-edge spacing missed the 8 ps of the `ring_phase_spacing` row at every corner. At tt phase 0 came about 14 ps late and phase 4 about 7 ps late.

| Corner | Worst rising spacing error | Worst falling spacing error | Run |
|---|---|---|---|
| tt | 14.39 ps | 10.86 ps | `signoff sim signoff/zamfly.toml vco --corner tt` on 1e8d5a8, schematic |
| ss | 16.35 ps | 14.78 ps | the same at ss on a7ba381, schematic |
| ff | 12.81 ps | 8.61 ps | the same at ff on a7ba381, schematic |

A transient of the whole IP gave the same pattern, so the bench's loads are not the cause. That run held the pump off and vctrl at 0.8707 V in band 4, ran the selector at W = 4 for 46 ns with 10 ps steps, and was made by hand at tt on the schematic of 4f05b4d. Its worst spacing error was 14.2 ps.

| Spacing (ps), tt | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 4 | 4 to 5 | 5 to 6 | 6 to 7 | 7 to 0 |
|---|---|---|---|---|---|---|---|---|
| `vco` bench, loads as in the whole IP | 298.10 | 312.49 | 312.49 | 319.40 | 305.57 | 312.48 | 312.49 | 326.88 |
| Whole IP, W = 4 | 298.29 | 312.44 | 312.58 | 320.47 | 304.36 | 312.44 | 312.57 | 326.48 |

## Cause

The toggle's run synchroniser clocks two flip-flops from ph0 and one from ph4 (review row L15). No other load on the lines differs enough to matter. Each load was measured as charge from phase buffers driven by ideal 400 MHz phases, and each was then put alone on the ring in a copy of the bench's spacing run at tt, made by hand on the schematic.

| Load | Lines | Charge-equivalent load, tt (ss, ff) | Spacing error alone, tt |
|---|---|---|---|
| None beyond 40 fF a line | every line | | 0.010 ps |
| Run synchroniser flip-flops | ph0, ph4 | 7.9 and 3.8 fF (7.2 and 4.1, 8.3 and 3.8) | 12.0 ps |
| Phase mux, in reset | every line | 14.2 fF (14.1, 15.8), with 1.1 fF more on the line of the armed cell | 2.0 ps |
| Stretch copy flip-flops | every line | 5.4 fF (4.9, 5.8) | 0.004 ps |
| Divider and comparator cores on the second buffers | aux0, aux2, aux4, aux6 | 19.1 fF on clk_c, 10.8 fF on the others | 0.018 ps |

The phase mux's extra load sits on the line whose cell is armed, and the selector only takes edges from armed cells, so every edge that it uses carries the same delay. The bench leaves that load out. The second buffer isolates the ring nodes from the divider and the comparator, so the dummy taps on aux1, aux3, aux5 and aux7, which drive nothing, do not unbalance the ring either.

## Fix

The ring and its buffers are not changed. The synchroniser's flip-flops move to clk_c and clk_d in the change for review row L15, and with the bench's 7.9 and 3.8 fF moved to aux0 and aux4 a copy of the spacing run reads 0.006 ps at tt, 0.006 ps at ss and 0.013 ps at ff (by hand on the schematic of a7ba381). Dummy flip-flops on the other six phase lines would also balance them, but once the synchroniser leaves ph0 and ph4 those dummies would put the same error back, so none are added. When the L15 change is merged, you must move `Csync0` and `Csync4` in the `vco` bench to aux0 and aux4 to match it.

## Pair skew

At vdd/2 each ring node is high for less than half a period: 109.6 ps less at tt, 80.6 ps at ss and 118.4 ps at ff (the `vco` runs above). Each phase line is high for 54 to 74 ps less. So at tt p_i rises and n_i falls at vdd/2 about 109 ps apart on every pair. This skew comes from the shape of the node waveform around vdd/2 and is the same on every node, so it moves no rising edge against another and no falling edge against another. The rising and the falling edges of the ring nodes are each spaced within 0.03 ps with equal loads. The selector times its edges from rising phase edges alone, so the skew is not a spacing error and has no row. The bench prints it as `node_high_skew_ps` and `line_high_skew_ps`.

## Tile clock duty

The duty error that review row L20 gives (half-periods of 4.047 and 3.953 steps at tt) does not come from the ring. In the whole-IP run above the tile clock was high for 4.030 steps and low for 3.970, 18.5 ps apart. It rose 900.8 ps after the rising edge of ph0 and fell 916.1 ps after that of ph4, so the selector's falling edge is 15.3 ps slower than its rising one, as in the toggle's output skew (toggle_output_skew). Because the synchroniser delays ph0 more than ph4, the time from phase 0 to phase 4 was 6.2 ps short of half a period, which takes 12.4 ps off the difference. Once the lines are balanced, the tile clock's half-periods will therefore differ by about 31 ps at tt unless the toggle's skew is removed.

The lock bench now prints these figures from its in-lock run at W = 4 before the reference step. At tt it gave 4.031 and 3.970 steps, 19.3 ps apart (`signoff sim signoff/zamfly.toml lock --corner tt` on a7ba381, schematic).
