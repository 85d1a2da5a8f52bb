# Phase mux: step error with mismatch

## What failed

The `mux` bench fires the eight cells of the multiplexer in the order 0, 5, 2, 7, 4, 1, 6, 3 from phases that come through the phase buffers, with the latch window placed so that the least arming lead equals the selector's least arming slack at the corner. It prints the worst adjacent step of the eight cell delays. With nominal devices every corner met the 8 ps of `phase_step_corners`. With the kit's mismatch models the row `phase_step` missed at every corner. The figures come from `signoff sim signoff/zamfly.toml mux --corner tt` (and `ss`, `ff`) on 5381dad, schematic, each with the nominal run and 20 samples. The row takes its samples at tt alone, and the ss and ff sample sets were run with `--corner`.

| Corner | Nominal | 20 samples | Samples over 8 ps | Least arming lead in the samples |
|---|---|---|---|---|
| tt | 2.86 ps | 5.10 to 18.42 ps | 14 | 610.7 to 615.1 ps (target 615) |
| ss | 3.86 ps | 8.86 to 29.09 ps | 20 | 264.7 to 273.1 ps (target 273) |
| ff | 2.00 ps | 3.45 to 11.96 ps | 9 | 781.1 to 783.0 ps (target 783) |

## Cause

Each tt sample deck was run again by ngspice alone with the crossing of the fired cell's phase line also measured (by hand, schematic of 5381dad). This splits each delay into the phase buffer's part, from the ideal phase to the phase line at half supply, and the multiplexer's part, from the phase line to the pulse. The two parts add up to the bench's figure in every sample.

| Part | Sigma of one line or cell, sample mean removed | Worst adjacent step of that part alone |
|---|---|---|
| Phase buffer | 3.9 ps | 4.7 to 19.3 ps |
| Multiplexer cell | 3.2 ps | 3.7 to 11.4 ps |
| Both | 4.7 ps | 5.1 to 18.4 ps |

The architecture allows a cell's delay a mismatch sigma of 1.2 ps. The buffer and the cell each exceed it by about three times, so neither alone would meet the row. The stages that set these delays are of minimum or near-minimum size: the buffer's first stage (1.0 and 0.5 µm), which is kept small so that the ring node sees little load, and in the cell the local phase inverter (0.84 and 0.42 µm), the slave pass gate (0.84 µm) and the output pull-down (0.42 µm).

The nominal figure is systematic. Cells 2 to 5 drive the inner inputs of the pulse NAND gate and come about 1.8 ps later than cells 0, 1, 6 and 7, and the second cell of each pair comes about 1.0 ps later than the first at tt. The pattern stayed the same when the even and odd cells were moved to the other path, and with steps of 1 ps in place of 5 ps.

## Fix

None yet. Mismatch sigma falls with the square root of gate area, so the stages that set each delay would need roughly ten times their gate area to reach 1.2 ps, in the phase buffers and in the cells alike, or each phase would need a trim. Neither has been tried. The row stays open.

## The drawn multiplexer

The same bench in `signoff/phase_mux.toml`, which simulates the extracted multiplexer, gave 2.12 ps nominal at tt with a common delay of 745 ps, against 463 ps on the schematic, and 11.34 to 29.76 ps over the 20 samples at tt, all over 8 ps (`signoff run signoff/phase_mux.toml` on the tree of commit 3df8e3d with the bench added). The wiring loads of the drawn block slow every stage, so the same device mismatch gives a larger spread of delay.
