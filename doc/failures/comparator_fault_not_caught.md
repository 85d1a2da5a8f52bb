# Comparator: the swapped-input fault gave no value

## What failed

In the clean-clone CI run the `[[fault]]` entry `comparator_inputs_swapped` failed. With the inputs swapped every core trips before the ramp, and the comparator bench stopped with "core a trips with no dip". The row `trip` then had no value at any corner, and a fault must move a row from pass to fail.

## Cause

The bench treated a core that trips before any dip as a broken run rather than as a measured trip.

## Fix

A core that trips before the ramp now reports a trip of 0 mV, and the bench goes on. With the patch applied to a copy, `signoff sim signoff/zamfly.toml comparator --corner tt` gives `trip` missed at 0 mV. Without it the bench gives 47.22 mV at tt and 46.37 to 50.91 mV over the 20 mismatch samples, as before.
