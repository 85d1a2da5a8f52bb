# Bias current over the corners and crossings

## What failed

The first bias was a beta multiplier with a res_high_po resistor. Its pump reference was 10.05 µA at tt, but 6.3 µA at ss, -40 °C, 1.71 V and 17.4 µA at ff, 125 °C, 1.71 V, and the ring tail followed it. With the ring fed from the bias block, no band reached 400 MHz at the fast and hot crossing, and only band 7 did (at 1.149 V) at the slow and cold one, so calibration failed at both.

An earlier length error of the same resistor (14.3 µA at tt) had already shown how strongly the current depends on it.

## Cause

A beta multiplier in strong inversion gives a current of about 2/(µCox (W/L) R²). The square of the resistor's ±14% process spread alone moves it by -24 to +35%, and the mobility falls by about 2.2 times from -40 to 125 °C. Neither cancels the other at the crossings, where the process and the temperature are set independently.

## Fix

The bias is now a current-mode bandgap. An error amplifier holds the two branch nodes of a 1 to 8 pair of the kit's vertical pnp devices at the same voltage, and each node carries a resistor to ground, so each branch carries VBE/R1 plus ΔVBE/R2. All four resistors are res_generic_nd, whose sheet resistance moves only ±10% over the process corners, and the PTAT share (about two thirds of the current) cancels their +1.4e-3/K temperature coefficient. A pfet mirror copies the branch current, and the amplifier's output drives one nfet whose copies give ipump and itail.

Two more faults were met and fixed on the way:

- With equal resistors on both nodes the loop has a second rest point below about 2 µA, where neither pnp conducts and both nodes are plain resistors. The resistors on the single-pnp side are drawn 4% longer, which tilts the amplifier upward out of that region and moves the operating point by under 2%.
- The start-up pull-down of 0.42/20 µm hit an nfet model bin that is invalid at ss (negative Pclm). It is now two 0.42/8 µm devices in series, gated from vmid.

| Case | ipump (µA) | itail (µA) |
|---|---|---|
| tt, 27 °C, 1.8 V | 10.06 | 20.53 |
| ss, 125 °C, 1.71 V, passives high | 9.53 | 19.33 |
| ff, -40 °C, 1.89 V, passives low | 10.52 | 21.63 |
| ss, -40 °C, 1.71 V, passives high | 9.89 | 20.21 |
| ff, 125 °C, 1.71 V, passives low | 10.41 | 21.21 |
| tt, passives high | 9.11 | 18.60 |
| tt, passives low | 11.23 | 22.90 |

Every case starts from the 10 µs supply ramp of the bias bench, within 8.3 µs. The worst case is tt with low passives, +11.6% on ipump, which is the diffusion resistor's own spread. The project rows `bias_pump_current` and `bias_tail_current` hold both outputs within 15% of their typical values. A tighter current would need a reference that does not rest on one resistor type.
