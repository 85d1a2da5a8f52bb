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

The figures below come from the clean-clone `.ci/run` of commit f35781d on 2026-12-22 (run 6 of `doc/failures/ci_time.md`), which ended `SIGNOFF OPEN` for both configurations. Every transistor figure of the loop comes from the schematic netlists with junction areas and estimated wire loads: the phase mux is drawn, but the loop still simulates its schematic, for the reason given below the table. The figures from the extracted mux are its phase step in `signoff/phase_mux.toml` and the power in the lock bench's run lockx_tt of d79cf80. The lock rows come from three runs a corner, capped at 20 ps steps: the settling run of the PLL with the phase mux as a measured load (lock and model agreement), and two runs of the whole IP with every analog block on transistors, started exactly in lock (W = 4 with the 200 ps reference step, and W = 5.25). A blank means not measured, and every row not met stands in `signoff/pending` with its reason. The datasheet (`make datasheet`, `doc/datasheet.md`) gives every row with its tables and plots.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lock, worst phase error over the last 20 cycles of the settling run | at most 200 ps | 84.3 ps | 95.4 ps | 90.6 ps | schematic, PLL |
| Model against the transistors after the 2 ns start error | at most 20% | 11.1% | 16.5% | 12.9% | model and schematic |
| Ring cycles per divider cycle, error | 0 | 0 | 0 | 0 | schematic, whole IP |
| Correction after a 200 ps reference step | 0.5 to 2 | 0.99 | 1.00 | 1.01 | schematic, whole IP |
| Frequency error at W = 4, in lock | at most 0.1% | 0.013% | 0.026%, schematic only; fails with the drawn mux | 0.005% | schematic, whole IP |
| Frequency error at W = 5.25, in lock | at most 0.1% | 0.005% | 0.006% | 0.004% | schematic, whole IP |
| Narrowest pulse in lock | at least 1.1 ns | 1.23 ns | 1.20 ns, schematic only; fails with the drawn mux | 1.25 ns | schematic, whole IP |
| Power at W = 4 in lock | at most 24 mW | 6.24 mW (schematic), 7.01 mW with the drawn mux (lockx_tt) | | | schematic and extracted mux, whole IP |
| Loop bandwidth | 1 to 4 MHz | 1.99 MHz | 2.54 MHz | 1.40 MHz | model |
| Jitter peaking | at most 1.5 dB | 0.67 dB | 0.47 dB | 1.04 dB | model |
| Random jitter, 10 kHz to 25 MHz, W = 4 | at most 15 ps | 135.9 ps, not met | | | estimate from impulse sensitivity and .noise, schematic |
| Figure of merit (stretch) | at most -210 dB | -193.4 dB, not met | | | estimate, schematic |
| Reference spur at the ring (stretch) | at most -35 dBc | -89.8 dBc | -63.1 dBc | -71.1 dBc | model, from the pump current |
| Reference spur from the settling run's vctrl (stretch, project row) | at most -35 dBc | -64.4 dBc | -71.7 dBc | -64.6 dBc | schematic, PLL |
| Narrowest pulse, selector bench | at least 1.1 ns | 1.22 ns | 1.17 ns, schematic only; fails with the drawn mux | 1.24 ns | schematic |
| Spur offset against the first-order spur law | at most 1% | 0.08% | 0.26% | 0.02% | schematic and model |
| Phase step, nominal devices | at most 8 ps | 2.86 ps | 3.86 ps | 2.00 ps | schematic, mux bench |
| Phase step, 20 mismatch samples at tt | at most 8 ps | 5.1 to 18.4 ps, not met | | | schematic, mux bench |
| Phase step of the drawn mux, 20 mismatch samples at tt | at most 8 ps | 11.3 to 29.8 ps, not met | | | extracted mux, `signoff/phase_mux.toml` |
| Trip of a 50 mV threshold after trim, worst core | 35 to 65 mV | 46.9 mV | 44.4 mV | 49.5 mV | schematic |
| Trip with mismatch, 20 samples at tt | 35 to 65 mV | 46.1 to 49.2 mV | | | schematic |
| First stretched edge after the crossing, W = 4 | at most 8 ns | 6.50 ns | 6.96 ns, schematic only; fails with the drawn mux | 6.39 ns | schematic |
| First stretched edge after the crossing, W = 6 | at most 8 ns | 7.75 ns | 8.52 ns, not met | 7.64 ns | schematic |
| Narrowest pulse while a stretch starts and is released | at least 1.1 ns | 1.23 ns | 1.20 ns, schematic only; fails with the drawn mux | 1.24 ns | schematic |
| Failed checks of the logic bench | 0 | 0 | | | model |
| Unknown outputs after reset, Icarus | 0 | 0 | | | RTL |
| Calibration failure flagged | 1 | 1 | | | model |
| Setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 ns | 4.23 ns | | | stock flow, routed |
| Hold slack of the routed logic | at least 0 ns | 0.099 ns | | | stock flow, routed |
| Route violations of the logic | 0 | 0 | | | stock flow, routed |
| Lost or extra edges at W = 4.25, 4.5 and 4.75 (project row) | 0 | 0 | 0, schematic only; fails with the drawn mux | 0 | schematic, word bench |
| Ring phase spacing (project row) | at most 8 ps | 0.008 ps | 0.006 ps | 0.013 ps | schematic |
| Stretch copy resolution time (project row) | at least 1 ns | 0.82 ns | 0.72 ns | 0.92 ns | schematic, not met |
| Edge placement error (project row) | at most 8 ps | 12.3 ps | 22.3 ps | 7.6 ps | schematic, not met at tt and ss |

With the drawn mux at ss the selector loses edges at W = 4 to 4.75, so the frequency row at W = 4, the narrowest pulse and the first stretched edge fail there, while W = 5.25 to 6 hold (see `doc/failures/phase_mux_extracted_timing.md`). The selector's project rows on the stretch depth, the depth change, the first edge, the resolution, the edge placement and the fired-cell record, and the stretch latency at W = 6, stay unmet with their recorded attempts (see `signoff/pending` and `doc/failures/`). The drawn mux passes DRC and LVS (5866 µm²).

### Random jitter

The noise bench estimates the random jitter of the tile clock at W = 4 from the ring's impulse sensitivity and the device noise of .noise runs, shaped by the model's closed loop. ngspice has no periodic noise analysis, so the figures are estimates and come from no noise transient. The figures below come from `make noise` at tt on d85dc32 (schematic, loop shaping from the model), in 4.3 minutes of wall time.

| Figure | Limit | tt |
|---|---|---|
| Random jitter, 10 kHz to 25 MHz | at most 15 ps | 135.9 ps, not met |
| Figure of merit (stretch) | at most -210 dB | -193.4 dB, with 2.48 mW |
| Free ring phase noise at 1 MHz | -97 dBc/Hz in the budget | -72.7 dBc/Hz, -88.7 dBc/Hz without the bias block |
| Ring thermal and flicker | 8 ps budget | 25.3 ps |
| Pump, filter resistor and bias | 4 ps budget | 133.6 ps |
| Reference, receiver, PFD and divider | 3 ps budget | 0.16 ps |
| Phase buffers, mux, toggle and output buffer | 2 ps budget | 0.18 ps |

The loop power is that of every block on vdda, the PLL and the droop comparator, in lock. The bias block's tail current noise sets the figure through the ring's tail, and the ring's own control chain comes next (`doc/failures/noise_jitter.md`). The ring's impulse sensitivity is the same at all eight nodes, with Γ_rms 0.68 and Γ_dc -0.089 for a node charge swing q_max of 100.7 fC.

### CI time

Run 7, the clean-clone `.ci/run` of 3552fda with nothing else on the machine, took 54.4 minutes of wall time and 5.68 core-hours of CPU (20,154 s user, 278 s system) on 8 cores, over the 45 minutes that a run must end in and the 30 that the specification aims at. Its figures are those of run 6 in every row. The longest bench was the selector at ff, with 34.1 minutes of wall time for 12.6 minutes of CPU, because the other benches wait for memory behind the lock bench's whole-IP runs (the lock bench at ff took 30.0 minutes). Run 6, of f35781d with a helper's layout work beside it, took 65.2 minutes. Both times stand in `signoff/pending` (`ci_time`, `selector_time`), and the bench times are in `doc/failures/ci_time.md`.

### Main job

`make loop` at tt, W = 4, from a clean clone of f290737, settled the whole IP from the preset tap and a 2 ns phase error in 1.215 µs of simulated time: the worst phase error of the last 20 reference cycles was 98.6 ps, the frequency error at W = 4 over those cycles -0.010%, the narrowest pulse 1.24 ns and the power 6.22 mW (schematic, whole IP). It took 90.1 minutes of wall time and 77.2 minutes of CPU, with lock bench runs and the clean-clone CI run of 460006c on the same machine for most of it. `make loop` at ss and ff has not been run.

## Set-up

You need the `signoff` command, ngspice, Verilator, Icarus Verilog, g++, Magic, Python 3 with NumPy and matplotlib, the SKY130 kit under `PDK_ROOT`, and Yosys, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME`. The layout plot also needs the klayout module of `PYTHON_EXE`. `signoff` is the project's sign-off tool, and only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure stands on the list in `signoff/pending`, which also names every part of the specification that is not built yet.

Run the main job, the whole IP on transistors from the logic's preset codes with a 2 ns phase error until it has settled, at a corner and word of your choice (the defaults are `CORNER=tt W=4`):

```
make loop
```

It prints every simulation as it starts and ends, then every 5 reference cycles the simulated time, the phase error of the last cycle, the worst of the last 20 and the time left at most. It ends once the worst phase error of the last 20 reference cycles is under 100 ps, half the lock rows' 200 ps, or at 4 µs, and prints its figures and its run time. `make word`, `make droop`, `make model` and the one-bench targets follow their bench's log in the same way.

Pass the tests (the measurement code's unit tests, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` installs the packages that the tests use and then runs `make test`. A whole-IP ngspice run holds about 3.4 GB, because every kit device carries its own model copy. `make test` runs one bench a core (`JOBS`), and every large run first reserves its memory in a ledger that all benches on the machine share, waiting while others hold too much, so a bench that waits leaves its core to a small deck. A larger run that waits keeps smaller ones from taking the room it needs. The lock bench's chain of runs sets the time of the whole run, so its simulations run at normal priority and those of the other command benches at `nice 10`.

## Commands

| Command | What it runs |
|---|---|
| `make loop CORNER=ss W=4` | whole IP on transistors from the preset codes until it has settled |
| `make word W=5.25` | selector at one word over a whole cycle of phases, paths and fraction: mean frequency, half-periods out of pattern, least arming slack and narrowest pulse |
| `make droop` | comparator and selector under a supply dip |
| `make lock`, `make selector`, `make comparator`, `make vco`, `make pump` | one bench at `CORNER` |
| `make noise` | the ring's impulse sensitivity, the device noise of every source group and the loop's shaping at tt: estimated random jitter at the tile clock and figure of merit |
| `make lock_cap` | the lock bench with its runs capped at 25 ps steps in place of 20 ps, to compare |
| `make model CORNER=tt STEP=phase` | measures the blocks at the corner, runs the logic's cold start in the model, then prints the model's phase or frequency step response |
| `make logic` | the logic bench around the model, and the reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the logic, then its routed timing at the slow and fast corners and its route violations |
| `make model-test` | builds the model and runs its own tests |
| `make unit` | unit tests of the measurement code, the model and the logic |
| `make layout` | draws the phase mux from `layout/phase_mux.tcl` in Magic, extracts it and prints its area and the wiring capacitance of each phase line |
| `make test` | unit tests, the layout, then `signoff run` on each configuration |
| `make datasheet` | builds `doc/datasheet.md` and its plots from the last sign-off run in `build/signoff/zamfly` (`RUN=folder COMMIT=hash` for another run) |

A corner other than `tt`, `ss` or `ff`, or a word outside 4 to 6 in quarter steps, stops with a one-line error before anything runs.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one block a file, each a hand-written subcircuit of kit devices; `pll.spice`, `selector.spice` and `zamfly.spice` wire them |
| `rtl/` | the control logic in SystemVerilog, described in `rtl/README.md` |
| `layout/` | the Magic script that draws the phase mux, and the script that sums its extracted phase-line loads |
| `flow/` | the logic's flow settings and constraints, and the script that runs the flow and times the routed design |
| `model/` | the event-driven C++ loop model around the Verilated logic, its measurement code and its tests |
| `benches/` | ngspice decks and the scripts of the command benches |
| `signoff/` | the sign-off configurations (`zamfly.toml` for the IP, `phase_mux.toml` for the drawn mux), their locked limits and the pending list |
| `doc/` | the datasheet and its plots, design review, changes to the plan, the crossings and the notes on design failures |
| `tests/` | unit tests, with the inputs the project writes in `tests/cases/` and outside files in `tests/fixtures/` |
