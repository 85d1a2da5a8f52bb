# Selector bench: over 15 minutes a corner

## What failed

The selector bench should take under 15 minutes a corner on a loaded machine. A clean-clone CI run took 25 minutes at tt, 21 at ss and 65 at ff, with its six case decks two at a time. In an earlier run at ff, case a alone took about 22 minutes although it is one of the two 12 ns decks.

## Cause

Two things set the time, and neither is a time-step collapse. Every case accepts 45 to 51 time points a nanosecond and rejects 8 to 14% of its steps, and none runs past its last measurement window.

The decks ran on ngspice's default sparse solver. The selector has 17,191 circuit equations once the kit devices' internal nodes are counted, and in case first at tt the factor and solve took 92 s of its 196 s of analysis.

Case a starts from an `.ic` on 130 latch and flip-flop nodes. On every Newton iteration of the operating point, ngspice zeroes the matrix row of each held node by walking the whole node list, so an iteration costs about 0.6 to 0.8 s instead of 25 ms. With KLU the direct Newton solve fails at tt and at ff, because a few held masters are transparent at the start and fight their inputs (word_next4, depth_next0 and sum_b_next4 sit at 0.3 to 0.5 V), and with dynamic gmin stepping the operating point takes about 200 iterations at tt and 900 at ff.

## Fix

The case decks run with `.options method=trap klu`, at the same tolerances and step limits. This about halves the time of every case. Case a also skips the direct solve of its operating point (`noopiter`) and goes straight to the gmin stepping that it needed anyway. Its waveforms are identical byte for byte at tt and ff, and the option saves 100 iterations. Case a goes first in the case order, so its operating point overlaps the longer decks. Each case log carries ngspice's run statistics, and the bench prints the time points, iterations and analysis time of each case.

| Corner | Bench wall time | Case a | Case c | Case b | Case d | Case record | Case first |
|---|---|---|---|---|---|---|---|
| tt | 13.6 min | 137 s | 301 s | 290 s | 203 s | 191 s | 90 s |
| ff | 13.3 min | 434 s | 307 s | 282 s | 206 s | 170 s | 100 s |

The case times are ngspice's analysis times, and the machine load was 7 to 9 on 8 cores. The wall time at tt was measured before case a took `noopiter` and moved to the front, when case a took 249 s. At the typical corner the sparse solver had taken 247, 604, 548, 425, 363 and 164 s for the same cases. At ff, case a still spends about 330 s on its operating point. That cost grows with the number of held nodes, so an `.ic` only on the nodes that the reset does not already set would shorten it further. That set has not been worked out and checked.
