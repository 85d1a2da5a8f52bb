# Crossings

The three sign-off corners pair slow devices with a hot, low supply and fast devices with a cold,
high one. Each block's shortest bench was also run once, outside CI, at the crossings that the
specification's ranges allow. Every figure below comes from the schematic, simulated by
`signoff sim` with the kit's models. None comes from an extracted layout.

| Crossing | How it is reached |
|---|---|
| ss, -40 °C, 1.71 V, high passives | `--corner ss --at temp=-40` |
| ff, 125 °C, 1.71 V, low passives | `--corner ff --at temp=125 --at vdd=1.71` |
| tt, 27 °C, 1.8 V, high or low passives | `signoff sim benches/passives.toml BENCH --corner tt_high` (or `tt_low`), a configuration with two tt corners that lies outside `signoff/` |

## Bias and ring

The bias block feeds the ring's tail in the `vco` bench. Every start from the all-zero and the
common-mode state, in every band at vctrl 0.5 V and 1.3 V (32 starts a case), ran at the tuning
curve's frequency with phase 4 half a period behind.

| Case | Best band | vctrl of 400 MHz (V) | Kvco there (MHz/V) | ipump (µA) | itail (µA) |
|---|---|---|---|---|---|
| tt | 4 | 0.871 | 280 | 10.06 | 20.53 |
| ss | 4 | 0.874 | 237 | 9.53 | 19.33 |
| ff | 3 | 0.935 | 310 | 10.52 | 21.63 |
| ss, -40 °C, 1.71 V | 6 | 0.901 | 272 | 9.89 | 20.21 |
| ff, 125 °C, 1.71 V | 1 | 0.905 | 267 | 10.41 | 21.21 |
| tt, high passives | 5 | 0.894 | 272 | 9.11 | 18.60 |
| tt, low passives | 3 | 0.840 | 296 | 11.23 | 22.90 |

The worst bias current lies 11.6% from typical (tt, low passives), the spread of the diffusion
resistors themselves. Every case starts from a 10 µs supply ramp within 8.3 µs. The tt row with low
passives comes from a run of the same bias and deck made before the bias start-up hold was added,
which changed no figure at tt.

## Pump, ladder, receiver, detector and divider

| Block | Figure | Range over the corners and crossings |
|---|---|---|
| pump | up/down mismatch | 1.37 to 2.03% (worst at ss, -40 °C) |
| pump | net charge per reference cycle in lock | at most 2.28 fC (ff, 125 °C) |
| ladder | output resistance | 8.2 kΩ (tt) to 14.6 kΩ (ss, -40 °C) |
| ladder | settling within 2 mV after a full-range step | 8.1 to 14.6 µs |
| refbuf | delay | 152 to 240 ps |
| pfd | reset pulse | 294 to 447 ps |
| divider | ratio 8 at 150, 400 and 600 MHz and from a zero start | held everywhere |

## Comparator

The `comparator` bench with nominal devices, worst of the four cores after trim:

| Case | Trip (mV) |
|---|---|
| tt | 47.2 |
| ss | 44.1 |
| ff | 49.2 |
| ss, -40 °C, 1.71 V | 45.2 |
| ff, 125 °C, 1.71 V | 44.1 |
| tt, high passives | 47.5 |
| tt, low passives | 46.8 |

The ff row comes from the bench with KLU and the earlier ramp. The older bench gave 37.3 mV there,
from one wrong decision of core d that the integration made in two large steps (see the failure
note on the comparator's false decision). The other rows come from the older bench.

## Selector start

Case a of the selector bench (a start with every latch and flip-flop at 0, W = 4), run by the
bench's script on the crossing's header and netlist, not by `signoff sim`:

| Case | First four half-periods (steps) |
|---|---|
| ss, -40 °C, 1.71 V | 3.945, 4.025, 3.974, 4.025 |
| ff, 125 °C, 1.71 V | 4.082, 3.889, 4.110, 3.890 |
| tt, high passives | 4.010, 3.986, 4.013, 3.981 |
| tt, low passives | 4.010, 3.986, 4.013, 3.981 |

The selector holds no kit resistor or capacitor, so the passives leave its start unchanged. The
passive cases ran through `signoff sim` on the configuration with two tt corners, the selector
with its script's `--case a`.

## Not run

The droop bench, the selector's cases other than the start and the whole loop have not run at the
crossings. Each block's shortest bench has run at all four.
