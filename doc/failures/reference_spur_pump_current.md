# Reference spur from the pump's 50 MHz current

## What failed

The model took the reference spur from the pump bench's net charge per locked cycle, as one impulse a cycle, and read -96.0 dBc at tt. The settling run on transistors at tt holds a 50 MHz component of 183 µV on vctrl over its last ten reference cycles, about -66 dBc. The model now takes the 50 MHz Fourier component of the pump bench's output current over the same cycle and passes it through the whole filter impedance, with the ring's input capacitance on vctrl. The gap at tt is still 24 dB, and at ss the model now reads 5 dB above the ripple of the settling run (154 to 161 µV, about -68 dBc).

| Corner | 50 MHz current (nA) | Ripple (µV) | Spur (dBc) | Spur from the net charge (dBc) |
|---|---|---|---|---|
| tt | 7.5 | 11.2 | -90.0 | -96.0 |
| ss | 218 | 294 | -63.1 | -62.9 |
| ff | 53 | 90 | -71.1 | -71.0 |

Every figure in the table comes from the model bench with the schematic pump current, at the logic's pump code and the model's lock vctrl of each corner. The last column is the earlier model on the same blocks file.

## Cause

The pump bench drives the detector with ref and fb together. Where the net charge of the cycle is large (ss, ff), it sits in a narrow pulse just after the edge, so the 50 MHz component is within a few percent of twice the net charge over the period and the figure barely moves. Near 0.9 V at tt the net charge is only 0.02 fC, and up and down pulses that do not quite coincide give a 50 MHz current two to three times that of the net charge, which is the 6 dB.

In lock the loop cancels the net charge with a static phase offset. A copy of the pump deck run by hand, with the net charge of each cycle moved back as an impulse at the reference edge, gives 3.4 to 5.0 nA at tt for every code from 0.7 to 1.1 V, and 40 to 55 nA at ss for code 3 at 0.7 and 0.9 V, with the impulse placed where the reference crosses mid-supply or 200 ps later. The pump of a settled loop therefore ripples vctrl less than either model figure says at ss.

The settling run stops while its worst phase error over the last 20 cycles is still 82.5 ps at tt and 98.1 ps at ss. A correction of Q a cycle gives a 50 MHz current of about 2Q/T. The 183 µV at tt, through the 1.50 kΩ of the filter at 50 MHz, needs 1.2 fC a cycle, which is 72 ps at the 16.9 µA of code 2. The ripple in the settling run is therefore most likely the loop still pulling in its phase error, not a spur of the locked loop. This is an estimate from recorded figures, and no run has separated the two.

## Fix

None yet. The lock bench now prints the spur from the settling run's vctrl ripple (`ripple_spur_dbc`) beside the model's. A ripple figure of a settled loop must come from a run that starts in lock, for example from the 50 MHz component of the filter capacitor currents that the in-lock run at W = 4 already saves.
