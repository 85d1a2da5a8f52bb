# Random jitter over its budget

## What failed

The noise bench of d85dc32 at tt (`make noise`, schematic) estimates 135.9 ps rms of random jitter at the tile clock, W = 4, from 10 kHz to 25 MHz, against the 15 ps of the `jitter` row. The figure of merit is -193.4 dB with 2.48 mW of loop power, against the -210 dB of the stretch row. Both figures are estimates from the ring's simulated impulse sensitivity and the device noise of .noise runs, shaped by the model's closed loop. They do not come from a noise transient.

| Source | Shaping | Jitter | Budget of its group |
|---|---|---|---|
| ring cells | 1 - H | 6.9 ps | 8 ps (ring) |
| ring control and starve chain | 1 - H | 24.3 ps | 8 ps (ring) |
| bias block through the ring tail | 1 - H | 133.5 ps | 4 ps (pump, filter resistor and bias) |
| filter resistor and preset switch | 1 - H | 1.8 ps | 4 ps |
| pump | H | 1.4 ps | 4 ps |
| bias block through the pump | H | 0.7 ps | 4 ps |
| reference, receiver, PFD and divider | H | 0.16 ps | 3 ps |
| phase buffer, mux, toggle and buffer | direct | 0.18 ps | 2 ps |

The free ring reaches -72.7 dBc/Hz at 1 MHz with the bias block's tail current, and -88.7 dBc/Hz from the ring alone, where the budget allows -97 dBc/Hz.

## Cause

About two thirds of the ring's starve current comes from the bias block's tail output through XMT and the fixed units, so the ring's frequency follows that current at 12.6 MHz/µA, and a 1% change of the current moves the ring by 0.65%. The tail current carries 25.4 pA/√Hz at 1 MHz (1.2 ppm/√Hz of 20.5 µA), mostly from the bandgap core's error amplifier (XA4, XA3 and XA1 lead the bench's list of shared sources). It is higher still at lower offsets, and the bias loop's compensation capacitor rolls it off only above a few MHz. That is frequency noise, so it gives the ring -72.8 dBc/Hz at 1 MHz. The loop removes it only well below its 2 MHz bandwidth (model), so the part near and above the bandwidth stays in the tile clock.

The ring's own control chain adds 24.3 ps the same way. The control nfet and its 31 kΩ resistor, the control mirror and the starve mirrors (XNB, XNM, XPB) feed every cell at once, so their noise moves all eight nodes together and adds coherently, -89.8 dBc/Hz white and -97.2 dBc/Hz flicker at 1 MHz. The eight ring cells themselves, each on its own node, give -100.0 dBc/Hz white and -113.9 dBc/Hz flicker at 1 MHz (Γ_rms 0.68, Γ_dc -0.089), which meets their share.

## What was tried

The estimate was checked where it could be wrong, and it holds.

- The bias block's share was found a second way in the same run. The tail current's noise from a .noise run, times the ring's measured gain to a ±0.5 µA step of that current, gives -72.9 dBc/Hz at 1 MHz, against -72.8 dBc/Hz from the impulse sensitivity weighting the held ring's node currents.
- The impulse sensitivity and the held ring's currents give a ring gain of 287.3 MHz/V against 282.8 MHz/V from the tuning curve, so the sensitivity's scale and sign are right.
- Doubling the first kick (1 fC, at the peak of the sensitivity) moved the ring 2.07 times as far, and kicks of either sign agree within 4.1% of the peak.

No block was changed. The bench keeps every source, and `signoff/pending` holds the row with this figure. A fix has to take the bias block's noise out of the ring's tail between about 100 kHz and 5 MHz (a low-pass on the tail mirror's gate, or a quieter bias core), and cut the control chain's share by about 10 dB.
