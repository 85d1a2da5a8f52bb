# Phase mux: extracted layout loses edges at the slow corner

## What failed

The selector arms one mux cell for each output edge, and the cell must be armed (its armedb falls) before its own phase rises. With the schematic of the phase mux and its wire estimates of 4 fF, the word bench at ss (1.71 V, 125 °C) and W = 4.25 has a least arming slack of 273 ps. With no wire load on the mux at all it has 346 ps.

With the extracted netlist of the drawn mux the word bench fails at ss. At W = 4.25 it gave 7 output edges in 72.8 ns in place of about 55, mostly half-periods of 12 steps where 4 and 5 are due, so a cell fires a ring period late and an edge is lost.

## Cause

The extraction of the first drawing put these loads on the mux nets:

| Nets | Extracted wire load | Schematic estimate |
|---|---|---|
| ph0 to ph7 | 27.6 fF each | 4 fF |
| line0 to line3 (nor pair outputs into the pulse nand) | 42.2 to 42.8 fF | 4 fF |
| latch_en, latch_enb, select, selectb, rst | 19 to 24 fF | none |
| d0 to d7 | 8 to 9 fF | none |
| q0 to q7 | 6.6 fF | none |
| inner nodes of each cell (phb, s1, m1, m2, x) | 5 to 6 fF | none |

No single group causes the failure. Removing only the pair-line, control-line or phase-line capacitors still loses edges, while removing all of them gives no lost edge and 346 ps of slack.

The extra wiring slows the loop. In the failing runs the time from a phase edge to the pulse is 420 to 480 ps, against 375 to 400 ps with the schematic, and the load of the phase lines doubles their rise time (10% to 90%) from 118 ps to 245 ps. The slower loop is not the whole cause, though, as the runs under Status show.

## Changes made

The changes below were tried in turn on a copy of the layout script and the schematic. None of them kept every edge at ss, so none was kept: the project's layout and schematic are still those of the first drawing. Every drawing tried passed DRC, LVS and extraction, with a phase-line spread under 0.3% and an area of 84.6 x 69.0 µm (5838 µm²).

1. The pair lines lost their grounded shields. Only one pair line switches at a time, so the four lines now lie at a pitch of 1.2 µm between two grounded dummy tracks. The pulse row was moved left next to the bundle, and the nand inputs lie on every second row between two grounded rows.
2. The pair-line bundle was moved from the left edge to between the phase bundle and the slices, so the line stub of each slice crosses only its own bundle. The nand now sits under the pair-line bundle, so its inputs are about 21 µm long in place of 46 µm. The clock and clear stubs now cross the pair lines. Each line sees the same pattern of phases, so the lines stay equal.
3. latch_enb was moved 10 slots away from latch_en onto a row three rows from that of latch_en, because the two enables switch in opposite directions. Their coupling fell from 5.96 fF to 3.24 fF.
4. The nor pull-downs, the slave pass nfet and the master pull-down were widened from 0.84 to 1.5 µm, and the latch from 0.84/1.26 to 1.5/1.89 µm. With no wire load these changes raise the slack from 346 ps to 364 ps.
5. The dummy tracks of the pair-line bundle were moved 0.5 µm further out, which evens the four line loads to a spread of 1.4%.

## Results

Every figure below comes from the word bench at ss (1.71 V) on an extracted layout of `make layout`, at W = 4.25 unless stated. A run named with a drawing is a `signoff sim` run of the tree with that drawing and the mux's layout key in the loop's configuration. The other runs were made from the folder of the first run, with chosen capacitors or device widths of the extracted phase_mux subcircuit changed, and name the drawing they start from.

| Run | Drawing | Pair lines | Phase lines | Result |
|---|---|---|---|---|
| base_ss_w425, first drawing of 3df8e3d | first | 42.2 to 42.8 fF | 27.6 fF | 7 edges, fails |
| s1_all_half, every mux capacitor halved | first | 21 fF | 13.8 fF | 13 edges, fails |
| s2_lines03_ctl05, pair lines at 0.3 and control lines at 0.5 | first | 12.7 fF | 27.6 fF | 11 edges, fails |
| d_v1 | change 1 | 32.7 to 33.7 fF | 27.6 fF | 7 edges, fails |
| d_v1_nor25, nor pull-downs of 2.1 µm | change 1 | 32.7 to 33.7 fF | 27.6 fF | 10 edges, fails |
| v3_ss_w425, drawing of changes 1 to 4 | changes 1 to 4 | 25.2 to 26.1 fF | 28.7 fF | 10 edges, fails |
| fA_v3_noph, no phase-line capacitors | changes 1 to 4 | 25.2 to 26.1 fF | none | 10 edges, fails |
| fB_v3_noctl, no control-line capacitors | changes 1 to 4 | 25.2 to 26.1 fF | 28.7 fF | 10 edges, fails |
| e8_v3_only_ph_ctl, only phase and control lines loaded | changes 1 to 4 | none | 28.7 fF | 9 edges, fails |
| e7_v3_clear_nand, nor pull-ups, clear nfets and nand nfets widened | changes 1 to 4 | 25.2 to 26.1 fF | 28.7 fF | 12 edges, fails |
| e9_v3_nocap, no mux capacitors | changes 1 to 4 | none | none | 0 edges, 364 ps |
| v4_ss_w425, drawing of changes 1 to 5 | changes 1 to 5 | 25.5 to 25.8 fF | 28.8 fF | 10 edges, fails |
| v4_ss_w45, drawing of changes 1 to 5, W = 4.5 | changes 1 to 5 | 25.5 to 25.8 fF | 28.8 fF | 5 edges in the window, fails |
| v4_ss_w475, drawing of changes 1 to 5, W = 4.75 | changes 1 to 5 | 25.5 to 25.8 fF | 28.8 fF | 9 edges in the window, fails |
| h1_v4_ph_ctl_d_half, phase, control and d lines halved | changes 1 to 5 | 25.5 to 25.8 fF | 14.4 fF | 10 edges, fails |
| k1_v4_all_half, every mux capacitor halved | changes 1 to 5 | 12.8 fF | 14.4 fF | 9 edges, fails |
| k2_v4_all_quarter, every mux capacitor at a quarter | changes 1 to 5 | 6.4 fF | 7.2 fF | 9 edges, fails |

At the typical and fast corners the extracted mux works. At W = 4.25 the word bench gave no lost edge with 358.8 ps of arming slack at tt and 620.1 ps at ff (runs v3_tt_w425 and v3_ff_w425, drawing of changes 1 to 4).

## The lock bench with the drawn mux

The lock bench was run at tt and ff with the first drawing's extracted netlist in place of the mux schematic (`signoff sim` of the tree of d79cf80 with the mux's layout key added to a copy of the loop's configuration, runs lockx_tt and lockx_ff). The mux loads each phase line with 42 to 46 fF, against 16.2 fF for the schematic with its estimates. Every lock row was still met, and the figures moved little against the schematic figures of CI run 6 (f35781d). The power rose with the wiring load. At ss the selector loses edges at W = 4 to 4.75 with the extracted mux, so the frequency row at W = 4 fails there.

| Figure | tt, schematic | tt, extracted mux | ff, schematic | ff, extracted mux |
| --- | --- | --- | --- | --- |
| Lock phase error | 84.3 ps | 84.8 ps | 90.6 ps | 89.7 ps |
| Model against transistors | 11.1% | 11.1% | 12.9% | 12.7% |
| Count error | 0 | 0 | 0 | 0 |
| Correction ratio | 0.990 | 0.996 | 1.014 | 0.974 |
| Frequency error, W = 4 | 0.0131% | 0.0127% | 0.0053% | 0.0049% |
| Frequency error, W = 5.25 | 0.0050% | 0.0048% | 0.0039% | 0.0002% |
| Narrowest pulse in lock | 1.232 ns | 1.232 ns | 1.246 ns | 1.246 ns |
| Power at W = 4 | 6.24 mW | 7.01 mW | | 7.77 mW |

## Status

The selector still loses edges at ss with the extracted mux, so this failure is open. The changes above cut the pair-line load by 40% and the coupling between the latch enables by half, and they passed DRC and LVS, but no run with the drawn wiring kept every edge at ss. These are the first four attempts at this failure.

Note that the failure does not scale with the wire load. With the devices of changes 1 to 4 and no mux capacitors the slack is 364 ps, yet every mux capacitor at a quarter of its extracted value still loses edges, although that load is close to the schematic's estimates (run k2_v4_all_quarter). The lost edges are therefore not explained by a longer arming path alone. In most failing runs the first error follows a half-period of five steps. The path that is selected next still holds the pick of two edges before, so the cell of that earlier edge is armed again (for example cell 4 in place of cell 5 after the edges of cells 4 and 1). In one run (e7_v3_clear_nand) a cell armed about 90 ps before its phase still fired a ring period late. Both point at a margin in the accumulator's capture of the pulse or inside the cell flip-flop, which the estimates of the schematic do not model.

If you continue this work, look first at the inner nodes of the cell (s1, m1, m2, x) and their coupling to the phase and enable lines in a run with every mux capacitor at a quarter, where the loop is just failing. Then compare the latch window, the pulse gap and the capture of the accumulator with a run of the schematic, edge by edge.
