# The word could change under the fb-domain word_load pulse

## What failed

A word write accepted at the last reference edge before a stop, or at the first edge after the return, could change `word` within 20 ns before or 15 ns after a rising edge of the combined `word_load`. The selector takes the pair two to three of its ticks after that edge, so a word still switching could be taken. In `holdover_load_test.sv` on the RTL of commit 3d94a2b (its combining of the two loaders moved unchanged into `depth_hold.sv`), with the return swept over one reference period in 1 ns steps, 25 of the 40 returns changed the word inside that window (`return_mid_pulse_failures = 25`).

## Cause

`forced` reaches the reference domain two reference edges after `force_depth`, and those are the first two edges after a return. A load that started at those edges saw no force and presented the new word while the fb domain's pulse was high. A write pending at the stop also let the fb domain load the old word, which the reference domain then replaced.

## Fix

A written pair is presented three cycles after the write is accepted, so the loader decides with a current `forced`. A pair that is waiting (a new word not yet presented, or a write less than three cycles old) keeps the fb domain out. The test then gives `return_mid_pulse_failures = 0`. A stop within three cycles of a write now leaves that outage at the programmed depth.
