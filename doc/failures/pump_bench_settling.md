# Pump bench: figures still settling at the end of each run

## What failed

The `pump` bench was to be shortened, but its runs are not settled at their measurement windows. With one side held on, the average current over 8 ns still moved by up to 0.34% at tt, 0.53% at ss and 0.26% at ff between the window from 24 ns and the bench's window from 30 ns. The net charge of a reference cycle in lock changed between the second and the third cycle by up to 0.024 fC at tt, 0.40 fC at ss and 0.10 fC at ff. At ss that is 20% of the charge in code 3 at vctrl 0.9 V (-1.88 fC in the second cycle, -2.28 fC in the third).

## Cause

Each run starts from an operating point with both detector flip-flops clear, and the first detector edge comes at 5 ns. The slow node was not isolated. The held runs stop at 40 ns and the lock runs at 60 ns, so the figures carry part of the settling.

## Fix

None yet. The runs keep their length, because the probe at tt, ss and ff showed no window that could be moved earlier without changing the figures. The charge figures (`lock_charge_fc`, `pulse_charge_fc` and the charge at each code and level) should be read with the cycle-to-cycle change above as their uncertainty until the lock runs are lengthened or started from a settled state.
