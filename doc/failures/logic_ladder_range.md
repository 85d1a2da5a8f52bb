# Calibration on the ladder of vdda (24 + code) / 76

## What failed

With the cases rewritten for the ladder at vdda·(24 + code)/76, the logic bench failed 45 checks. The band search and the first count ran at code 15, 0.924 V at 1.8 V, in place of vmid. The `band_edge` set, inside 12.5% at vdda/2, read 224 counts there and raised `cal_fail`. On the typical set the second point at code 20 lay 118 mV above the first, not 100 mV, so Kvco was read 18% high and the pump code gave Icp·Kvco at 83% of 4,500 µA·MHz/V.

Two more cases failed once the points were moved to codes 14 and 18. In `band_top`, the band nearest 400 MHz at vmid flattens out under 400 MHz, and the sequencer closed the loop at code 30 in that band, 21 mV from a lock point that the band cannot reach. In `band_gap`, with wide band steps, the search took band 4 at about 224 counts over band 3 at about 291 because it was nearer 256, and calibration failed although band 3 was inside the window.

## Cause

The codes of vmid and vmid_high and the 0.1 V between them were fixed in the sequencer for the old ladder. The interpolated code was clamped to the ladder, but nothing looked at a clamp, and the band search compared only the distance to 256.

## Fix

The sequencer counts at codes 14 and 18 and interpolates in code space, with the gain thresholds scaled to one tap of 1.8 V/76. A code beyond the last tap counted is counted again, up to three extra counts, and a code that still saturates sends the calibration once to the neighbouring band, which is used only if vmid lies inside its window. Between the last two bands of the search, a band inside the window wins over one outside it. All ten parameter sets now calibrate and lock. `band_top` locks in band 5 at code 9, 4.3 mV from its lock point, and `band_gap` in band 3 at code 22, 3.7 mV from it.
