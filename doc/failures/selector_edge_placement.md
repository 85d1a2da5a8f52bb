# Selector: output edges off their whole steps

## What failed

The review of the first loop found fractional half-periods of 5.10Δ to 5.11Δ at the typical corner, and output edges up to ±22 ps from whole steps once each toggle edge's mean delay was removed. The project row allows 8 ps at every corner. With the changes below the selector bench still gives 33.6 ps at the slow corner (ss, 1.71 V, 125 °C), worst in case c, where W = 4.25 runs 4.03Δ, 3.89Δ, 4.10Δ, 4.91Δ and W = 4.75 runs 5.13Δ, 3.78Δ, 5.26Δ, 4.81Δ.

## Cause

A cell that is armed late in its setup window fires late, so an edge's time depended on which pick armed it and how late. At a fractional word the target moves at every edge and the next pick came out of the adder only just before the capture. The error that remains follows the pattern of steps (it is largest on the edges around a 5-step half-period at W = 4.25 and 4.75) and is much smaller at W = 4 and 5.25. It has not been traced to one stage yet. The candidates are the arming time that still differs between a 4-step and a 5-step target, and the pulse line, which at W = 4 is low for only about 150 ps at this corner and so starts each edge from a level that depends on the step before.

## Changes made

The stretch amount now settles before the edge (see the note on the stretch resolution), the carry chain of the adders is twice the minimum, and the two cells of each pulse-line pair now see the same stack in two half-width pull-ups of opposite order. These brought the fractional case at the slow corner from lost captures to whole patterns, but not to 8 ps. The row stays open.
