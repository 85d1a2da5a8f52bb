# Selector: a depth written during a stretch loses a ring period

## What failed

In case e of the selector bench (W = 4, the stretch on, the depth written from 2 to 0) the typical corner ran 6.10Δ, 11.93Δ and then 4.03Δ, 3.96Δ. One capture was lost at the change, so the tile clock skipped a whole ring period. Before and after the change the half-periods were right, so the paths stayed one half-period apart.

## Cause

The rotate selects are formed from the selected stretch copy and the depth in force. The depth register loads on the pulse of the load edge, so at that edge the depth changes while the latches are open, about 0.3 ns after the pulse, and the pick moves from the cell two steps on back to the cell four steps after the edge. At W = 4 that cell's phase comes 1.25 ns after the edge, and the late move armed it too late. The plan's rule that a new depth changes only the amounts captured after the load edge no longer holds in this arrangement, because the amount is not captured at an edge.

## Attempt 4: depth held per path

Each path held the depth in two latches of its own, beside its copy select and with the same enable. They followed the depth register's input, the value that the register takes at the next tick, while the mux shows the other path, and they held it while the path's own window was open. A depth written during a stretch therefore reached a path only before that path's window opens. Each path decoded its latches into depth 1, depth 2 and no slip, and both codes that can be caught while the two bits change (00 and 11) decode to no slip. The same held depth set the slip that the path keeps for the other path's next sum.

Latches on the register's output, tried in the change that was taken out after the W = 6 fault, left 5.88Δ at tt.

Case e on the selector bench, longest half-period after the write, at most 4.1Δ (schematic). Each run is `signoff sim signoff/zamfly.toml selector --corner C` and is named by its output folder under `build/`.

| Corner | Before (run sel_base_tt) | With the depth latches | Run |
|---|---|---|---|
| tt | 11.93Δ | 4.05Δ | sel_new1_tt |
| ss | 9.80Δ (CI run of aa4e2fb) | 4.12Δ, and 12.12Δ outside the window | sel_new1_ss |
| ff | not recorded | 4.02Δ | sel_new1_ff |

The change held at tt and ff, where the output runs 6.11Δ and then 3.93Δ, 4.05Δ at tt with no period lost. At ss it does not. There the new depth appears to take effect one half-period sooner than at tt, and that half-period, from 27.5 ns to 31.3 ns, runs 12.12Δ (4Δ and a lost ring period). The row does not show it, because that half-period starts before window e opens at 29 ns, so the row's 4.12Δ at ss understates the miss. The cause at ss has not been traced. A likely candidate is a race at the latches between the depth register's input changing on the tick and the select turning to the path. A row `selector_depth_write` read every half-period from the write's load at 23 ns to the end of case e, so the lost capture shows there (12.12Δ at ss, and 6.12Δ at tt and 6.03Δ at ff from the depth-2 stretch before the new depth takes hold, read from the waveforms of runs sel_new2_tt, sel_new2_ss and sel_new2_ff).

In the clean-clone CI run of 6db8033, which held the change, the lock bench's whole-IP run at W = 5.25 at ss gave a frequency error of -16.0% over 8 output cycles, against 0.025% and a correction of 0.95 in the clean-clone CI run of aa4e2fb, which has the same selector, and the correction was 0.79. -16.0% is exactly 5.25 against 6.25 steps, so the selector slipped by one step at every half-period there. In that run the deck holds `clear` and `release` low and the depth inputs at 00, and the comparator's stretch latch leaves the operating point set ("Droop bench: no stretch from the first dip at ff"), so `stretching` is likely high throughout and only the depth keeps the slip off; the run saves no `stretching` waveform, so this was read from the deck and not seen. At W = 4 at ss (-0.026%) and at tt and ff at both words the frequency rows were met. The cause was not traced. The change was taken out again, with its W = 6 case and the row `selector_depth_write`, and the selector is that of 137d563.

## Attempt 4 traced on the selector alone at W = 5.25

The depth latches were put back and run on the selector alone, started as the lock bench starts its whole-IP run in lock. The case deck held W = 5.25 and depth 0 on the inputs from the start, with no word load, and `stretching` high from the start through 1 kohm. It started from the operating point with no `.ic` on the selector, released `rstb` on a rising edge of phase 4 at 9.25 ns, and ran to 45 ns. The selector left reset at 15.94 ns, when the path select first rose. Each run is `signoff sim` of the selector bench at ss with `--case` on that deck (schematic), named by its output folder under `build/`.

| Circuit and start | Half-periods after the release | Mean half-period | Run |
|---|---|---|---|
| With the depth latches | 5.08, 4.87, 5.12, 5.88, 5.12, 4.87, 5.18, 5.83 and on | 5.248Δ over the first 16, 5.24Δ over the first 4 | fs_new45_ss |
| Without them (137d563) | 5.08, 4.87, 5.12, 5.87, 5.12, 4.86, 5.18 (a 30 ns run) | 5.24Δ over the first 4 | fs_head_ss |
| With them, path A's depth latches forced to depth 1 by an `.ic` | the same within 3 mΔ | 5.248Δ | fs_ic_ss |
| With them, device bypass off as in the lock bench's deck | the same as fs_new45_ss | 5.248Δ | fs_bypass_ss |
| With them, `stretching` low until 21.3 ns and then high | the same within 20 mΔ | 5.248Δ | fs_late_ss |
| With them, `stretching` held at half the supply (the copies read it as low) | the same within 15 mΔ | 5.248Δ | fs_midstretch_ss |
| With them, ring phases with 300 ps edges in place of 100 ps | within 50 mΔ of fs_new45_ss | 5.248Δ | fs_slowphase_ss |

No step slipped and no capture was lost, with either circuit, so this start does not reproduce the -16.0% of the whole IP. The saved nodes show why the depth latches cannot slip here:

- Path A's depth latches open only while the select shows path B. The select is held on path A through reset, so they kept their operating-point value (11 in this deck, which decodes to no slip) until the release. They opened at 15.94 ns and took the register's input (00) before path A's pick select `slip_a` rose at about 16.5 ns. Forced to 01 by the `.ic`, `one_a` had fallen to 0.11 V by 16.5 ns, and the first pick was not slipped either.
- Path B's depth latches are open in reset and read 00 throughout.
- Through reset `take` is high and the depth register loads 00 on every tick, so `depth_next` and `depth_cur` stay at 0 after the release.
- The decode gives `none_a` and `none_b` high and `one` and `two` low, the keep latches `s_a0`, `s_a1`, `s_b0` and `s_b1` stay at 0, and the rotate selects `rox_a0` and `rox_b0` stay high, so neither path adds a slip to the other.

With the stretch on, the pick goes through the slipped pick (`y`), two gates behind the target. Over the first seven edges after the release the latest latch input settled at least 508 ps ahead of the close with the latches (fs_new_ss) and 762 ps without them (fs_head_ss), and at least 392 ps with the latches over the whole 45 ns run (fs_new45_ss). The pick therefore does not miss the close at ss on this deck either.

Note that a frequency error of -16.0% over 8 output cycles does not tell a slip of one step at every half-period from a ring period (8Δ) lost at every eighth half-period, which is the fault seen at ss in case e. The lock bench saves only `fb`, `clk_c` and `clk_out` in that run and reports the mean frequency, so `stretching` and the selector's nodes are not known, and the half-periods of that run were not read.

## Fix

None yet. The cause of the whole-IP slip has not been found, because the selector alone does not show it. The next whole-IP run at W = 5.25 at ss with the depth latches should save `stretching`, the path select and the depth latch outputs and print the half-periods of `clk_out`, so that the fault is seen before the circuit is changed again.
