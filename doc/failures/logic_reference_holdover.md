# Stopped reference left the pump running

## What failed

In the logic bench, a reference that stopped while the loop was locked dropped `locked` only after 1.9 µs, and the pump stayed enabled with the preset open for as long as the reference was gone. The detector saw fb edges alone, so the pump kept pulling vctrl down. With calibration counts taken from single windows, a reference gap of 0.15 µs or 2 µs in the band search on the `band_edge` set ended in `cal_fail`, and a 2 µs gap in the count at code 18 of the typical set moved the pump code from 17 to 10 µA and the preset by one tap.

## Cause

The watchdog in the fb domain masked `locked` and nothing else, and it waited 64 fb edges for a heartbeat that changed every 8 reference cycles. The reference domain cannot act while its clock is stopped. A gap also shortens the window it falls in by the missing reference cycles, so band 0 of `band_edge`, at 228 counts, read under the 227 that the search accepts.

## Fix

The heartbeat toggles every 4 reference cycles and the watchdog flags after 16 fb edges without a change. The flag forces `pump_en` low and `preset` high at the stored tap, besides `locked` low, and it is cleared only by the reference domain's answer to its request. On that request the reference domain discards the count in progress, holds the tap for 20 µs and closes the loop again, which then needs four right windows. Calibration counts are taken only from two consecutive windows that agree within 2. The loop is now held 0.46 µs after the last reference edge, vctrl is at the stored tap when the reference returns after 20 µs, and lock comes back 45.5 µs after the return. Both gaps in the band search give the codes of an undisturbed cold start.
