# zamfly

zamfly is a per-tile clock generator IP for a many-core SoC on SKY130 at 1.8 V, designed at transistor level. A charge-pump PLL locks an eight-phase ring to 400 MHz, eight times a 50 MHz reference. A two-path flying-adder selector builds each tile's clock, 200 to 400 MHz (1600/W MHz for a word W of 4 to 8 in quarter steps), out of the eight phases, and changes frequency on the next edge. A droop comparator with four cores watches the tile supply against its own RC average and makes the selector stretch the period while the supply dips. A SystemVerilog control logic on the reference calibrates the ring band, the pump current and the filter's preset tap, declares lock, trims the comparator and releases the stretch.

```
 ref_in ─50Ω─► refbuf ─► PFD ─► pump (code) ─► filter ─ vctrl ─► ring (band) ─► φ0..φ7
                          ▲                      ▲ preset ladder (tap)           │
                          └──────── fb ◄── TSPC ÷8 ◄── divider buffer ◄──────────┤
         bias (bandgap current) ──► pump, ring tail                               │
 vtile ─► RC average ─► threshold tap ─► four StrongARM cores (φ0, φ2, φ4, φ6) ─► stretch latch
 φ0..φ7 buffers ─► stretch copies, two accumulator paths ─► latches ─► phase mux ─► toggle ─► buffer ─► clk_out
 control logic (rtl/, reference clock, fb counter): band, pump code and preset tap, lock, trim, registers, release
```

## Results

The figures below come from one clean-clone `.ci/run` of commit aa4e2fb with an empty HOME on 8 cores (run 1), which took 105 minutes. Every transistor figure comes from the schematic netlists with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. A dash means not measured, and the reason stands in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lock, worst phase error over the last 20 cycles of the settling run | at most 200 ps | 89.0 ps | 96.4 ps | 84.1 ps | schematic |
| Settling run length, until the last 20 cycles stay under 100 ps | | 1.22 µs | 1.22 µs | 2.02 µs | schematic |
| Model against the transistors after the 2 ns start error | at most 20% | 11.6% | 15.1% | 7.5% | model and schematic |
| Loop bandwidth | 1 to 4 MHz | 1.97 MHz | 2.53 MHz | 1.40 MHz | model |
| Jitter peaking | at most 1.5 dB | 0.67 dB | 0.47 dB | 1.04 dB | model |
| Reference spur at the ring (stretch) | at most -35 dBc | -96.0 dBc | -62.9 dBc | -71.0 dBc | model |
| Logic's codes (band, pump code, preset tap) | | 4, 2, 13 | 4, 3, 15 | 3, 1, 14 | model |
| Ring cycles per divider cycle, error | 0 | 0 | 0 | 0 | schematic |
| Correction after a 200 ps reference step | 0.5 to 2 | 1.10 | 0.95 | 1.01 | schematic |
| Frequency error at W = 4, in lock | at most 0.1% | 0.016% | 0.034% | 0.064% | schematic |
| Frequency error at W = 5.25, in lock | at most 0.1% | 0.003% | 0.025% | 0.067% | schematic |
| Narrowest pulse in lock | at least 1.1 ns | 1.22 ns | 1.20 ns | 1.24 ns | schematic |
| Power at W = 4 in lock | at most 24 mW | 6.23 mW | 5.67 mW | 6.92 mW | schematic |
| Narrowest pulse, selector bench | at least 1.1 ns | 1.23 ns | 1.18 ns | 1.24 ns | schematic |
| Spur offset against the first-order spur law | at most 1% | 0.11% | 0.04% | 0.02% | schematic and model |
| Stretch copy resolution time (project row) | at least 1 ns | 0.81 ns | 0.68 ns | 0.91 ns | schematic |
| Edge placement error (project row) | at most 8 ps | 14.5 ps | 33.8 ps | 16.8 ps | schematic (run 3) |
| Trip of a 50 mV threshold after trim, worst core | 35 to 65 mV | 47.2 mV | 44.1 mV | 49.2 mV | schematic |
| Trip with mismatch, 20 samples at tt | 35 to 65 mV | 46.4 to 50.9 mV | | | schematic |
| First stretched edge after the crossing, W = 4 | at most 8 ns | 6.49 ns | 7.30 ns | 6.38 ns | schematic (ff: run 2) |
| First stretched edge after the crossing, W = 6 | at most 8 ns | 8.07 ns | 8.51 ns | 7.63 ns | schematic (ff: run 2) |
| Narrowest pulse while a stretch starts and is released | at least 1.1 ns | 1.23 ns | 1.19 ns | 1.24 ns | schematic (ff: run 2) |
| Failed checks of the logic bench | 0 | 0 | | | model |
| Unknown outputs after reset, Icarus | 0 | 0 | | | RTL |
| Calibration failure flagged | 1 | 1 | | | model |

The run ended SIGNOFF FAIL for two reasons that the next commit answers without a rerun of the whole CI. The droop bench stopped at ff at both words, because the comparator cores leave the operating point tripped and held the stretch latch through the bench's opening release. The release now comes after the clear, and the ff figures above come from `signoff sim signoff/zamfly.toml droop --corner ff` at W = 4 and 6 with that change (run 2), which also gave the same figures as run 1 at tt (W = 4 and 6) and ss (W = 4). The comparator's swapped-input fault stopped the bench in place of failing its row, and a core that trips before any dip now reports a trip of 0 mV. That change was run at tt with the fault applied to a copy (trip missed at 0 mV) and without it (the same 47.22 mV and 20 samples as above). Everything else that failed stands in `signoff/pending`. The selector misses its depth-change row at tt and ss and its depth-2 stretch row by 0.004 steps at tt, both of which the older generated selector met. The duty cycle at W = 4 is 50.2% at tt, 51.1% at ss and 50.1% at ff. The next commit with those two mends, 137d563, passed its own clean-clone CI run in 90 minutes.

A later set of selector and comparator changes met every selector row on the selector bench but the edge placement and the depth-2 stretch at ss, and was taken out again after its clean-clone CI run showed a fault at W = 6 in the droop bench; its figures are in `doc/failures/selector_w6_regression.md`. Two of them, the depth held in each path and both candidate picks formed ahead, were then built again alone and taken out again, because the lock bench's whole-IP run at W = 5.25 at ss slipped a step at every half-period with them (-16.0% in the clean-clone CI run of 6db8033). A comparator whose cores set the stretch latch directly met the stretch latency at W = 6 at tt and ss but stopped the droop bench at ff, W = 4, and was not kept (`doc/failures/droop_stretch_latency.md`).

A change to the toggle flip-flop's slave and the tile clock buffer made the tile clock rise and fall alike at every corner and met the depth-1 and first-edge stretch rows at every corner on the selector bench, but its clean-clone CI run (d046521) gave a frequency error of 0.106% at W = 5.25 at ff in the lock bench, so it was taken out again (`doc/failures/toggle_output_skew.md`). The edge placement is now counted from each case's first rising edge, because the falling edge before it comes from the deck's starting state. The placement figures in the table were measured again that way from the waveforms of `signoff sim signoff/zamfly.toml selector` at each corner on the circuits of 6acfbeb, which are this commit's (run 3).

## Set-up

You need the `signoff` command, ngspice, Verilator, Icarus Verilog, g++, Python 3 with NumPy and the SKY130 kit under `PDK_ROOT`. `signoff` is the project's sign-off tool, and only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure stands on the list in `signoff/pending`, which also names every part of the specification that is not built yet.

Run the main job, the whole IP on transistors from the logic's preset codes with a 2 ns phase error until it has settled, at a corner and word of your choice (the defaults are `CORNER=tt W=4`):

```
make loop
```

It prints every simulation as it starts and ends, then every 5 reference cycles the simulated time, the phase error of the last cycle, the worst of the last 20 and the time left at most. It ends once the worst phase error of the last 20 reference cycles is under 100 ps, half the lock rows' 200 ps, or at 4 µs, and prints its figures and its run time. `make word`, `make droop`, `make model` and the one-bench targets follow their bench's log in the same way.

Pass the tests (the measurement code's unit tests, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` installs the packages that the tests use and then runs `make test`. A whole-IP ngspice run holds about 3.4 GB, because every kit device carries its own model copy. `make test` therefore runs at most six benches at once (`JOBS`), and every large run first reserves its memory in a ledger that all benches on the machine share, waiting while others hold too much. A larger run that waits keeps smaller ones from taking the room it needs. The lock bench's chain of runs sets the time of the whole run, so its simulations run at normal priority and those of the other command benches at `nice 10`.

## Commands

| Command | What it runs |
|---|---|
| `make loop CORNER=ss W=4` | whole IP on transistors from the preset codes until it has settled |
| `make word W=5.25` | selector at one word, mean frequency and narrowest pulse |
| `make droop` | comparator and selector under a supply dip |
| `make lock`, `make selector`, `make comparator`, `make vco`, `make pump` | one bench at `CORNER` |
| `make lock_cap` | the lock bench with its runs capped at 25 ps steps in place of 20 ps, to compare |
| `make model CORNER=tt STEP=phase` | measures the blocks at the corner, runs the logic's cold start in the model, then prints the model's phase or frequency step response |
| `make logic` | the logic bench around the model, and the reset test in Icarus |
| `make model-test` | builds the model and runs its own tests |
| `make unit` | unit tests of the measurement code, the model and the logic |
| `make test` | unit tests, then `signoff run` on each configuration |

A corner other than `tt`, `ss` or `ff`, or a word outside 4 to 6 in quarter steps, stops with a one-line error before anything runs. `make layout` and `make datasheet` are not built yet and say so.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file, each a hand-written subcircuit of kit devices; `pll.spice`, `selector.spice` and `zamfly.spice` wire them |
| `rtl/` | the control logic in SystemVerilog, described in `rtl/README.md` |
| `model/` | the event-driven C++ loop model around the Verilated logic, its measurement code and its tests |
| `benches/` | ngspice decks and the scripts of the command benches |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review, changes to the plan, the crossings and the notes on design failures |
| `tests/` | unit tests, with the inputs the project writes in `tests/cases/` and outside files in `tests/fixtures/` |
