Changes to the plan
===================

The plan of the blocks, ports and budgets stands as reviewed, with the changes below. The first
three were reviewed against the specification before they were built. The next three came up while
the blocks were built and were reviewed afterwards, on their text alone. The next four came with
the logic, the ladder and the four comparator cores, and were reviewed on their text against the
specification and the plan, then mended as the sections below describe. The stretch copies and the
bandgap bias answer the review of the first loop and have not yet had a review of their own. The
lock bench runs were reviewed on their text against the specification. Every review is in the
review table in ``design_review.rst``.

Slip amounts in place of slip bits
----------------------------------

A path no longer keeps a slip bit that the sums multiply by the depth in force when they are
formed. At every output edge the incoming path captures a 2-bit slip amount, which is the depth
in force at that edge when the stretch is on and 0 when it is off. The amount is never rescaled
afterwards.

A path that has just fired forms its next target over the full output period that follows:

1. It adds ``T + 2W`` and decodes the sum once into a one-hot vector, where ``T`` is the target
   that it fired last. After a word load the first path to form the sum uses ``W_old + W_new``
   in place of ``2W``, and each path holds the word that it captured at the load edge.
2. The slip amounts rotate that vector. ``s_other`` is the amount on which the other path's
   latches closed, never the raw capture flop, so both paths read every amount the same way.
   It chooses three rotations out of ``X`` to ``X + 4``.
3. At the other path's edge the path captures its own amount ``s_self``, which picks one of the
   three. Only this pick, the turn mux and the latch lie between that edge and the next capture.

While ``rstb`` is low both amounts are held at 0, and the amount of the first edge after reset
is forced to 0, so path B's reset value of W stays exactly one half-period after path A.

A depth written during a stretch therefore changes only the amounts captured after the load
edge, and the two paths stay exactly one half-period apart. Depth 3 is still refused by the
register.

Trip flag clear and per-core decisions
--------------------------------------

The comparator gains three ports.

============  =========  ==========================================================================
Port          Direction  Use
============  =========  ==========================================================================
clear         in         clears ``trip_seen``; a trip in the same sample wins over the clear
trip_a        out        decision of the core clocked on φ2, latched until its next sample
trip_b        out        decision of the core clocked on φ6, latched until its next sample
============  =========  ==========================================================================

The logic trims each core by successive approximation on that core's own output, with the other
core's output ignored. The trip rows report the worse of the two cores after that trim. The stretch
latch is held reset while ``trim_mode`` is set, and the logic clears ``trip_seen`` when the trim
ends, so the trim search never leaves a stretch behind. A trip wins over ``release`` at the stretch
latch, so a dip that starts during a release pulse still stretches the clock.

Stretch release
---------------

The logic pulses ``release`` once ``stretching`` has been high for 1 µs with no new trip seen.
It reads ``trip_seen`` and then clears it with ``clear``, and a trip that arrives during the
clear stays set because the trip wins. A trip lost in that window can no longer hold the stretch
on, because the release no longer waits for a cycle that found the flag set.

Ring cell with a skip path
--------------------------

Each ring node is driven by three starved inverters on their own rails: the main path from the
previous node, the cross-coupling latch from the complementary node, and a skip path from the node
two places ahead in the single-ended loop p0 p1 p2 p3 n0 n1 n2 n3 (p1 from p3, p2 from n0, p3 from
n1 and so on), which leads the main path by 90 degrees. Their starve currents stand 4 to 2 to 3 by
device count on one bias, in every band and at every vctrl. A plain
pseudo-differential ring of four stages can rest in a common-mode pattern, and a latch alone cannot
remove that pattern without also stopping the differential mode. Latch and skip together outweigh
the main path in that pattern, while main and skip outweigh the latch in the differential mode.

Sense divider and preamplifier in the comparator
------------------------------------------------

The threshold tap string loads the average resistor, so ``vavg`` sits at about 0.909 of the tile
supply. The sensed input is taken from a divider on ``vtile`` of the same ratio, so that the two
drops cancel and the threshold stays a pure resistor ratio. A static preamplifier of about 35 µA sits
between the tap and the two StrongARM cores and takes their kickback. ``trim_mode`` shorts the
preamplifier's inputs after the tap, so each core's own search trims the preamplifier's offset too.

Path select and fired-cell record in the selector
-------------------------------------------------

The path mux in front of the latches is no longer driven by the turn. A select flip-flop in the
toggle moves to the path that will be incoming after the next edge at the moment the latches close,
so the mux already shows that path when they open again and the toggle lies outside the arming path.
The select is held on path A through reset, and the closing of the latches at the release moves it
to path B. The latches open about 0.2 ns after the pulse rises and close when it falls, about
3Δ + 0.3 ns after the edge. Each path takes the integer part of its next target from the cell that
actually fired, encoded from the latch outputs, and keeps the two fraction bits and their carry in
its own register, so its sums can never disagree with the mux.

Third count for the preset tap
------------------------------

The sequencer counts 1,024 fb edges at the vmid tap (code 14, vdda/2) and at code 18, 4/76 of the
supply above it, and interpolates the code of 400 MHz in code space, saturated to codes 0 to 30.
When that code lies outside 14 to 18, it counts there as well and interpolates again between that
tap and the nearer of the first two points. A result beyond the tap just counted is counted once
more, with at most three extra counts. A straight line over the curved tuning curve of a band near
the edge of its range missed by 20 mV. The pump code comes from the slope of the last segment,
because the gain at a low lock point can lie 17 to 30% under the chord of the first two points.
When the code still saturates, the sequencer calibrates the neighbouring band once and keeps it if
vmid lies inside its window. Every count starts 20 µs after the last tap change, because the
ladder's own resistance and R1 charge C1 slowly, and the final tap is held 20 µs before the preset
opens and the pump starts together. A calibration count is used only when two consecutive windows
agree within 2 counts. A cold start takes 200 to 550 µs on the logic bench's parameter sets.

The band search accepts a band on 227 to 293 reference cycles per 256 fb edges, one count wider on
each side than the counts of 400 MHz ± 12.5%, because the window itself reads one count either way.
Between the last two bands of the search, a band inside that window wins over one outside it, and
otherwise the one nearer 256 counts is taken.

Reference watchdog in the fb domain
-----------------------------------

When the reference stops, the logic on the reference has no clock. A watchdog beside the fb
counter, also clocked by fb and released from reset by its own synchroniser, takes a heartbeat that
the reference domain toggles every 4 cycles through two flip-flops. After 16 fb edges with no
toggle, about 0.4 µs after the last reference edge, it raises a flag that forces ``locked`` and the
pump enable low, so vctrl holds over on C1 while the clock keeps running (see "Holdover and a lost
reference" below). The flag also toggles a request, which crosses into the reference domain through two
flip-flops. Once the reference runs again, the reference domain answers the request, drops
``locked``, discards the count in progress and closes the loop again with the preset open, which
needs four right windows before ``locked`` rises. The answer crosses back through
two flip-flops and clears the flag. A gap too short for the watchdog spoils only one window, which
the pairing of calibration counts rejects. fb therefore clocks the counter and the watchdog, and
four slow signals cross between the domains: the counter's top bit and the request into the
reference domain, and the heartbeat and the answer into the fb domain.

Holdover and a lost reference
-----------------------------

When the watchdog's flag rises, or a missed-reference detector sees a second fb edge while the PFD's
dn is still high, the pump stops and the preset stays open, so C1 keeps the last lock point through
the holdover and the return. The stored tap is not closed on again, because a die that warmed since
calibration would then run the ring fast. The detector is a flip-flop on fb that samples the
PFD's dn through a minimum buffer (``pfd_dn``). It works only while ``locked`` is high, because
during calibration the pump is off and fb can outrun the reference, and it catches a gap too short
for the watchdog about 40 ns after the first missing edge.

From the loss until ``locked`` returns, ``hold_stretch`` sets the comparator's stretch latch, and
set wins over release there. The release's 1 µs wait restarts while ``hold_stretch`` is high or
``locked`` is low. A depth of 0 counts as 1 while the clock is held stretched, and it reaches the
selector only through a full ``word_load`` pair. While the reference is stopped the logic's
reference domain has no clock, so a small loader on fb lifts the depth to 1 then, and the reference
domain takes the depth over after the return and loads the programmed depth back after the release
(``rtl/README.md``). After the return the sequencer waits 16 cycles and for the depth of at least 1,
and then enables the pump with the preset still open.

The trim ends with ``trim_mode`` low for six cycles, so that every core has sampled again, and then
pulses ``clear`` and ``release`` together. ``selector_run`` rises four cycles later, so a core that
held a trip on its last trial leaves no stretch behind.

Preset ladder
-------------

The filter's preset comes from a ladder of res_high_po units and a transmission-gate tree. Tap
``k`` lies at vdda·(24 + k)/76 for codes 0 to 30, so code 14 is vdda/2 (0.9 V at 1.8 V) and the
taps span 0.54 to 1.22 V at 1.71 V and 0.60 to 1.34 V at 1.89 V, in steps of vdda/76 (23.7 mV at
1.8 V). The plan's 0.6 to 1.2 V is therefore covered at both ends of the supply range, and every
tap scales with the supply, as the ring measurement and the preset use the same supply. Code 31
gives the code 30 tap. The ladder bench measures every tap and the ladder's output resistance at
each corner, and the model uses the measured values.

Clocks of the four comparator cores
-----------------------------------

The comparator has four cores, a on φ2, b on φ6, c on φ0 and d on φ4, so it samples every 2Δ.
Cores a and b keep their own buffers on the ring. Core c shares the divider's buffer on φ0, and core
d takes the buffer on φ4 that was a dummy, so every ring node still carries exactly two buffers. The
stretch latch is set by a four-input NAND of the cores' held decisions. The logic trims the four
cores one after another, each on its own output.

Stretch copies on ring phases and run synchroniser
--------------------------------------------------

The stretch latch is sampled by eight copy flip-flops, one on the rising edge of each ring phase.
Each path selects, through one pass gate, the copy taken two steps before the cell of its coming
edge, and that copy drives the path's rotate selects through two gates. The cell is the other
path's target before its own amount, which settles a whole period ahead and is held in a latch, so
the copy is the last input to arrive. The depth is decoded into the rotate selects, and each path
keeps its amount in a latch for the other path's next sum. The copy-to-latch path is 0.6 to 0.9 ns,
so the copy resolves for 0.68 to 0.91 ns, not the 1 ns that the plan asks for.

``rstb`` is an asynchronous run request. A synchroniser in the toggle releases the selector in two
steps: two flip-flops on φ0 release the path select, and a third on the following φ4 releases the
latches, the paths and the toggle 4Δ later. The three flip-flops are clocked from the buffers that
clock cores c and d (``clk_c`` on φ0 and ``clk_d`` on φ4), not from the selector's phase lines, so
every phase line carries the same load. The selector takes these two clocks as ports ``aux0`` and
``aux4``.

Each path's target register takes the fired cell on the pulse, and the path's adder, decode and
pick must settle before the latches open on the next pulse, 4 to 5 steps later. At ss the target
bits change about 60 ps apart, and the ripple adder passes the intermediate sum on, so in the states
where a path arms the same cell again its pick leaves that cell for about 0.6 ns and comes back. The
target registers therefore have a wide output stage, and the decode gates and the inverter before
the wide pick gates are two and four times the minimum. The least time from a cell's arming to its
own phase edge over whole cycles of W = 4.25, 4.5 and 4.75 is printed by the word bench (273 ps at
ss, word bench runs of 35e350b, schematic).

Bandgap-referenced bias
-----------------------

The beta multiplier moved the pump current from 6.3 µA to 17.4 µA over the crossings. The bias is
now a current-mode bandgap: a 1 to 8 pair of the kit's vertical pnp devices, resistors of
res_generic_nd, an error amplifier and one nfet whose copies give ipump and itail. It holds them
within -9.5% and +11.6% of 10.06 µA and 20.53 µA over the corners and the crossings. The
specification names a beta-multiplier bias, so this change stands in the pending list until it is
settled.

Lock bench runs
---------------

The lock rows come from three kinds of run at each corner, every one capped at 20 ps steps. At
-40 °C a 50 ps cap left the ring's contended edges to steps that Newton needed 9 to 11 iterations
for, and the figures moved by more than a tenth of their distance to the limits between 50 and
30 ps.

1. The settling run closes the PLL, loaded by the measured charge of the phase mux on every
   phase line, from the logic's preset tap with the reference 2 ns behind the divider's first
   edge. ngspice writes its vectors to a raw file while it runs, and the bench stops it at the
   first check, every 10 reference cycles from cycle 40, where the worst phase error of the last
   20 cycles is under 100 ps. It gives ``lock_every_corner`` and ``model_agreement``.
2. The start runs find the exact in-lock start. The PLL is trimmed with its pump on and its
   reference on the divider's first edge, until its ring runs within 0.01% of 400 MHz over the
   second and third reference cycles. The pump's switching ripples vctrl every cycle, and the
   ring's average over that ripple is lower than at the mean voltage, so the lock point of C1
   lies 0.5 to 2.5 mV above the vctrl at which the ring runs at 400 MHz with the pump off. One
   start run of the whole IP and one of the PLL, both with the pump off and the whole IP's
   selector running, then give the whole IP's own first divider and phase 4 edges and the
   difference of its ring from the PLL's (about 0.012%), which moves vctrl.
3. Two runs of the whole IP, every analog block on transistors, start from that vctrl with C1
   and C2 equal, the reference on the divider's first edge and the selector released on phase 4.
   One holds W = 4 for ten reference cycles, measured from the second reference edge to the
   eleventh, and then steps the reference 200 ps later at that last edge of the window, for
   ``lock_count``, ``lock_correction``, ``frequency_w4``, ``pulse_in_lock`` and ``power``. The
   other holds W = 5.25 for three reference cycles, nine whole fractional patterns, for
   ``frequency_w5p25``. Both run beside the settling run.

Every loop run starts with all eight ring nodes held in a differential pattern. With only two
held, the whole IP's operating point started its ring 0.45 ns apart with the pump enabled and
disabled, so no start run could time the real one. The tile clock's frequency is taken over
whole cycles of phases, paths and fraction (one output period at W = 4, sixteen at W = 5.25),
because each phase cell adds its own delay to an edge. The bench prints the ring's error over the
first reference cycle of each window.

The settling run is the specification's two-run fallback. The whole IP costs 2.8 to 3.1 s of CPU a
simulated nanosecond, so its settling time of 1.4 to 2.2 µs would take 65 to 115 minutes a
corner, against the PLL's 5 to 8 minutes. ``lock_every_corner`` and ``model_agreement`` name the
PLL run with the mux as a measured load, and the other lock rows the whole-IP runs.

The plan started the W = 5.25 run from the C1 and C2 voltages at the end of the settling run. The
settling run stops while C1 is still up to 1 mV from the lock point, and at ss the ring then ran
-0.063% off 400 MHz at the start of the window. The trimmed start puts the ring within 0.011% at
every corner, so W = 5.25 starts from it.

Still open
----------

The stretch copies resolve for 0.68 to 0.91 ns, short of 1 ns, and the latency at W = 6 reaches
8.51 ns at ss against 8 ns.

The logic counts every trip that it reads from ``trip_seen`` in a register that is never cleared. A
trip that arrives during ``clear`` stays set, because the trip wins, and is read and counted again. A
trip that arrives between the read and the clear, about three reference cycles, is merged with the
one read and is not counted, although the release still waits 1 µs after it.

Note that a dip held for longer than about 1 µs is no longer seen once the RC average has followed
it, so the stretch ends while the supply is still low. The specification sets no stretch length.
