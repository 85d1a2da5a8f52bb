# Band just inside 12.5% refused by the band search

## What failed

A band that gave 449.7 MHz at the vmid tap, inside the 400 MHz ± 12.5% that calibration accepts, was refused and calibration failed. It was found in a sweep of 60 random block parameter sets around the model, run once and not kept, and is now the `band_edge` case of the logic bench.

## Cause

The band was accepted on 228 to 292 reference cycles per 256 fb edges, the exact counts of 449.1 and 350.7 MHz. The window itself reads one count either way, so a band at 449.7 MHz (227.7 counts) read 227 and was refused.

## Fix

The accepted window is now 227 to 293 counts, one count wider on each side, so that no band inside the range is refused. A band up to about 0.5% outside it can be accepted, and it still locks inside the ladder.
