# Ring start from rest

## What failed

In the first sign-off run the lock bench stopped at ff (1.89 V, -40 °C) in its calibration, because the `vco` bench found no third rising edge on phase 0 after a start from all nodes at 0 V in band 0 at vctrl 0.5 V. The failed measure aborted the bench, so no tuning curve and no lock row was measured at ff. With the first bias block feeding the tail, the ring at ss, -40 °C, 1.71 V did not start in band 0 from either state, and bands 0 to 2 did not oscillate at vctrl 0.5 V.

## Cause

At ss, -40 °C the first bias gave the tail about 60% of its typical current, and the lowest bands at the lowest vctrl were starved below the point where the ring keeps its gain. The ff case was never isolated. Its start used an ideal 20 µA tail and began with every node of the circuit at 0 V, the ring's own starve mirrors included. That start also tested nothing of the phase order beyond phase 4, so a ring running in the wrong way at the right half period would have passed.

## Fix

The tail now comes from the bias block, which holds it within -9% and +12% of 20.5 µA over the corners and crossings (see the bias note). The `vco` bench runs every start case in every band at both ends of the vctrl range and never stops on a failed start. A start counts as failed unless phase 0 runs within 3% of the tuning curve at that point, with phase 4 half a period after phase 0. The count is the figure `start_failures`, held to 0 by the project row `ring_start`.

The zero state holds the eight ring nodes at 0 V through the operating point, with the supply and the bias running, and releases them at time 0. The bench does not step the ring's own supply instead, because the bias block's output mirror then starts in triode and its channel charge lifts the mirror gate by about 25 mV. Every current runs about 25% high for a microsecond afterwards, which is an artefact of a ring supply that rises without the bias supply.

Every start case passes at tt, ss and ff and at the four crossings (ss at -40 °C, ff at 125 °C and 1.71 V, and typical transistors with high and with low passives).
