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

No whole `signoff run` of this version has finished yet, so the table gathers the figures of single-bench runs, each named below. Every transistor figure comes from the schematic netlists with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. A dash means not measured, and the reason stands in `signoff/pending`.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lock, worst phase error over the last 20 cycles | at most 200 ps | 3.1 ps | 48.4 ps | – | schematic, run 1 |
| Model against the transistors after the 2 ns start error | at most 20% | 11.5% | 15.1% | – | model and schematic, run 1 |
| Loop bandwidth | 1 to 4 MHz | 1.97 MHz | 2.53 MHz | 1.40 MHz | model, run 1 |
| Jitter peaking | at most 1.5 dB | 0.67 dB | 0.47 dB | 1.04 dB | model, run 1 |
| Reference spur at the ring (stretch) | at most -35 dBc | -96.0 dBc | -62.9 dBc | -71.0 dBc | model, run 1 |
| Logic's codes (band, pump code, preset tap) | | 4, 2, 13 | 4, 3, 15 | 3, 1, 14 | model, run 1 |
| Ring cycles per divider cycle, error | 0 | – | 0 | – | schematic, run 1 |
| Correction after a 200 ps reference step | 0.5 to 2 | – | 0.97 | – | schematic, run 1 |
| Frequency error at W = 4, in lock | at most 0.1% | – | 0.041% | – | schematic, run 1 |
| Frequency error at W = 5.25, in lock | at most 0.1% | – | 0.044% | – | schematic, run 1 |
| Narrowest pulse in lock | at least 1.1 ns | – | 1.20 ns | – | schematic, run 1 |
| Narrowest pulse, selector bench | at least 1.1 ns | 1.23 ns | 1.18 ns | 1.24 ns | schematic, run 1 |
| Spur offset against the first-order spur law | at most 1% | 0.11% | 0.03% | 0.02% | schematic and model, run 1 |
| Stretch copy resolution time (project row) | at least 1 ns | 0.81 ns | 0.68 ns | 0.91 ns | schematic, run 1 |
| Edge placement error (project row) | at most 8 ps | 55 ps | 143 ps | 116 ps | schematic, run 1 |
| Trip of a 50 mV threshold after trim, worst core | 35 to 65 mV | 47.2 mV | 44.1 mV | 37.3 mV | schematic, runs 1 (tt) and 2 |
| First stretched edge after the crossing, W = 6 | at most 8 ns | 8.15 ns (model) | 8.51 ns | 8.05 ns (model) | schematic and model, run 3 |
| First stretched edge after the crossing, W = 4 | at most 8 ns | 6.81 ns | 7.39 ns (model) | – | schematic and model, run 3 |
| Failed checks of the logic bench | 0 | 0 | | | model, run 4 |
| Unknown outputs after reset, Icarus | 0 | 0 | | | RTL, run 4 |
| Calibration failure flagged | 1 | 1 | | | model, run 4 |

| Run | What it was |
|---|---|
| 1 | the clean-clone `.ci/run` of commit ebe7782 with an empty HOME, read bench by bench while it ran; it had not finished when these figures were taken, and its droop benches were stopped while it ran to give the lock benches the machine, so it gave no verdict |
| 2 | `signoff sim signoff/zamfly.toml comparator --corner ss` and `ff` with nominal devices |
| 3 | `signoff sim signoff/zamfly.toml droop` at ss W = 6 and tt W = 4 on transistors, with the model's sweep of the crossing beside it; the tt run used the comparator before its NAND set path and an earlier bench; the other words and corners ran in the model alone |
| 4 | `python3 benches/logic.py`, the logic bench around the model and the reset test in Icarus |

The selector now keeps whole fractional patterns at ss, where the generated selector lost captures, but it misses its depth-change row at tt and ss and its depth-2 stretch row by 0.004 steps at tt, both of which the generated selector met. The duty cycle at each word is in the selector bench's output (50.2% at W = 4 at tt). The in-lock rows at tt and ff, the settling run at ff, the power at tt and the trip with mismatch have no figure of this version yet. At ss the in-lock run drew 5.7 mW at W = 4.

## Set-up

You need the `signoff` command, ngspice, Verilator, Icarus Verilog, g++, Python 3 with NumPy and the SKY130 kit under `PDK_ROOT`. `signoff` is the project's sign-off tool, and only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure stands on the list in `signoff/pending`, which also names every part of the specification that is not built yet.

Run the main job, the whole IP on transistors for the full settling time, at a corner and word of your choice (the defaults are `CORNER=tt W=4`):

```
make loop
```

Pass the tests (the measurement code's unit tests, then `signoff run` on every configuration in `signoff/`):

```
make test
```

`.ci/run` installs the packages that the tests use and then runs `make test`. A whole-IP ngspice run holds about 3.4 GB, because every kit device carries its own model copy. `make test` therefore runs at most six benches at once (`JOBS`), and every large run first reserves its memory in a ledger that all benches on the machine share, waiting while others hold too much. The full run takes well over an hour on 8 cores.

## Commands

| Command | What it runs |
|---|---|
| `make loop CORNER=ss W=4` | whole IP on transistors for the full settling time |
| `make word W=5.25` | selector at one word, mean frequency and narrowest pulse |
| `make droop` | comparator and selector under a supply dip |
| `make lock`, `make selector`, `make comparator`, `make vco`, `make pump` | one bench at `CORNER` |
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
