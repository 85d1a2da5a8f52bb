# Preset ladder output resistance

## What failed

The first ladder tree used transmission gates of a 4 µm nfet and an 8 µm standard pfet. Its output resistance at mid-scale (0.9 V) was 20.7 kΩ at tt, more than the filter's own R1 of 15 kΩ, and the filter took over 13 µs to come within 2 mV of the tap after a step from code 0 to code 30.

## Cause

The tree puts five gates in series, and every tap lies between 0.6 and 1.2 V. Near mid-supply both halves of a gate are weak: the nfet sees about 0.25 V of overdrive after body effect, and the standard pfet even less. Each gate was about 1.9 kΩ, against 6.3 kΩ for the string itself at mid-scale.

## Fix

The gates are now an 8 µm nfet and a 16 µm pfet_01v8_lvt. With the string of 76 units, the worst output resistance over the codes is 8.2 kΩ at tt and 14.6 kΩ at ss, -40 °C, 1.71 V. The settling time from a full-range step is 11.0 µs at tt and 14.6 µs at ss, 125 °C, where R1 and C1 are both high. The rest of the settling comes from R1 and C1 themselves (about 1.2 µs a time constant), so a lower ladder resistance would buy little.
