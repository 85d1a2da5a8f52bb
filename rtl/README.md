# Control logic

The control logic (`zamfly_logic`) runs on the buffered 50 MHz reference. It starts the loop, calibrates the ring band, the pump code and the preset tap, declares lock, trims the four comparator cores, releases the selector and then serves the register port and the stretch release. It is synthesisable SystemVerilog, one block a file, with an asynchronous reset on every flip-flop.

## Blocks

| File | Clock | Use |
|---|---|---|
| `zamfly_logic.sv` | | top level |
| `reset_sync.sv` | any | asserts reset at once and releases it on the second edge |
| `fb_counter.sv` | fb | 8-bit fb counter, the reference watchdog and the missed-reference detector |
| `depth_hold.sv` | fb | depth 1 loaded while the reference is stopped at depth 0 |
| `heartbeat.sv` | ref | bit that toggles every 4 cycles for the watchdog, and the answer to its flag |
| `bit_sync.sv` | any | two-flop synchronisers |
| `window_counter.sv` | ref | reference cycles per 256 or 1,024 fb edges, confirmed in pairs during calibration |
| `sequencer.sv` | ref | start-up, band search, gain and preset, lock wait, trim, release of the selector, holdover and its hold |
| `serial_multiplier.sv`, `serial_divider.sv` | ref | arithmetic of the gain and the preset tap, one bit a cycle |
| `lock_detect.sv` | ref | lock and loss of lock |
| `trim_search.sv` | ref | successive approximation of the four trim codes |
| `stretch_release.sv` | ref | `trip_seen` clear, `release` and the trip count |
| `registers.sv` | ref | register port, refused writes, word and depth load, depth of at least 1 over a lost reference |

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
11. Six cycles after `trim_mode` falls, once every core has sampled again, pulse `clear` and `release` together, and raise `selector_run` four cycles later.

A core whose last trial tripped still holds that decision when `trim_mode` falls, and sets the stretch latch and `trip_seen` until its next sample. The release of step 11 clears the latch after that sample, so the selector starts unstretched.

Every count in steps 2 to 8 starts at least 20 µs after the last tap change, because the ladder drives vctrl through its own resistance (about 9 kΩ at tt, 16 kΩ at ss) and R1 into C1, and a count made while vctrl is still moving is biased by several mV. A calibration count is taken only when two consecutive windows agree within 2 counts, and the later one is used. After eight disagreements in a row, calibration fails. A cold start takes 200 to 550 µs on the bench's parameter sets.

## Lock and holdover

A window that misses 256 by two or more drops `locked`, and four right windows assert it again.

Two fb-domain circuits flag a lost reference, because the reference-domain logic has no clock while the reference is stopped. The watchdog takes a bit that `heartbeat.sv` toggles every 4 reference cycles through two flip-flops on fb, and flags a loss after 16 fb edges without a change (about 0.4 µs from the last reference edge). The missed-reference detector is a flip-flop that samples the buffered PFD output `pfd_dn` on the falling edge of fb, half an fb period after the rising edge that raised dn. In lock dn is then 10 ns clear of its pulse on either side, whatever the insertion delay of the logic's fb clock tree. A rising edge would sample inside that pulse whenever the tree delays fb by more than the PFD's delay to `pfd_dn`. dn is still high at the falling edge only when no reference edge came since the rising edge, so a loss is flagged at the next rising edge, about 20 ns after the first missing reference edge. Note that a phase error of more than about 9.5 ns with fb ahead is also flagged, which never occurs in lock. The detector is enabled only while `locked` (brought onto fb by two flip-flops) is high, because during calibration the pump is off and fb can outrun the reference. It is disarmed at each loss until `locked` has been seen low, so one loss is never flagged twice.

Both set the same flag and toggle the same request. The flag alone forces `locked` and `pump_en` low and holds the stretch, while the preset stays open, so C1 keeps the last lock point. The stored tap is not used again after calibration, because a die that has warmed since then locks far from it (about +19% at the tap after a warm-up from -40 to 125 °C at ss). A held C1 only droops, so the ring errs slow. `preset_code` and `selector_run` keep their values, and the clock keeps running.

| Step | Domain | Action |
|---|---|---|
| dn high at an fb edge in lock, or 16 quiet fb edges | fb | flag raised, request toggled |
| while flagged | output | `locked` and `pump_en` low, `hold_stretch` high, `preset` unchanged (open) |
| flagged in lock at depth 0 | fb | depth 1 loaded into the selector |
| reference returns | ref | request seen after two flip-flops, answered, `lost` for one cycle |
| on `lost` | ref | `locked` dropped, count in progress discarded, pump off, hold set |
| answer seen | fb | flag cleared, `hold_stretch` kept high by the hold |
| after 16 cycles and a depth of at least 1 at the selector | ref | pump enabled, preset still open |
| four right windows | ref | `locked` high, hold and `hold_stretch` low |
| 1 µs later | ref | `release` pulsed |

The flag is cleared only by the answer to its own request, which the reference domain can give only while the reference runs, so no loss can go unanswered. A loss during calibration discards the count in progress, and calibration goes on. A gap under 16 fb edges in calibration spoils the window it falls in, and the pairing of calibration counts keeps that window out. A relock after a holdover returns straight to the running clock without a new trim.

### Stretch over a lost reference

| Port | Direction | Use |
|---|---|---|
| `pfd_dn` | input | buffered dn of the PFD, sampled on the falling edge of fb |
| `hold_stretch` | output | high from a lost reference until `locked` returns; it sets the comparator's stretch latch, and set dominates release |

The loop recloses at an arbitrary reference phase, and its first pump pulses can run the ring several percent fast for a few hundred ns. `hold_stretch` is therefore the OR of the fb-domain flag and the sequencer's hold, so it rises within one fb edge of the flag and stays high until `locked` returns. While `hold_stretch` is high or `locked` is low, the release's 1 µs wait is held at zero, so the release comes at least 1 µs after lock.

A depth of 0 would stretch nothing, so it counts as 1 from the loss until the stretch has been released. A programmed depth of 1 or 2 is used as it is. The selector takes depth only with the word on a `word_load` pulse, so depth 1 always reaches it through a full load of the pair (the word already loaded, depth 1), never as a bare change of `depth`. Two loaders share the outputs:

| Loader | Clock | When | Action |
|---|---|---|---|
| `depth_hold.sv` | fb | flag raised in lock at depth 0 with no new pair waiting, in any state of the reference-domain loader | lifts `depth` from 0 to 1, masks the reference-domain `word_load`, pulses `word_load` four fb cycles high and four low |
| `registers.sv` | ref | hold or flag seen, until the stretch is released after lock | loads (word, 1) as an ordinary load, with the word already presented while the fb domain holds the depth; the sequencer keeps the pump off until it has ended |
| `registers.sv` | ref | stretch released after lock | loads the programmed depth 0 back |

The fb-domain loader is needed because the reference domain has no clock while the reference is stopped, and it can act safely then because the reference-domain loader's outputs stand still. It acts in the middle of a reference-domain load too, the reload of depth 0 after a release included. A load stopped with its `word_load` high is masked while the depth is forced, so the selector sees `word_load` low for one fb cycle and then a clean edge for depth 1. In the logic bench of commit e079029 (model) the selector held depth 1 0.06 µs after the last reference edge of the 20 µs gap.

The fb domain gives the depth back once the reference domain has shown that it wants the hold and has loaded a depth of at least 1 itself. Until then the reference-domain loader only raises the depth under the word already presented, so that two loads running at once carry the same word. A word written meanwhile waits and is loaded when the fb domain lets go. The reference domain sees the force two reference edges late, and those are the first two edges after a return, so a written pair is presented only three cycles after the write is accepted. A pair that is waiting to be presented also keeps the fb domain out, because that domain would load the old word. A reference that stops within three cycles of a word or depth write, or during a load with a second write waiting, therefore leaves the outage at the programmed depth.

## Stretch release

While the selector runs, the logic clears `trip_seen` each time it reads it set and counts that trip. The comparator keeps the flag set when a trip arrives during the clear, so such a trip is read and counted again. A trip that arrives between the read and the clear, about three cycles, is merged with the one read and is not counted. `release` is pulsed for one cycle once `stretching` has been high for 50 cycles (1 µs) since the end of the last clear, with the loop locked and no hold, so the release comes at least 1 µs after every trip, a merged one included, and at least 1 µs after lock. `release` is also pulsed with the clear that ends the trim.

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

A new word or depth reaches the selector as a pair. The logic presents both on `word` and `depth` three cycles after the write is accepted, raises `word_load` one cycle later for four cycles and keeps it low for four more. Both outputs hold from one load to the next, and a write during a load is loaded after it.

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

Each cold start is checked for the band, the pump code against the Kvco at the lock point, the preset within one tap and 15 mV of the lock point, and the trim. The bench also watches every count: the band search counts at vdda/2, the second point is code 18, every count starts at least 10 µs after a tap change with vctrl within 1 mV of the tap, and the final tap is held 20 µs. It then checks refused writes, word and depth written during a stretch, a trip during `clear` and one between the read and the clear, the release 1 µs after the last trip, the band override, loss of lock on a 60 ns reference step, a reference that stops for 20 µs and returns, one that stops for good, a word written at each of the first six reference edges after a 5 µs holdover at depth 0 (the pump must run again within 1 µs of the return and the word must be loaded after the release), and reference gaps of 0.15 µs and 2 µs during the band search and 2 µs during a gain count. The sequence case checks that the trim ends with a core holding a trip, that `clear` and `release` rise together at least three cycles after `trim_mode` falls, and that the selector starts unstretched. In the holdover cases the preset must stay open, the stretch must be held from the loss until the release, the selector must hold a depth of at least 1 within 0.4 µs of the last reference edge and when the pump starts again, `hold_stretch` must fall as `locked` returns, and the release must come 1 to 1.2 µs after it. It prints `failures`, the number of failed checks, and `unreachable_band_flagged`. The reset test drives every input, samples every output in reset and after the release, and prints `reset_unknowns`. `make unit` also compares the committed parameter sets with their generator and runs these Icarus tests, and each test but the first on a copy with a planted change that it must catch:

| Test | Cases | Must catch |
|---|---|---|
| `arithmetic_test.sv` | known answers of the multiplier and the divider | |
| `reset_test.sv` | unknown outputs after reset | a flip-flop without reset |
| `watchdog_test.sv` | gaps of 2 and 1 µs, one answered loss each | a 64-edge timeout |
| `detector_test.sv` | gaps of 0.1 and 0.3 µs in lock with fb 3 ns on either side of the reference, the same with fb reaching the logic 0.45 ns after the PFD, and fb 5% fast out of lock | a detector that ignores `locked`, and one that never fires |
| `depth_hold_test.sv` | the fb-domain depth load and its pulse, the hand-back after a stale `taken`, no load out of lock or with a pair waiting | a hand-back on a stale `taken` |
| `holdover_load_test.sv` | a word written at each of the first six reference edges after a return, a write just before the stop or just after the return with the return swept over a reference period in 1 ns steps, and a stop at each cycle of a load of depth 0 after a release and after a write | |

### Losses of the reference in lock

The bench then loses the reference in lock on the `typical`, `slow` and `fast` sets. Each case sweeps the phase at which the reference returns over one period, and runs each phase twice. In the first run the dn that fb left high through the gap pairs with the first returning reference edge, as the model's PFD gives it, so the loop recloses on dn pulses. In the second the detector is reset just before that edge, so the loop recloses on UP pulses, the fast side. The narrowest tile half-period at W = 4 is taken from the loss flag to the release, from the ring's highest frequency in each reference period and the depth that the selector holds, less the toggle's duty error (19 ps for `typical` and `fast`, 45 ps for `slow`).

| Case | Depth | Return phases |
|---|---|---|
| drift: the ring drifts 10% fast over 100 µs after calibration while the loop follows, then the reference is gone for 20 µs | 1 | 8, both detector states |
| return: holdover of 5 µs | 0 | 16, both detector states |
| gap: 14 reference periods plus the return phase (0.30 to 0.32 µs), under the watchdog's 16 fb edges | 0 | 16, both detector states |
| warm: the ring drifts 11% fast on the held vctrl during a 100 µs outage, as a warm-up from 25 to 125 °C does | 0 | 1, both detector states |

The logic bench of commit e079029 gave these figures from the model. Each is the worst of the three sets.

| Figure | Value | Row |
|---|---|---|
| `drift_half_period_ns` | 1.414 ns | `holdover_drift_half_period`, at least 1.1 ns |
| `drift_peak_error_pct`, `drift_low_error_pct` | +9.0%, -15.5% | |
| `return_half_period_ns` | 1.268 ns | `holdover_return_half_period`, at least 1.1 ns |
| `return_peak_mhz` | 432.5 MHz | |
| `gap_half_period_ns` | 1.268 ns | `reference_gap_half_period`, at least 1.1 ns |
| `gap_peak_mhz` | 409.0 MHz | |
| `warm_half_period_ns` | 1.268 ns | `holdover_warm_half_period`, at least 1.1 ns |
| `warm_peak_error_pct` | +10.5% | |

While the pump was off in the first three cases, the ring ran 0.5 to 9.3% slow, the larger figures in the tail of the dn current that flows until the flag stops the pump. At depth 0 the narrowest half-period lies in the first 0.1 µs after the loss, before depth 1 has been loaded, while the ring runs slow. Once the pump ran again the narrowest half-period was 1.37 to 1.52 ns in every case and set.

## Implementation

You run `make flow`, which takes the logic through the stock OpenROAD flow on sky130hd in `build/flow/` on two cores (`flow/config.mk`, `flow/constraint.sdc`). It then extracts the routed design and times it at the slow corner (ss, 100 °C, 1.60 V, maximum parasitics) and at the fast corner (ff, -40 °C, 1.95 V, minimum parasitics), one corner at a time with a 5% derate, and prints the worse corner's slacks and the sum of the detailed router's DRC violations, antenna violations and unrouted nets. The flow bench of commit 881d132 (`signoff sim signoff/zamfly.toml flow --corner tt`) placed 4,113 cells of 39,312 µm² in a core of 88,648 µm² (44%, fill and taps apart) and took 7.1 minutes of wall time and 12.5 minutes of CPU.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack | 4.228 ns | 4.803 ns | `setup_slack`, at least 0 |
| Hold slack | 0.315 ns | 0.099 ns | `hold_slack`, at least 0 |
| Route violations | 0 | | `route_violations`, 0 |
