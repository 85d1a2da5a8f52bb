# Selector: lost edges at W = 4.25 at the slow corner

## What failed

Held at W = 4.25 at ss (1.71 V, 125 °C), the selector lost an edge from about 13 ns after the word took effect. Half-periods of 12 steps appeared where 4 were due, and the word bench read 290.91 MHz, -22.7% (schematic of f51c488). At tt and ff the same bench read within 0.0001%. No row used the word bench, so CI did not see it.

## Cause

A run of the word bench deck at ss with the inner nodes saved (0 to 50 ns, schematic of f51c488) showed that every late arming was on path A, in the states where path A arms the same cell again (its target moves by 8.5 steps, from 1.5 to 2.0 and from 3.5 to 4.0 in the accumulator's quarter steps). At the pulse, the path's target register takes the fired cell, and its bits change at different times (t_a3 rises first, t_a1 and t_a2 fall about 60 ps later). The ripple adder passes the intermediate value (3.5 + 0.5 = 4.0) on, so the target decode and the pick moved to cell 4 for about 0.6 ns before they came back to cell 2.

| Point of the path, after the pulse at 31.716 ns | Time |
|---|---|
| target register settled | 0.43 ns |
| adder settled (after the glitch to cell 4) | 1.09 ns |
| pick of cell 2 back on the bus | 1.82 ns |
| latches open (next pulse) | 1.40 ns |
| cell 2 armed | 2.04 ns |
| phase 2 rises | 2.10 ns |

The cell was armed 62 ps before its phase rose, inside the flip-flop's setup, so it fired a ring period late. The z-to-pick path alone took 0.73 ns, because the target inverters, the decode gates and the inverter that drives three wide pick gates were all of minimum size.

## Fix

The target registers got a wider slave and output stage (`accumulator_record_flop`), and the adders' sum outputs, the target inverters, the decode NAND gates and their inverters were doubled, with the inverter in front of the pick gates four times the minimum. On the same deck the pick came back 1.60 ns after the pulse and cell 2 was armed 276 ps before its phase rose, with no lost edge in 50 ns. The word bench now prints the half-periods out of pattern (`edge_errors`) and the least arming slack over whole cycles of phases, paths and fraction, and the row `word_fraction_edges` judges them at W = 4.25, 4.5 and 4.75 and the row `word_frequency_w4p25` at W = 4.25, at every corner. With `signoff sim word` on the schematic of 35e350b every corner gave 0 edges out of pattern at W = 4.25, 4.5 and 4.75, frequency errors under 0.007%, and a least arming slack of 615, 645 and 645 ps at tt, 273, 459 and 398 ps at ss, and 785, 783 and 783 ps at ff.
