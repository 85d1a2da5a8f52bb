#!/usr/bin/env python3
"""Block parameters of one corner"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from simulation import Corner, bench_body, fail, figures, say, simulate_all  # noqa: E402

BANDS = range(8)
PUMP_CODES = range(4)
TAPS = range(31)
CORES = "abcd"
TRIM_MIDDLE = 16
TRIM_STEP = 2e-3
BENCHES = ("vco", "comparator", "pump", "pfd", "ladder")
MEASURE_VOLTS = 0.9
MEASURE_STEP = 0.05
MEASURE_FREQUENCY = 1e6
REFERENCE_FREQUENCY = 50e6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Net pump charge of a reference cycle in lock, by the name the pump bench gives it
LOCK_CHARGE_NAMES = ("lock_charge_fc", "pulse_charge_fc")

# Nodesets of the bias block, as its benches give them
BIAS_NODESETS = """\
.nodeset v(xbias.vbp)={vdd-1.13} v(xbias.vbn)=0.69 v(xbias.ad)=0.69 v(xbias.atail)={vdd-0.4}
.nodeset v(xbias.na)=0.8 v(xbias.nb)=0.8 v(xbias.ta)=0.4 v(xbias.tb)=0.4 v(xbias.qb)=0.73"""

# Switch of the vco bench that stops it after the tuning curves
CURVES_ONLY = (".param curves_only=0", ".param curves_only=1")


def block_deck(corner, title, body):
    """A deck of the bench's cells and the corner's models around one body."""
    return "\n".join([title, f'.include "{corner.netlist}"', body, f'.include "{corner.header}"', ".end", ""])


def bench_text(name):
    """A bench's body as the blocks file needs it, the vco's without its start-up and power runs."""
    body = bench_body(name)
    if name != "vco":
        return body
    lines = body.splitlines()
    if sum(line.strip() == CURVES_ONLY[0] for line in lines) != 1:
        fail(f"the vco bench has no single line '{CURVES_ONLY[0]}' to stop it after the tuning curves")
    return "\n".join(CURVES_ONLY[1] if line.strip() == CURVES_ONLY[0] else line for line in lines)


# Loop filter

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        fail(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def filter_devices(netlist):
    """The filter's resistors and capacitors, each as (name, nodes, model or None, parameters, value or None)."""
    found = re.search(r"(?ims)^\.subckt\s+filter\s+(.*?)$(.*?)^\.ends\b", netlist)
    if not found:
        fail("the netlist holds no filter subcircuit")
    ports = found[1].split()
    if ports[:1] != ["vctrl"]:
        fail(f"the filter's first port is {ports[:1]}, not vctrl")
    text = re.sub(r"\n\+", " ", found[2])
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0]
        if name[0] in "Xx":
            models = [i for i, word in enumerate(words) if re.search(r"res_|cap_mim", word)]
            if not models:
                continue
            model = models[0]
            devices.append((name, words[1:model], words[model], " ".join(words[model + 1:]), None))
        elif name[0] in "Cc":
            if len(words) < 4:
                fail(f"cannot read the filter capacitor '{line.strip()}'")
            devices.append((name, words[1:3], None, "", spice_number(words[3])))
    if not devices:
        fail("the filter subcircuit holds no resistor or capacitor")
    return devices


def filter_deck(corner, devices):
    """Each kit resistor and capacitor of the filter on its own, at the loop's control voltage."""
    lines, resistors, capacitors = [], [], []
    for name, nodes, model, parameters, value in devices:
        if model is None:
            continue
        key = name.lower()
        if "res_" in model:
            lines += [f"v{key}_a {key}_a 0 {MEASURE_VOLTS + MEASURE_STEP}", f"v{key}_b {key}_b 0 {MEASURE_VOLTS}",
                      f"{name} {key}_a {key}_b 0 {model} {parameters}"]
            resistors += [f"let r = {MEASURE_STEP}/abs(i(v{key}_a))", f"echo r_{key} = $&r"]
        else:
            lines += [f"v{key}_a {key}_a 0 dc {MEASURE_VOLTS} ac 1", f"{name} {key}_a 0 {model} {parameters}"]
            capacitors += [f"let c = abs(imag(i(v{key}_a)))/(2*pi*{MEASURE_FREQUENCY:g})", f"echo c_{key} = $&c"]
    control = [".control", "set num_threads=1", "op", *resistors,
               f"ac lin 1 {MEASURE_FREQUENCY:g} {MEASURE_FREQUENCY:g}", *capacitors, ".endc"]
    return block_deck(corner, "filter devices", "\n".join(lines + control))


def resistance(resistors, start, end):
    """Resistance between two nodes of a network of (node, node, ohm)."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)} - {end})
    if start not in nodes:
        fail(f"no filter resistor reaches {start}")
    index = {node: i for i, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        if not ohm > 0:
            fail(f"a filter resistor of {ohm} ohm")
        for x, y in ((a, b), (b, a)):
            if x in index:
                matrix[index[x], index[x]] += 1 / ohm
                if y in index:
                    matrix[index[x], index[y]] -= 1 / ohm
    current = np.zeros(len(nodes))
    current[index[start]] = 1.0
    try:
        volts = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        fail(f"no resistor path from {start} to {end}")
    if not np.isfinite(volts[index[start]]):
        fail(f"no resistor path from {start} to {end}")
    return float(volts[index[start]])


def filter_values(devices, found, ground="vss"):
    """R1 between vctrl and the integrating node, C1 on that node and C2 on vctrl, from measured devices."""
    resistors, c1, c2, integrating = [], 0.0, 0.0, set()
    for name, nodes, model, _, value in devices:
        key = name.lower()
        if model is not None and "res_" in model:
            if f"r_{key}" not in found:
                fail(f"the filter run measured no r_{key}")
            resistors.append((nodes[0], nodes[1], found[f"r_{key}"]))
            continue
        if value is None:
            if f"c_{key}" not in found:
                fail(f"the filter run measured no c_{key}")
            value = found[f"c_{key}"]
        if ground not in nodes[:2]:
            fail(f"the filter capacitor {name} does not reach {ground}")
        node = nodes[1] if nodes[0] == ground else nodes[0]
        if node == "vctrl":
            c2 += value
        else:
            c1 += value
            integrating.add(node)
    if len(integrating) != 1:
        fail(f"the filter has {len(integrating)} integrating nodes, not one")
    return {"r1": resistance(resistors, "vctrl", integrating.pop()), "c1": c1, "c2": c2}


# Ring input on vctrl

def ring_input_deck(corner):
    """The ring's input capacitance on vctrl at the reference frequency, its tail fed by the bias block."""
    body = f"""\
.param vdd=1.8
Vdda vdda 0 {{vdd}}
Vbias vbias 0 {{vdd}}
Xbias ipump itail vmid vmid_high vbias 0 bias
* pump reference diode
XLP ipump ipump vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
Cmid vmid 0 1p
Cmidh vmid_high 0 1p
Vvc vctrl 0 dc {MEASURE_VOLTS} ac 1
Rb2 band2 vdda 2k
Rb1 band1 0 2k
Rb0 band0 0 2k
* Only the control branch sees vctrl, so the ring's outputs carry no load here.
Xring vctrl band2 band1 band0 itail p0 p1 p2 p3 n0 n1 n2 n3 vdda 0 ring
.options gminsteps=0
{BIAS_NODESETS}
.control
set num_threads=1
op
ac lin 1 {REFERENCE_FREQUENCY:g} {REFERENCE_FREQUENCY:g}
let c = -imag(i(vvc))/(2*pi*{REFERENCE_FREQUENCY:g})
echo ring_input = $&c
.endc"""
    return block_deck(corner, "ring input", body)


def ring_input(found):
    if "ring_input" not in found:
        fail("the ring input run measured no ring_input")
    if not 0 < found["ring_input"] < 1e-12:
        fail(f"the ring input run measured {found['ring_input']} F on vctrl")
    return found["ring_input"]


# Bench figures to block parameters

def need(found, name, bench):
    if name not in found or not math.isfinite(found[name]):
        fail(f"the {bench} bench printed no {name}")
    return found[name]


def block_values(vco, pump, pfd, ladder, comparator, passives):
    """The blocks file's values from each bench's figures, in the units of the model."""
    values = {}

    # Tuning curves
    for band in BANDS:
        points = {name: value for name, value in vco.items() if re.fullmatch(rf"f_b{band}_v\d+", name)}
        if len(points) < 2:
            fail(f"the vco bench printed fewer than two tuning points in band {band}")
        for name, value in points.items():
            if value < 0:
                fail(f"the vco bench printed {name} = {value}")
        values |= points

    # Pump currents, each direction where the bench gives it
    for code in PUMP_CODES:
        if f"icp_up_c{code}" in pump or f"icp_dn_c{code}" in pump:
            up, down = need(pump, f"icp_up_c{code}", "pump"), need(pump, f"icp_dn_c{code}", "pump")
        else:
            up = down = need(pump, f"icp_c{code}", "pump")
        if not (up > 0 and down > 0):
            fail(f"the pump bench printed a current of {up} or {down} uA at code {code}")
        values[f"icp_up_c{code}"], values[f"icp_dn_c{code}"] = up, down
    charge = next((name for name in LOCK_CHARGE_NAMES if name in pump), None)
    if charge is None:
        fail(f"the pump bench printed none of {', '.join(LOCK_CHARGE_NAMES)}")
    values["lock_charge"] = need(pump, charge, "pump") * 1e-15
    for name, value in pump.items():
        point = re.fullmatch(r"lock_charge_fc_c([0-3])_v(\d+)", name)
        if point:
            values[f"lock_charge_c{point[1]}_v{point[2]}"] = value * 1e-15

    # Pump current at 50 MHz in a cycle in lock
    values["lock_i50"] = need(pump, "lock_i50_ua", "pump") * 1e-6
    for name, value in pump.items():
        point = re.fullmatch(r"lock_i50_ua_c([0-3])_v(\d+)", name)
        if point:
            if not value >= 0:
                fail(f"the pump bench printed {name} = {value}")
            values[f"lock_i50_c{point[1]}_v{point[2]}"] = value * 1e-6

    # Detector reset pulse
    values["reset_pulse"] = need(pfd, "reset_pulse_ps", "pfd") * 1e-12
    if not values["reset_pulse"] > 0:
        fail(f"the pfd bench printed a reset pulse of {values['reset_pulse']} s")

    # Preset ladder
    for code in TAPS:
        values[f"ladder_c{code}"] = need(ladder, f"ladder_c{code}", "ladder")
    values["ladder_r"] = need(ladder, "ladder_r", "ladder")

    # Comparator offsets from the trim codes
    # The search keeps a bit while the core still trips, so the offset lies between the code and the next one up.
    for core in CORES:
        code = need(comparator, f"trim_{core}_code", "comparator")
        if code != round(code) or not 0 <= code <= 31:
            fail(f"the comparator bench printed trim code {code} for core {core}")
        values[f"offset_{core}"] = (code - TRIM_MIDDLE + 0.5) * TRIM_STEP
    values["trim_step"] = TRIM_STEP

    # Loop filter and the ring's input beside it
    for name in ("r1", "c1", "c2", "ring_input"):
        if not passives.get(name, 0) > 0:
            fail(f"the filter gave no positive {name}")
    values |= {name: passives[name] for name in ("r1", "c1", "c2", "ring_input")}
    return values


def write_blocks(path, values, corner_name):
    lines = [f"# Block parameters at corner {corner_name}, written by benches/blocks.py from that corner's bench runs"]
    lines += [f"{name} = {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def measure(corner, jobs=2):
    """Run the block benches and the filter at the corner, at most `jobs` at once, and write the blocks file."""
    devices = filter_devices(corner.netlist.read_text())
    decks = {name: block_deck(corner, f"{name} bench", bench_text(name)) for name in BENCHES}
    decks["filter"] = filter_deck(corner, devices)
    decks["ring_input"] = ring_input_deck(corner)
    logs = simulate_all(corner, decks, jobs=jobs)
    found = {name: figures(log) for name, log in logs.items()}
    passives = filter_values(devices, found["filter"]) | {"ring_input": ring_input(found["ring_input"])}
    say(f"R1 {passives['r1'] / 1e3:.2f} kohm, C1 {passives['c1'] * 1e12:.2f} pF, C2 {passives['c2'] * 1e12:.3f} pF, "
        f"ring input {passives['ring_input'] * 1e15:.2f} fF")
    values = block_values(found["vco"], found["pump"], found["pfd"], found["ladder"], found["comparator"], passives)
    path = corner.folder / "blocks.txt"
    write_blocks(path, values, corner.name)
    say(f"wrote {path}")
    return path


def main():
    corner = Corner()
    say(f"corner {corner.name}, {corner.vdd:g} V")
    measure(corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
