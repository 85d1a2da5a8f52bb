Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who worked concrete cases through
it and reported only the faults they could show. A second review worked further cases through the
plan, and the changes that answer it (see ``architecture_changes.rst``) were reviewed in turn
before they were built. Each finding is one row below. The last column names the bench, run or
pending row that covers it, and says whether that check is present now or still to come.

Severity is one of: blocks (the IP fails a row or does not start), loses function, minor.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The 50 MHz fb sampled by a 50 MHz synchroniser aliases, so a ring 10% slow counts 26
       instead of 230 and calibration always fails
     - blocks
     - fb clocks an 8-bit counter in its own domain and only its top bit is synchronised; the
       logic counts reference cycles per 256 fb edges
     - logic bench cold starts on typical, slow and fast parameter sets and on rings 10% slow
       and fast, row ``logic_bench``; the model bench's cold start at every corner (present)
   * - P2
     - Every latch and cell flip-flop at 0 at power-up gives no pulse, so the latches never
       open and the clock never starts
     - blocks
     - the latches are held open while ``rstb`` is low
     - selector bench, case a, start from all zeros (present)
   * - P3
     - Trim with the threshold inside the input pair seeks +50 mV, saturates at +30 mV and leaves
       a 20 mV trip
     - blocks
     - the threshold is a resistor tap on the averaged input, and ``trim_mode`` shorts each core's
       own inputs after the tap
     - comparator bench, rows ``trip`` and ``trip_mismatch`` (present)
   * - P4
     - At W = 6, depth 2, 10 mV/ns the first late edge comes 8.7 to 8.9 ns after the crossing
     - blocks
     - two StrongARM cores on φ2 and φ6 halve the sample wait
     - droop bench, row ``stretch_latency`` at W = 4 and 6 (present)
   * - P5
     - A 5 ns dip trips once and the 50 MHz logic misses the trip, so the stretch is never
       released; depth 3 makes a 9Δ step that arms a cell rising while the latches are open
     - loses function
     - sticky ``trip_seen`` read and cleared by the logic; depth 3 refused; depth captured with
       the word on ``word_load``
     - droop bench, stretches that start and are released (present, with a shortened wait
       listed as ``release_wait``); logic bench refused writes and word and depth written during
       a stretch (present)
   * - P6
     - The ring's Kvco spread with R1 at its corners carries the loop out of 1 to 4 MHz and
       1.5 dB
     - blocks
     - loop budgeted as sampled third order; C1 80 pF, C2 2 pF; pump code set from the measured
       Kvco
     - model bench rows ``bandwidth`` and ``peaking`` at every corner, from the codes of the
       logic's cold start (present)
   * - P7
     - A cell flop that stays set for a ring period lets a runt through when its phase returns
     - blocks
     - each cell flop is cleared on φ(q+3), so every edge is a 0-to-1 capture
     - selector bench, cases b to d, row ``pulse_width`` (present)
   * - P8
     - Latches opened by the raw pulse pass the outgoing vector rotated by the new slip, arming
       cell q+2 at W = 4
     - blocks
     - latches open only after the turn has switched; sums formed over the full output period
     - selector and droop benches at ss and ff, rows ``pulse_width`` and ``pulse_in_droop``
       (present)
   * - P9
     - A settling run of the whole IP takes 20 to 40 minutes, over the run limit
     - blocks CI
     - the settling run has the PLL blocks with the phase mux as load; an in-lock run adds the
       selector for ten cycles a word; ``make loop`` keeps the whole run
     - lock bench time at each corner (present)
   * - P10
     - The spur limit was given as 9 mV of ripple; -35 dBc allows 5.9 mV at 300 MHz/V
     - minor
     - corrected in the plan
     - model bench row ``reference_spur`` (present)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A depth written during a stretch leaves the two paths 6Δ and 2Δ apart until reset,
       because the sums scale an old slip bit by the new depth
     - blocks
     - slip amounts captured with the depth in force, never rescaled
     - selector bench, case e, depth 2 to 0 during a stretch (present)
   * - S2
     - The asynchronous slip sample has about 0.3 ns to resolve at W = 4 and the slow corner,
       not 1 ns; an unresolved sample can arm no cell and stop the clock
     - blocks
     - stretch copies on every ring phase, each path taking the copy of its coming cell (see L4)
     - selector bench, row ``selector_resolution`` (present, not met: 0.68 to 0.91 ns)
   * - S3
     - A trip lost while ``trip_seen`` is cleared leaves the clock stretched until another dip
     - loses function
     - ``clear`` input with the trip winning, and release after 1 µs of stretching with no new
       trip
     - ``comparator_cases`` bench, row ``trip_survives_clear``; logic bench cases of the
       release 1 µs after the last trip and of a trip during a clear (present)
   * - S4
     - The two cores cannot be trimmed separately through one combined trip, so one core ends
       30 mV off and the latency rises to 8.9 ns
     - blocks
     - per-core outputs ``trip_a`` and ``trip_b``; the trip rows report the worse core
     - comparator bench, rows ``trip`` and ``trip_mismatch`` (present)
   * - S5
     - The latency bench tests one dip timing, so a circuit with 10 ns latency can print 7.5 ns
     - blocks
     - sweep the crossing over the repeat of samples and edges (see L5 and L11)
     - droop bench, row ``stretch_latency``, with the model's sweep printed beside it (present,
       not met at W = 6)

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With the stretch on at the first edge after reset, path B's reset value ignores the
       first amount, giving half-periods of 3Δ and 5Δ for good
     - blocks
     - both amounts held at 0 in reset and at the first edge
     - selector case ``first``, rows ``selector_first_edge_stretch`` and
       ``selector_first_edge_stretch_max`` (present, the second not met at ss)
   * - C2
     - One capture flop read by two paths at different times: a late resolution makes them
       disagree, giving 2Δ and 6Δ for good
     - blocks
     - the other path's amount is taken from the pick its latches closed on
     - selector bench, cases b and e (present); the selector records the cell that fired,
       encoded from its latches, in place of this fix; metastable timing stays open with S2
   * - C3
     - The trim search sets the stretch latch and ``trip_seen``, so the clock starts stretched
     - blocks
     - stretch latch held reset while ``trim_mode`` is set; logic clears ``trip_seen`` after
       the trim
     - comparator bench, figure ``stretch_in_trim`` and project row ``trim_leaves_no_stretch``
       (present); logic bench, ``trip_seen`` cleared before the selector starts (present)
   * - C4
     - A trip during a 20 ns ``clear``, or between read and clear, is still lost
     - minor
     - a trip count in the logic that is never cleared; a trip between the read and the clear is
       merged with the one read, and the release still waits 1 µs after it
     - logic bench, case of a trip between the read and the clear (present); the merged trip
       stays listed as ``trip_count``
   * - C5
     - The adder lost its full output period when it waited for the other path's amount
     - minor
     - add and decode ``T + 2W`` over the full period, then rotate by the amounts
     - selector bench at ss, row ``pulse_width`` and the project's selector rows (present)
   * - C6
     - A dip crossing during a release pulse is delayed by up to 20 ns if release wins
     - blocks
     - a trip wins over ``release`` at the stretch latch
     - ``comparator_cases`` bench, row ``release_keeps_stretch`` (present)

Review of the block changes
---------------------------

The three changes made while the blocks were built were reviewed on the text of the change note
alone, with two small behavioural models of the ring written for the review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - A record of the fired cell alone drops the fraction, so W = 5.25 runs as 5.00
     - blocks
     - the record gives only the integer part; the fraction bits and their carry stay in the
       path's register (the change note now says so)
     - selector bench case d and the lock bench row ``frequency_w5p25`` (present)
   * - B2
     - Two latches set, or none, make a wrong record that never clears, or stop the clock
     - loses function
     - none yet: a priority encoder from the cell flip-flops and a watchdog that reopens the
       latches
     - selector case ``record``, row ``selector_fired_record`` (present, not met: no recovery
       is built)
   * - B3
     - A select flip-flop reset to path A re-arms cell 0 after the first edge and halves the rate
     - loses function
     - the select is held on path A in reset and moved to path B by the latches closing at the
       release, before the first edge
     - selector bench case a, start from all zeros (present)
   * - B4
     - The preamplifier's pole and a slow sense divider add to the 8 ns latency
     - loses function
     - the sense divider is built of 2 kΩ units (3.6 kΩ at its tap); the latency is measured, not
       budgeted
     - droop bench, row ``stretch_latency`` (present)
   * - B5
     - The trim range at the core input may not cover the preamplifier's offset times its gain
     - loses function
     - none needed while the search stays inside its codes
     - comparator bench, row ``trip_mismatch`` over 20 samples (present)
   * - B6
     - The trim short drags the tap up and lifts ``vavg`` by about 36 mV for 1 µs after the trim
     - minor
     - none yet: a break-before-make switch that ties the sensed input to the tap
     - open, listed as ``trim_switch`` in the pending list
   * - B7
     - A skip path taken from two places behind makes the ring run backwards or stop
     - minor as text
     - the change note names the connection, two places ahead
     - ``vco`` bench, frequency and phase order at every corner (present)
   * - B8
     - Band currents that scale only the main rail bring the common-mode rest pattern back at
       the top band
     - loses function if built so
     - all three rails share one bias ratio in every band
     - ``vco`` bench, start from the rest pattern at band 0 and band 7 (present)

Review after the first loop
---------------------------

The first landing was read as a review: its netlists, its benches and the waveforms of one
clean-clone sign-off run at tt, ss and ff. Rows L8 to L12 come from a reading of the changes that
answer L1 to L7, made before they were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The ss settling run starts 66 mV off the lock point and keeps 389 ps of phase error after
       4 µs, because the loop's zero sits a decade under its bandwidth
     - blocks
     - the logic picks a preset ladder tap from its own counts of the ring
     - lock bench settling run from the logic's codes at tt, ss and ff, row
       ``lock_every_corner`` (present); logic bench, preset within 15 mV of the lock point on
       every parameter set (present)
   * - L2
     - The ``vco`` bench fed the ring's tail from an ideal source, so its 400 MHz point sat 66 mV
       off the loop's at ss
     - blocks
     - every bench that sets a code or a model parameter drives its block from its neighbour in
       the loop: the ring and the pump from the bias block, the pump from a PFD
     - ``vco`` and ``pump`` benches with the bias block, rows ``ring_400_in_range``,
       ``bias_pump_current`` and ``bias_tail_current`` (present)
   * - L3
     - The ring did not start from rest in band 0 at ff, and the failed start aborted the ``vco``
       bench and the lock bench with it
     - blocks
     - the start cases are figures of every band, and a failed start stops nothing
     - ``vco`` bench, row ``ring_start`` at every corner (present); crossings in
       ``crossings.md`` (run once, outside CI)
   * - L4
     - At W = 4 the slip sample has about 0.3 ns to resolve at ss, where the selector lost
       captures
     - blocks
     - stretch copies on every ring phase; each path takes the copy of the cell that its coming
       edge will fire
     - selector bench, row ``selector_resolution`` (present, not met: 0.68 to 0.91 ns)
   * - L5
     - The droop bench placed one crossing, so its latency could sit a sample and a half-period
       under the worst
     - blocks
     - the model sweeps the crossing and the transistors run its two worst times
     - droop bench, row ``stretch_latency`` (present, not met at W = 6)
   * - L6
     - The bias current moved from 6.3 µA to 17.4 µA over the crossings, and no band reached
       400 MHz at ff, 125 °C, 1.71 V
     - blocks
     - a current-mode bandgap bias, within 12% over the corners and crossings
     - ``bias`` bench rows ``bias_pump_current`` and ``bias_tail_current`` at every corner;
       ``vco`` bench at the crossings in ``crossings.md`` (present)
   * - L7
     - Alternate half-periods at W = 4 are 3.94Δ and 4.06Δ at tt and 3.85Δ and 4.14Δ at ss
     - minor
     - the duty cycle is a figure of the selector bench
     - selector bench, ``duty_*`` figures at every corner (present)
   * - L8
     - The select flip-flop's reset removal and its first clock come from one edge, so both
       paths can fire cell 0 and halve the rate
     - blocks
     - a run synchroniser in the toggle releases the select on φ0 and the latches on the next
       φ4
     - selector case ``a`` at every corner, row ``selector_start``, and at the crossings in
       ``crossings.md`` (present)
   * - L9
     - A 40 mV ladder and a 256-edge count leave the preset 38 mV off, about 224 ps after 4 µs at
       ss
     - blocks
     - counts over 1,024 fb edges and a ladder of 31 taps in steps of vdda/76
     - logic bench cold starts (present); ladder bench, row ``ladder_settling`` (present)
   * - L10
     - A stretch copy required 1 ns before the edge gives 8.69 ns at W = 6, depth 2, on odd
       phases
     - blocks
     - four comparator cores, on φ0, φ2, φ4 and φ6
     - droop bench, row ``stretch_latency`` (present, not met at W = 6: 8.51 ns at ss)
   * - L11
     - A sweep in steps of Δ on even phases only reports 7.47 ns for a design that reaches
       8.06 ns
     - loses function
     - the model sweeps in steps of Δ/8 over both parities and every word from 4 to 6
     - droop bench, the model's sweep printed beside ``stretch_latency`` (present)
   * - L12
     - A transistor sweep of 12 dips at W = 6 would take about 2 hours a corner
     - blocks CI
     - the sweep runs in the model, and the two worst crossing times of each word run on
       transistors
     - droop bench time a word, listed as ``droop_time`` (present, 37 to 39 minutes)
   * - L13
     - Fractional half-periods reach 5.11Δ and edges sit up to ±22 ps from whole steps, because a
       cell armed late fires late
     - loses function
     - arming settles with margin, so the cell's delay no longer depends on the pick
     - selector bench, row ``selector_edge_placement`` (present, not met: 14 to 34 ps)

Review of the logic, ladder and comparator changes
--------------------------------------------------

The changes named third count for the preset tap, reference watchdog, preset ladder and clocks of
the four comparator cores (see ``architecture_changes.rst``) were reviewed on their text against the
specification and the plan, by hand calculation. The table gives each fault with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Taps at vdda·(30 + k)/90 span only 0.57 to 1.14 V at 1.71 V, so a lock point at 1.2 V
       leaves the preset 60 mV off, about 350 ps after 4 µs; a computed code above 30 wraps
     - loses function
     - taps at vdda·(24 + k)/76, counts at codes 14 and 18, the code saturated, the neighbouring
       band tried when it saturates
     - logic bench sets ``band_top`` and ``band_gap``; ladder bench at every corner (present)
   * - R2
     - A count that starts at once after a tap change is biased by the ladder's resistance
       charging C1, 4.3 mV for a 100 mV step
     - loses function
     - every count starts 20 µs after the last tap change
     - logic bench check of the wait before each count (present)
   * - R3
     - The pump code from the chord of the first two counts reads Kvco 17 to 30% high at a low lock
       point, so the bandwidth falls under 1 MHz at ff
     - loses function
     - the pump code comes from the slope of the last interpolation segment
     - logic bench set ``low_lock`` (present)
   * - R4
     - The watchdog had no action and no clear: the pump pulled vctrl 0.4 V down before it fired,
       ``locked`` rose falsely when the reference returned, and a 1 µs gap in the band search
       ended in ``cal_fail``
     - loses function
     - the flag holds the pump off and the preset at its tap, a handshake clears it, lock needs
       four windows after the return, and calibration counts come in agreeing pairs
     - logic bench cases of the reference stopping, returning and gapping (present); Icarus
       watchdog test (present)
   * - R5
     - The divider's buffer clocks comparator core c too, but the settling run, the divider bench
       and the comparator and droop decks do not load it with both stages
     - minor
     - none yet
     - listed as ``divider_load`` in the pending list
   * - R6
     - A core whose clock-to-latch time at 6.25 mV of overdrive exceeds 2Δ misses a copy and
       pushes the latency at W = 6 to 8.01 ns
     - loses function
     - the droop bench measures each corner's comparator decision delay and feeds it to the
       model's sweep
     - droop bench, row ``stretch_latency`` (present, not met at W = 6)

Review of the stretch copies and the bandgap bias
-------------------------------------------------

The stretch copies with the run synchroniser, and the bandgap bias, were reviewed on their text
against the specification and the plan, by hand calculation, after they were built. Nothing in
this table is mended yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The window from the copy (2Δ before the edge) to the latch close (3Δ after it) leaves
       0.68 ns at ss and 0.91 ns at ff whatever the word and depth, about 22,000 times the
       plan's failure rate; a late copy can arm no cell and stop the clock
     - blocks
     - decode both candidate targets ahead and let the copy drive only a final 2:1 pick per bit,
       under 0.58 ns at ss
     - selector bench, row ``selector_resolution`` (present, not met)
   * - Q2
     - A depth captured at an output edge reaches the rotate selects after the copy, past the
       latch close at ss, so a depth written during a stretch loses a capture
     - loses function
     - capture the word and depth at a latch close, so they first enter the next window's
       candidates
     - selector case ``b`` with case e, row ``selector_depth_change`` (present, not met at tt and
       ss)
   * - Q3
     - The other path's target is final only 1Δ after the copy at a step of 4, so the copy is not
       always the last input; the cell path has about 0.2 ns of slack at ss
     - minor
     - a holding latch that closes with the other path's window, and a budget for the cell path
     - selector rows at ss (present, several not met)
   * - Q4
     - The specification names a beta-multiplier bias, and a block choice is not a row that can
       stand as out of reach
     - blocks release
     - settle the choice against the specification; otherwise a beta multiplier with a trim set
       by the logic
     - listed as ``bias_beta_multiplier`` in the pending list
   * - Q5
     - The change text names no start-up, and a current-mode bandgap rests at zero current
     - blocks
     - a start-up that injects into the pnp node until a copy of the output current passes
       about 60% of nominal (the built block has a start-up pull-up and pull-down)
     - ``bias`` bench, start from a 10 µs supply ramp at every corner and crossing (present);
       a slow ramp and mismatch are not run, listed as ``bias_mismatch``
   * - Q6
     - Each millivolt of amplifier offset or pnp and resistor mismatch moves the bias current by
       at least 1.1%, and the ±15% budget has no mismatch line
     - minor
     - a mismatch line in the budget, the bias in the mismatch run, the amplifier pair sized for
       3σ under 2 mV
     - listed as ``bias_mismatch`` in the pending list

Review of the selector record, depth and candidate changes
----------------------------------------------------------

Three selector changes were reviewed on a short text of the change, against the specification
only, before they were built: the depth held per path (S1), both candidate picks formed ahead
(S2), and the fired-cell record with a watchdog (S3). The reviewer worked the cases with a
cycle sketch of the two paths and read no netlist, so several findings came from what the short
text left out. The changes were built, met the selector bench's rows but for the edge
placement and the depth-2 stretch at ss, and were taken out again after their clean-clone CI run
showed a fault at W = 6 (see ``selector_w6_regression.md``); the built change is not in the
project's history. The answers below are those of the built change and stand for the next
attempt. The bench cases named in the last column are present and run on the circuits in place.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A path that rotates only by its own slip stretches once a period, so W = 6 at depth 2 runs
       8, 6, 8, 6 steps and a release gives a W − d half-period
     - blocks
     - none needed: each path's target already adds the other path's kept amount
     - selector case ``b``, rows ``selector_stretch_depth1`` and ``_depth2`` (present)
   * - T2
     - A first path after a load that adds twice the new word leaves a standing duty error
     - loses function
     - none needed: the first path after a load adds the old and the new word once
     - selector case ``d``, row ``selector_word_change`` (present)
   * - T3
     - A copy taken 2Δ before the cell leaves 312.5 ps before the close at W = 4
     - blocks
     - none needed: the copy is taken 2Δ before the edge that starts the path's half-period,
       about 1.46 ns before the close at tt
     - selector cases ``b`` and ``first``, row ``selector_resolution`` (present)
   * - T4
     - A record of the lowest armed index gives the wrong cell when cell 7 and cell 0 are armed
     - loses function
     - each path records its own pick, taken from its pick lines, not the armed latches
     - selector case ``record`` (present); the lowest-index encoder was tried and dropped
   * - T5
     - A recovery window timed from phase 0 can arm cells 1 to 3 inside the window and give a
       runt pulse
     - loses function
     - the watchdog window is not timed: the latches stay open until the next pulse, so no close
       cuts a pick off; a pick whose phase rises within the latch delay of the trip fires a
       revolution later, which only moves the recovery edge
     - selector case ``record``, row ``selector_fired_record``, and ``pulse_width`` (present)
   * - T6
     - A depth latch that is open during its path's own window, or catches the two depth bits
       mid-change, can rotate by 3 or arm no cell
     - loses function
     - the depth latches follow only while the select shows the other path, and both mixed codes
       00 and 11 decode to no slip
     - selector case ``e``, row ``selector_depth_change`` (present)
   * - T7
     - Both paths taking their record from the armed vector after reset hold the same cell and
       halve the rate
     - blocks
     - none needed: path B starts one word ahead of path A, and the watchdog is held clear in
       reset
     - selector case ``a``, row ``selector_start`` (present)
   * - T8
     - A record of the armed cell drops the fraction bits, so W = 5.25 would run at 5
     - blocks
     - none needed: each path keeps its fraction bits beside the recorded cell
     - selector cases ``c`` and ``d``, rows ``selector_fraction_*`` and ``frequency_w5p25``
       (present)

Review after the logic and corner repairs
-----------------------------------------

A review of the logic, the ladder, the bandgap bias and the stretch copies as built, with the
waveforms of one clean-clone CI run and a longer selector run at ss, gave rows L14 to L21, and a
review of their planned fixes gave rows L22 to L26. The rows whose last column says "to come" are
open and stand in ``signoff/pending`` under the key given there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L14
     - Calibrate cold at ss, warm the die in lock, stop the reference: closing the preset on the
       stored tap runs the ring about 19% fast in holdover
     - tape-out risk
     - the pump stops and the preset stays open, so C1 holds the last lock point
     - logic bench case of a ring drifted 10% fast and a 20 µs outage, row
       ``holdover_drift_half_period``, and the fault ``holdover_closes_preset`` (present, model)
   * - L15
     - The run synchroniser's flip-flops load φ0 and φ4 by 6 to 11 fF more than the other phase
       lines, 7 to 20 ps of step error
     - blocks
     - the synchroniser is clocked from the comparator cores' buffers on φ0 and φ4
     - selector bench edge placement before and after at every corner: 14.5, 33.8 and 16.8 ps
       before, 12.3, 22.3 and 7.6 ps after (tt, ss, ff, schematic, run with the change of L21);
       the vco bench's phase spacing with the loads of the whole IP, row ``ring_phase_spacing``
       (present)
   * - L16
     - The trim ends with a core holding a trip, which sets the stretch latch for about 1 µs of
       most starts
     - loses function
     - the release is pulsed with the clear that ends the trim
     - logic bench trim-end checks; ``comparator_cases`` row ``trim_end_stretching`` at every
       corner (present)
   * - L17
     - A holdover return or a short gap recloses the loop at an arbitrary phase, and the
       proportional kick gives a 1.07 ns half-period at ss
     - blocks
     - stretch from the loss of the reference until ``locked``, and a missed-reference detector
       at the PFD
     - logic bench rows ``holdover_return_half_period`` and ``reference_gap_half_period``, the
       faults ``missed_reference_ignored`` and ``stopped_depth_not_forced``, and the
       ``comparator_cases`` row ``lost_reference_stretch`` on transistors (present)
   * - L18
     - Two output edges are committed before a stretch is known, so the latency at W = 6 reaches
       8.07 ns at tt and 8.51 ns at ss
     - blocks
     - a late rotate of the armed cell, with its own review first
     - droop bench, row ``stretch_latency`` (present, not met, pending)
   * - L19
     - The reference spur taken from the pump's net charge reads 30 dB better than the settling
       run's vctrl ripple
     - margin
     - the spur from the pump current's 50 MHz component through the filter, with the ripple
       printed beside it
     - model bench ``reference_spur_dbc`` (-90.0, -63.1 and -71.1 dBc at tt, ss and ff) and the
       lock bench's ``ripple_spur_dbc``, row ``reference_spur_ripple`` (-64.5, -71.7 and -64.6 dBc);
       the two differ by up to 25 dB, see ``reference_spur_pump_current.md`` (present)
   * - L20
     - φ0 and φ4 of the real ring are about 24 ps off half a period, so the tile clock's
       alternate half-periods differ by 29 ps at tt
     - blocks
     - the vco bench prints the phase spacing, and the ring and its buffers are balanced
     - vco bench row ``ring_phase_spacing`` at every corner (0.008, 0.006 and 0.013 ps with the
       synchroniser moved), the lock bench's duty figures at W = 4; the remaining duty error is the
       toggle's fall-to-rise skew (``ring_phase_spacing.md``, ``toggle_output_skew.md``, row
       ``selector_edge_placement``) (present)
   * - L21
     - W = 4.25 held at ss loses an edge about every 13 ns, and the word bench reads -25% there
     - loses function
     - the arming closes with margin in every state of the fraction and of both paths
     - word bench row ``word_fraction_edges`` at W = 4.25, 4.5 and 4.75 and row
       ``word_frequency_w4p25`` at W = 4.25, at every corner over whole cycles of phases, paths and
       fraction, with the least arming slack printed; ``selector_fraction_arming.md`` (present)
   * - L22
     - No run of ten reference cycles had every analog block on transistors, and the W = 5.25
       window was too short and started away from lock
     - blocks
     - the whole IP runs ten cycles at W = 4 with the 200 ps step and three cycles at W = 5.25
       beside the settling run, both from a start trimmed with the pump on and timed by the whole
       IP's own start run; the runs are capped at 20 ps steps and the ring is held at every node at
       the start
     - lock bench rows ``lock_count``, ``lock_correction``, ``frequency_w4``,
       ``frequency_w5p25`` and ``pulse_in_lock`` at every corner, with the ring's error at the
       start of the W = 5.25 window printed; the bench with a 25 ps cap (``lock_cap``) beside it
       (present)
   * - L23
     - A warm-up during an outage at ss runs the ring about 11% fast on a held vctrl, and the
       return closes the preset on the stored tap
     - tape-out
     - the preset stays open through the holdover and its return, and the clock is stretched
       until ``locked``
     - logic bench row ``holdover_warm_half_period`` (ring 11% fast during a 100 µs outage) and
       the return cases of L17 (present, model)
   * - L24
     - A 0.3 µs gap is never flagged, and the proportional kick after it runs the ring 12.7% fast
     - tape-out
     - a missed-reference detector and the watchdog set the stretch, and the release waits for
       ``locked``
     - logic bench rows ``reference_gap_half_period`` (0.30 to 0.32 µs gap at 16 phases) and
       ``holdover_return_half_period``; Icarus tests of the detector (present)
   * - L25
     - A buffer of the synchroniser's own on φ0 and φ4 still loads those lines by 3 to 10 ps
     - blocks
     - the synchroniser uses the comparator cores' buffers, and any single-phase load leaves the
       same device on every line
     - selector bench edge placement (present); the ``mux`` bench, whose phase lines carry the
       loop's wire estimate, an accumulator copy flip-flop and a second buffer on each ring node as in
       the whole IP, rows ``phase_step_corners`` (schematic, met) and ``phase_step`` (schematic and
       extracted, not met with mismatch) (present); with the drawn multiplexer the selector loses
       edges at ss at W = 4 to 4.75, so ``frequency_w4`` fails there (``review_L25``, ``layout``),
       and the lock bench with it at tt and ff met every lock row (runs lockx_tt and lockx_ff,
       ``phase_mux_extracted_timing.md``)
   * - L26
     - The late rotate's select, copied 4Δ before the armed cell, resolves for only 0.25 to
       0.55 ns
     - tape-out
     - the copy is taken about 6.5Δ ahead
     - the late rotate's own review before it is built (to come, with L18)

Review of the holdover and lost-reference change
------------------------------------------------

One reviewer, who had no part in the change, read the specification and the change as built (the
logic of the holdover, the missed-reference detector, ``hold_stretch``, the depth of at least 1 and
the trim end, and the comparator, PLL and synchroniser netlists), worked cases by hand and ran two
small Icarus testbenches of the unchanged register and depth loaders. Nothing on transistors was
simulated. The cases of a 0.3 µs gap, a trim that ends with a core holding a trip,
``hold_stretch`` during a trim and a loss while the release is pending showed no fault.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L27
     - With depth 0 programmed, a word write accepted at the second or third reference edge after
       the return stops the register loader while the fb domain holds depth 1, each side waits
       for the other, and the holdover never ends
     - blocks
     - while the fb domain holds the depth, the loader raises the depth with the word already
       presented and loads the new word after the hand-back
     - Icarus test ``holdover_load_test.sv``, writes at each of the first six edges after the
       return, and a logic bench case (present)
   * - L28
     - In the first two edges after a return the loader can present a new word while the fb
       domain's ``word_load`` is high, so the selector can take a word that is still switching
     - minor
     - a pending load counts as busy for the fb loader, and a new word starts loading three cycles
       after the write
     - ``holdover_load_test.sv``, a write just before the stop and just after the return with the
       return swept over a reference period in 1 ns steps (present)
   * - L29
     - A stop inside the nine cycles of a load, also the reload of depth 0 after each holdover,
       leaves the outage at depth 0, and the warm case then gives a 1.081 ns half-period on the
       slow set
     - minor
     - the fb domain lifts depth 0 whatever the loader's state, and masks a loader frozen with its
       pulse high
     - ``holdover_load_test.sv``, the stop at each cycle of the reload after a release and after
       a write (present, Icarus only; a stop within 3 cycles of a write still keeps the programmed
       depth, ``holdover_depth_window``)
   * - L30
     - The detector samples ``pfd_dn`` on the fb edge that raises dn, so a clock-tree delay of
       about 0.45 ns reads dn high on every edge in lock and flags a loss at every lock
     - blocks
     - sample ``pfd_dn`` on the falling edge of fb, 10 ns clear of the dn pulse in lock
     - ``detector_test.sv`` with fb reaching the logic 0.45 ns late, and the logic bench with the
       falling-edge sampling (present); a hold check in the logic's flow when it is built

Review of the lock bench runs
-----------------------------

The lock bench's runs, as the section "Lock bench runs" of ``architecture_changes.rst`` describes
them, were reviewed on that text against the specification alone, with nothing simulated. The
review checked and found sound the W = 4 and W = 5.25 windows over whole cycles of phases and
paths, the trimmed start, the eight held ring nodes and the count, correction, pulse, model and
power rows.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - ``lock_every_corner`` comes from the PLL with the mux as a measured load, which is neither
       the whole IP nor the specification's behavioural fallback, and no CPU time shows that the
       whole IP's settling run would take over 30 minutes a corner
     - blocks
     - the section gives the whole IP's CPU time (2.8 to 3.1 s a simulated nanosecond, 65 to 115
       minutes a corner for 1.4 to 2.2 µs) and names the run of each lock row; the PLL on
       transistors stands closer to the circuit than a behavioural ring
     - lock bench, settling run and whole-IP runs at every corner; CPU probes in
       ``lock_bench_time.md`` (present)
   * - B2
     - A 100 ps settling bound passes while C1 is still about 1 mV from its lock point, and no stop
       time with a verdict is stated
     - minor
     - none to the row, which bounds the phase error; the run stops at 4 µs, where the row's 200 ps
       judges it, and no in-lock run starts from the settled state any more
     - lock bench, row ``lock_every_corner`` (present)
   * - B3
     - The 20 ps cap is asserted, with no run at a finer or coarser cap to show that the figures
       have converged
     - minor
     - the lock bench runs once outside CI at 25 ps (``lock_cap``) at every corner, and the figures
       are compared with the CI run's
     - ``ci_time.md``, section "Step cap" (present); a 10 ps run was not made
   * - B4
     - A W = 4 window that contained the 200 ps step would carry 0.1% of error by itself
     - minor
     - the section states that the window ends on the edge where the reference steps
     - lock bench, row ``frequency_w4`` (present)
   * - B5
     - With no DC path at vctrl its mean equals C1's, so a pump that "holds vctrl under C1" cannot
       be the cause; and the whole IP's ring difference must be taken against a pump-off PLL run
     - minor
     - the text now gives the ring's average over the pump's ripple as the cause, and names the
       pump-off PLL start run that the difference is taken against
     - lock bench start runs, printed at every corner (present)
