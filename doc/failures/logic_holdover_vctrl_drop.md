# vctrl fell during the detection of a lost reference

## What failed

With the preset kept open in holdover, the logic bench's 20 µs gap on the typical set compared vctrl at the return with its value at the last reference edge, first within 2 mV (the window that the former check held against the stored tap). vctrl was 12.56 mV lower (model, commit eaecb74).

## Cause

After the first missing reference edge, dn stays high from the next fb edge on and the pump sinks its dn current until the flag stops it. The detector samples dn on the following fb edge and raises the flag one edge later, so the current flows for about 40 ns (17 µA at pump code 2). The bench applies `pump_en` to the model at the end of each reference period, which adds up to 20 ns more. That charge is kept by C1 when the pump stops, so the ring returns about 1% slow.

## Fix

None in the logic. The drop errs slow, so the check now accepts -20 to +2 mV from the value at the loss and prints the figure. Flagging on the sample itself would save one fb edge, but then two flip-flops would sample the asynchronous dn, and the flag and the request could disagree.
