#!/usr/bin/env python3
"""Block parameter sets for the logic bench"""

import math
from pathlib import Path

CASES = Path(__file__).resolve().parent.parent / "cases"
VCTRL_POINTS_MV = range(500, 1301, 100)
PUMP_CODES_UA = (10, 13, 17, 22)

# Each set starts from the typical one. band is the band nearest 400 MHz at 0.9 V, mhz its
# frequency there, gain the Kvco share per volt and bend the share of gain lost per volt
# (negative for a curve that steepens with vctrl). flat gives one band a curve that flattens
# out: (band, MHz at 0.9 V, MHz still to gain, volts per e-fold).
TYPICAL = {
    "vdda": 1.8, "band": 4, "mhz": 395, "gain": 0.75, "bend": 0.3, "band_ratio": 1.1,
    "pump": 1.00, "r1": 1.00, "c1": 1.00, "ladder_r": 9200, "offsets_mv": (4, -7, 11, -2),
    "flat": None,
}
SETS = {
    "typical": {},
    "slow": {"vdda": 1.71, "band": 6, "gain": 1.10, "pump": 0.90, "r1": 1.21, "c1": 1.11,
             "ladder_r": 15700, "offsets_mv": (-9, 3, 6, -13)},
    "fast": {"vdda": 1.89, "band": 1, "mhz": 405, "gain": 0.50, "pump": 1.10, "r1": 0.83, "c1": 0.89,
             "ladder_r": 6800, "offsets_mv": (13, 8, -5, 1)},
    "ring_slow": {"mhz": 395 * 0.9},
    "ring_fast": {"mhz": 395 * 1.1},
    # Band 0 just inside 450 MHz at the vmid tap, where the window's count is 227 or 228
    "band_edge": {"band": 0, "mhz": 449.0},
    # No band within 350 to 450 MHz at vmid: band 7 gives 323 MHz at 0.9 V
    "unreachable": {"vdda": 1.71, "band": 7, "mhz": 323, "gain": 1.10, "pump": 0.90, "r1": 1.21,
                    "c1": 1.11, "ladder_r": 15700, "offsets_mv": (-9, 3, 6, -13)},
    # Lock point low in a steepening curve, where the local Kvco is 28% under the chord
    # between the first two taps
    "low_lock": {"band": 1, "mhz": 446, "gain": 0.71, "bend": -0.7, "band_ratio": 1.25,
                 "pump": 1.10, "r1": 0.83, "c1": 0.89, "ladder_r": 6800, "offsets_mv": (13, 8, -5, 1)},
    # Band 4 is nearest 400 MHz at vmid but flattens out under 400 MHz before the top tap
    "band_top": {"flat": (4, 385, 18.1, 0.3), "band_ratio": 1.12},
    # Wide band steps: band 4 sits just outside 450 MHz and band 3 just inside 350 MHz, which
    # is further from 400 MHz
    "band_gap": {"band": 3, "mhz": 352, "band_ratio": 1.3},
}


def frequency(values, band, volts):
    """Ring frequency in MHz of one band at one vctrl."""
    flat = values["flat"]
    if flat and flat[0] == band:
        _, mhz, rise, scale = flat
        return mhz + rise * (1 - math.exp(-(volts - 0.9) / scale))
    centre = values["mhz"] * values["band_ratio"] ** (band - values["band"])
    dv = volts - 0.9
    return centre * (1 + values["gain"] * dv - values["bend"] * values["gain"] * dv * dv)


def lines(name, changes):
    """The name = value lines of one parameter set."""
    values = TYPICAL | changes
    out = [f"# Block parameters, set {name}; written by tests/logic/make_blocks.py"]

    # Tuning curves
    for band in range(8):
        for millivolts in VCTRL_POINTS_MV:
            out.append(f"f_b{band}_v{millivolts} = {frequency(values, band, millivolts / 1000):.3f}")

    # Pump, up 2% under down
    for code, microamps in enumerate(PUMP_CODES_UA):
        out.append(f"icp_up_c{code} = {microamps * values['pump'] * 0.99:.4f}")
        out.append(f"icp_dn_c{code} = {microamps * values['pump'] * 1.01:.4f}")

    out += [f"r1 = {15e3 * values['r1']:.1f}", f"c1 = {80e-12 * values['c1']:.4e}", "c2 = 2.0e-12",
            "reset_pulse = 3.0e-10", "lock_charge = -2.5e-16"]

    # Ladder taps at vdda (24 + code) / 76
    out.append(f"vdda = {values['vdda']:.3f}")
    for code in range(31):
        out.append(f"ladder_c{code} = {values['vdda'] * (24 + code) / 76:.5f}")
    out.append(f"ladder_r = {values['ladder_r']}")

    for core, millivolts in zip("abcd", values["offsets_mv"]):
        out.append(f"offset_{core} = {millivolts * 1e-3:.4f}")
    out.append("trim_step = 0.002")
    return out


def main():
    for name, changes in SETS.items():
        path = CASES / f"blocks_{name}.txt"
        path.write_text("\n".join(lines(name, changes)) + "\n")
        print(f"make_blocks: wrote {path.relative_to(CASES.parent.parent)}", flush=True)


if __name__ == "__main__":
    main()
