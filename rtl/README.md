# Control logic

The control logic (`zamfly_logic`) runs on the buffered 50 MHz reference. It starts the loop, calibrates the ring band, the pump code and the preset tap, declares lock, trims the four comparator cores, releases the selector and then serves the register port and the stretch release. It is synthesisable SystemVerilog, one block a file, with an asynchronous reset on every flip-flop.

## Blocks

| File | Clock | Use |
|---|---|---|
| `zamfly_logic.sv` | | top level |
| `reset_sync.sv` | any | asserts reset at once and releases it on the second edge |
| `fb_counter.sv` | fb | 8-bit fb counter and the reference watchdog |
| `heartbeat.sv` | ref | bit that toggles every 4 cycles for the watchdog, and the answer to its flag |
| `bit_sync.sv` | any | two-flop synchronisers |
| `window_counter.sv` | ref | reference cycles per 256 or 1,024 fb edges, confirmed in pairs during calibration |
| `sequencer.sv` | ref | start-up, band search, gain and preset, lock wait, trim, release of the selector, holdover |
| `serial_multiplier.sv`, `serial_divider.sv` | ref | arithmetic of the gain and the preset tap, one bit a cycle |
| `lock_detect.sv` | ref | lock and loss of lock |
| `trim_search.sv` | ref | successive approximation of the four trim codes |
| `stretch_release.sv` | ref | `trip_seen` clear, `release` and the trip count |
| `registers.sv` | ref | register port, refused writes, word and depth load |

fb never reaches a reference-domain flip-flop directly, because sampling a 50 MHz fb at 50 MHz aliases. fb clocks only `fb_counter.sv`, whose reset is released by its own synchroniser on fb. The counter's top bit crosses through two flip-flops, and the logic counts reference cycles between its rising edges, so 256 fb edges count 256 ± 1 in lock and 284 for a ring 10% slow.

## Start-up and calibration

The preset ladder has 31 taps at vdda·(24 + code)/76, so code 14 is vmid (vdda/2) and code 18 lies 4/76 of the supply above it, about 95 mV at 1.8 V. After reset the pump is off, vctrl is held at code 14, the selector is held in reset and the search starts in band 4. The sequence is:

1. Wait 100 cycles for the bias and 1,024 cycles (20 µs) for vctrl to settle at the tap.
2. Count 256 fb edges in the present band. A long window (a slow ring) steps the band up and a short one steps it down. The search stops where the direction would turn, or at band 0 or 7, and takes the nearer of the last two bands to 256 counts. A band inside the accepted window (step 3) always wins over one outside it. With `band_override` enabled, the forced band is counted once in place of the search.
3. Accept the band only if it gives 400 MHz within 12.5% at vmid (227 to 293 counts, one count of margin on each side). Otherwise raise `cal_fail`, keep the pump off and vctrl held, and never release the selector.
4. Count 1,024 fb edges at code 14, move the preset to code 18, wait 20 µs and count again.
5. Interpolate the code of 400 MHz in code space between the two points, with f = 409,600/count MHz, rounded to the nearest tap and saturated to codes 0 to 30.
6. If that code lies outside 14 to 18, move the preset there, wait 20 µs, count 1,024 fb edges and interpolate again between it and the nearer first point. A result beyond the tap just counted is counted again, at most three extra counts, so that a flat tuning curve is followed to the end of the ladder.
7. Set the pump code from the slope of the last segment used in step 5 or 6, choosing the current (10, 13, 17 or 22 µA) that brings Icp·Kvco nearest 4,500 µA·MHz/V. The sequencer takes 1.8 V/76 for one tap, so the gain is read about 5% low at 1.71 V and 5% high at 1.89 V. A third tap next to a first point leaves a segment of one tap, about 18 counts at 300 MHz/V, whose slope is good to about 10%.
8. If the code still saturates, calibrate the neighbouring band once (band + 1 at code 30, band − 1 at code 0), starting from a 256-edge count at vmid. When that band lies outside the accepted window, the first band is kept with its saturated code.
9. Hold the final tap for 20 µs, then open the preset and enable the pump together, and count 256-edge windows without a gap.
10. After four windows of 255 to 257 counts in a row, assert `locked` and trim each comparator core with `trim_mode` high. Each bit stays set while that core still trips with it.
11. Clear `trip_seen`, wait four cycles and raise `selector_run`.

Every count in steps 2 to 8 starts at least 20 µs after the last tap change, because the ladder drives vctrl through its own resistance (about 9 kΩ at tt, 16 kΩ at ss) and R1 into C1, and a count made while vctrl is still moving is biased by several mV. A calibration count is taken only when two consecutive windows agree within 2 counts, and the later one is used. After eight disagreements in a row, calibration fails. A cold start takes 200 to 550 µs on the bench's parameter sets.

## Lock and holdover

A window that misses 256 by two or more drops `locked`, and four right windows assert it again.

The watchdog guards against a stopped reference, when the reference-domain logic has no clock. `heartbeat.sv` toggles a bit every 4 reference cycles, and `fb_counter.sv` takes it through two flip-flops on fb. After 16 fb edges without a change (about 0.4 µs from the last reference edge) the watchdog raises its flag and toggles a request. The flag alone then forces `locked` and `pump_en` low and `preset` high, so the loop holds vctrl at the stored tap with the pump off. `preset_code` and `selector_run` keep their values, so the clock keeps running on the held vctrl.

| Step | Domain | Action |
|---|---|---|
| reference stops | fb | flag after 16 quiet fb edges, request toggled |
| while stopped | output | `locked` and `pump_en` low, `preset` high |
| reference returns | ref | request seen after two flip-flops, answered, `lost` for one cycle |
| on `lost` | ref | `locked` dropped, count in progress discarded, preset closed and pump off for 20 µs |
| answer seen | fb | flag cleared |
| after the hold | ref | preset opened and pump enabled together, four right windows assert `locked` |

The flag is cleared only by the answer to its own request, which the reference domain can give only while the reference runs, so no loss can go unanswered. A loss during calibration discards the count in progress, and calibration goes on. A gap too short for the watchdog (under about 16 fb edges) still spoils the window it falls in, and the pairing of calibration counts keeps that window out. A relock after a holdover returns straight to the running clock without a new trim.

## Stretch release

While the selector runs, the logic clears `trip_seen` each time it reads it set and counts that trip. The comparator keeps the flag set when a trip arrives during the clear, so such a trip is read and counted again. A trip that arrives between the read and the clear, about three cycles, is merged with the one read and is not counted. `release` is pulsed for one cycle once `stretching` has been high for 50 cycles (1 µs) since the end of the last clear, so the release comes at least 1 µs after every trip, a merged one included.

## Registers

`reg_rdata` is registered and shows the register that `reg_addr` selected in the previous cycle. A write whose value does not fit its field, or a write to a read-only or unused address, is refused. The register then keeps its old value and status bit 3 is set. Any cycle with `reg_addr` 4 and `reg_we` low reads status and clears that bit.

| Address | Register | Bits | Reset | Use |
|---|---|---|---|---|
| 0 | word | 4:0 | 16 | W in quarter steps, 16 to 24 (4 to 6) |
| 1 | depth | 1:0 | 1 | stretch depth 0, 1 or 2 |
| 2 | threshold | 3:0 | 8 | droop threshold code (8 is 50 mV) |
| 3 | band_override | 3:0 | 0 | bit 3 enables, bits 2:0 give the band; an accepted write starts calibration again |
| 4 | status | 13:0 | 0 | read only: 0 locked, 1 cal_fail, 2 stretching, 3 refused write, 6:4 band, 8:7 pump code, 13:9 preset code |
| 5 | trip count | 15:0 | 0 | read only, trips read from `trip_seen`, never cleared |

A new word or depth reaches the selector as a pair. The logic presents both on `word` and `depth`, raises `word_load` one cycle later for four cycles and keeps it low for four more. Both outputs hold from one load to the next, and a write during a load is loaded after it.

## Verification

You run `make logic`, which builds the Verilated logic and `build/model/logic_bench` through `model/Makefile`, runs the bench, and then runs the reset test in Icarus. The bench closes the loops around the C++ model and its comparator on the block parameter sets in `tests/cases/`, which `tests/logic/make_blocks.py` writes with the ladder taps of each set's supply.

| Set | Supply | Case |
|---|---|---|
| `typical`, `slow`, `fast` | 1.8, 1.71, 1.89 V | cold start at three corners |
| `ring_slow`, `ring_fast` | 1.8 V | ring 10% slow and fast |
| `band_edge` | 1.8 V | band 0 just inside 450 MHz at vmid, lock point near 0.75 V |
| `low_lock` | 1.8 V | steepening curve, Kvco at the lock point 28% under the chord of codes 14 and 18 |
| `band_top` | 1.8 V | the band nearest 400 MHz at vmid flattens out under 400 MHz |
| `band_gap` | 1.8 V | wide band steps, one band just outside 450 MHz and the next just inside 350 MHz |
| `unreachable` | 1.71 V | no band within 12.5% at vmid |

Each cold start is checked for the band, the pump code against the Kvco at the lock point, the preset within one tap and 15 mV of the lock point, and the trim. The bench also watches every count: the band search counts at vdda/2, the second point is code 18, every count starts at least 10 µs after a tap change with vctrl within 1 mV of the tap, and the final tap is held 20 µs. It then checks refused writes, word and depth written during a stretch, a trip during `clear` and one between the read and the clear, the release 1 µs after the last trip, the band override, loss of lock on a 60 ns reference step, a reference that stops for 20 µs and returns, one that stops for good, and reference gaps of 0.15 µs and 2 µs during the band search and 2 µs during a gain count. It prints `failures`, the number of failed checks, and `unreachable_band_flagged`. The reset test drives every input, samples every output in reset and after the release, and prints `reset_unknowns`. `make unit` also runs the Icarus known-answer tests of the multiplier and the divider and of the watchdog, checks that the reset test catches a flip-flop without reset and that the watchdog test catches a 64-edge timeout, and compares the committed parameter sets with their generator.
