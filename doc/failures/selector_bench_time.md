# Selector bench: run time far over 5 minutes

## What failed

The selector bench should run in about 5 minutes of CPU at one corner. The single 126.5 ns deck took about 20 minutes at the typical corner, and a clean-clone CI run with other simulations beside it stopped the fast corner's run at its 30-minute time-out.

## Cause

The selector has about 2,900 transistors, and each kit transistor carries its own copy of its model cards, so one run holds about 3 GB and spends about 12 s of CPU for each nanosecond of transient at the typical corner on a loaded machine. One long transient cannot be shared between cores.

## Fix

The cases are now separate decks (`benches/selector_a.sp` to `selector_record.sp`, with cases b and e in one deck), and `benches/selector.py` runs them two at a time through the corner's header and netlist and measures them afterwards. Each deck saves only the nodes that the measurements read. Two at a time is the most that the machine's memory allows beside the other benches, so the bench still takes longer than 5 minutes; its time at each corner is recorded in the datasheet.
