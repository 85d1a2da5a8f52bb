#!/usr/bin/env python3
"""Noise bench"""

import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import lock  # noqa: E402
import model as model_bench  # noqa: E402
import noise_math  # noqa: E402
import waveform  # noqa: E402
from simulation import ROOT, Corner, bench_body, fail, figures, say, simulate_all, timed  # noqa: E402

RING_FREQUENCY = 400e6
REFERENCE_PERIOD = 20e-9
BAND = (10e3, 25e6)
JOBS = 3

# Ring nodes in phase order, p0 being phase 0
NODES = ("p0", "n1", "p2", "n3", "n0", "p1", "n2", "p3")

# Charge kicks: node i % 8 at phase (11 i + 28)/32 of its cycle, so the first kick lands near the
# peak of the sensitivity for the check of linearity and every node gets four phases.
KICKS = 32
KICK_CHARGE = 1e-15
KICK_STRIDE = 11
KICK_FIRST = 28
KICK_RAMP = 5e-12
KICK_FLAT = 10e-12
SETTLE_PERIODS = 8
SPACING_PERIODS = 5
READ_PERIODS = (3.0, 4.0)
START_RUN = 25e-9
STEP_CAP = 12.5e-12
HARMONICS = 6

# Held ring: instants a 32nd of a period apart, so that the eight nodes give 32 phases of the cycle
INSTANTS = 4
SWEEP = ("dec", 2, 1e3, 1e8)
CAPACITANCE_FREQUENCY = 100e6

# Edge paths
EDGE_STEP = 5e-12
CURRENT_FLOOR = 1e-7

# Budget of each source group, ps
BUDGET = {"ring": 8.0, "loop": 4.0, "detector": 3.0, "selector": 2.0}
GROUP_NAMES = {
    "ring": "ring thermal and flicker",
    "loop": "pump, filter resistor and bias",
    "detector": "reference, receiver, PFD and divider",
    "selector": "phase buffers, mux, toggle and output buffer",
}


def sweep():
    kind, points, low, high = SWEEP
    return f"{kind} {points} {low:g} {high:g}"


# Raw files and device noise

def read_raw(path):
    """name -> vector of a real, binary ngspice raw file of any analysis."""
    try:
        columns, data = waveform.raw_table(Path(path).read_bytes(), path, scale=None)
    except (OSError, ValueError) as err:
        fail(f"cannot read {path}: {err}")
    if len(data) < 2:
        fail(f"{path} holds fewer than two records of its {len(columns)} variables")
    return {name: data[:, index] for name, index in columns.items()}


def device_densities(vectors):
    """Device path -> (white, flicker) output densities, V^2/Hz or A^2/Hz, from a noise1 plot.

    ngspice names each generator onoise.m.PATH.MODEL.GEN for MOSFETs, and onoise_K.PATH.NAME_GEN
    or onoise_NAME_GEN for other devices; 1overf is flicker, every other generator white.
    """
    found = {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        mosfet = re.fullmatch(r"onoise\.m\.(.+)\.msky130_\w+\.(\w+)", name)
        other = re.fullmatch(r"onoise_[a-z]\.(.+)\.\w+?_(1overf|thermal|id|rs|ic|ib|rb|rc|re|shot)", name)
        top = re.fullmatch(r"onoise_(\w+?)_(1overf|thermal)", name)
        match = mosfet or other or top
        if not match:
            continue
        path, generator = match[1], match[2]
        white, flicker = found.setdefault(path, [np.zeros_like(values), np.zeros_like(values)])
        if generator == "1overf":
            flicker += values ** 2
        else:
            white += values ** 2
    if not found:
        fail("a noise run gave no device contributions")
    total = vectors.get("onoise_spectrum")
    if total is not None:
        summed = np.sqrt(sum(white + flicker for white, flicker in found.values()))
        if not np.allclose(summed, total, rtol=1e-3, atol=1e-30):
            fail("the device contributions of a noise run do not add up to its total")
    return {path: (white, flicker) for path, (white, flicker) in found.items()}


# Calibration

def calibrate(corner, jobs=JOBS):
    """Measure the blocks, let the logic pick its codes in the model, and take the loop at its lock point."""
    model_bench.build()
    path = blocks.measure(corner, jobs=jobs)
    found = model_bench.run_model("loop", path)
    for name in ("band", "pump_code", "preset_code", "lock_vctrl", "kvco_mhz_per_v", "icp_ua", "bandwidth_mhz"):
        if name not in found:
            fail(f"zamfly_model loop printed no {name}")
    values = lock.read_blocks(path)
    for name in ("r1", "c1", "c2", "reset_pulse", "ring_input"):
        if name not in values:
            fail(f"the blocks file has no {name}")
    calibration = {
        "band": int(found["band"]), "code": int(found["pump_code"]), "preset_code": int(found["preset_code"]),
        "vctrl": found["lock_vctrl"], "kvco": found["kvco_mhz_per_v"] * 1e6, "icp": found["icp_ua"] * 1e-6,
        "reset_pulse": values["reset_pulse"], "ring_input": values["ring_input"], "blocks": path,
    }
    calibration["loop"] = noise_math.loop_values(calibration["icp"], calibration["kvco"], values["r1"], values["c1"], values["c2"],
                                                 REFERENCE_PERIOD, 8)
    say(f"lock point: band {calibration['band']}, vctrl {calibration['vctrl']:.4f} V, Kvco {calibration['kvco'] * 1e-6:.1f} MHz/V, "
        f"pump code {calibration['code']} at {calibration['icp'] * 1e6:.2f} uA, R1 {values['r1'] * 1e-3:.2f} kohm, "
        f"C1 {values['c1'] * 1e12:.2f} pF, C2 {values['c2'] * 1e12:.3f} pF, loop bandwidth {found['bandwidth_mhz']:.2f} MHz (model)")
    return calibration


# Ring at its lock point

def ring_body(calibration):
    """The vco bench's ring with its buffers, loads and bias, at the lock point's band and vctrl."""
    kept = []
    for line in bench_body("vco").splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".control"):
            break
        if lowered.startswith((".options", ".ic", ".csparam")) or (lowered.startswith(".param") and not lowered.startswith(".param vdd")):
            continue
        kept.append(line)
    body = "\n".join(kept)
    body, count = re.subn(r"(?m)^Vc vcs 0 \S+$", f"Vc vcs 0 dc {calibration['vctrl']:.6f} ac 1", body)
    if count != 1:
        fail("the vco bench has no single line 'Vc vcs 0 ...' for vctrl")
    for bit in range(3):
        level = "{vdd}" if calibration["band"] >> bit & 1 else "0"
        body, count = re.subn(rf"(?m)^Vb{bit} b{bit}s 0 \S+$", f"Vb{bit} b{bit}s 0 {level}", body)
        if count != 1:
            fail(f"the vco bench has no single line 'Vb{bit} b{bit}s 0 ...' for band bit {bit}")
    for node in NODES:
        if not re.search(rf"(?m)^Xring .*\b{node}\b", body):
            fail(f"the vco bench's ring has no node {node}")
    return body


def ring_cells(corner):
    """Ring node -> the ring cell instance that drives it, from the ring's netlist."""
    found = re.search(r"(?ims)^\.subckt\s+ring\s.*?$(.*?)^\.ends", corner.netlist.read_text())
    if not found:
        fail("the netlist holds no ring subcircuit")
    cells = {}
    for line in found[1].splitlines():
        words = line.split()
        if len(words) == 10 and words[-1].lower() == "ring_cell":
            cells[words[4].lower()] = words[0].lower()
    if sorted(cells) != sorted(NODES):
        fail(f"the ring's cells drive {sorted(cells)}, not the eight ring nodes")
    return cells


def kick_plan(start, period):
    """(node, time, charge) of each kick and the stop of the kicked runs."""
    plan = []
    for index in range(KICKS):
        node = index % len(NODES)
        phase = ((KICK_STRIDE * index + KICK_FIRST) % 32) / 32
        offset = (node / len(NODES) + phase) % 1
        plan.append((NODES[node], start + (SETTLE_PERIODS + SPACING_PERIODS * index + offset) * period, KICK_CHARGE))
    return plan, start + (SETTLE_PERIODS + SPACING_PERIODS * KICKS + 1) * period


def kick_sources(plan, scale):
    """One PWL current source into every ring node, each kick a trapezoid carrying its planned charge."""
    lines = []
    for node in NODES:
        points = ["0 0"]
        for target, moment, charge in plan:
            if target == node:
                amplitude = scale * charge / (KICK_RAMP + KICK_FLAT)
                corners = (moment, moment + KICK_RAMP, moment + KICK_RAMP + KICK_FLAT, moment + 2 * KICK_RAMP + KICK_FLAT)
                points += [f"{corners[0]:.6e} 0", f"{corners[1]:.6e} {amplitude:.6e}", f"{corners[2]:.6e} {amplitude:.6e}",
                           f"{corners[3]:.6e} 0"]
        lines.append(f"Ik_{node} 0 {node} pwl({' '.join(points)})")
    return lines


def ring_transient(corner, name, body, plan, scale, stop):
    """A transient of the ring from a differential start, its kicks scaled by scale, saving the ring nodes."""
    levels = {"p0": 1, "n0": 0, "p1": 0, "n1": 1, "p2": 1, "n2": 0, "p3": 0, "n3": 1}
    start = " ".join(f"v({node})={levels[node] * corner.vdd:g}" for node in NODES)
    text = "\n".join([body, *kick_sources(plan, scale), f".ic {start}", ".options method=trap gminsteps=0",
                      f".tran 1p {stop:.6g} 0 {STEP_CAP:g}", ".save " + " ".join(f"v({node})" for node in NODES),
                      ".control", "set num_threads=1", "run", f"write {name}.raw", ".endc"])
    return blocks.block_deck(corner, f"noise {name}", text)


def ring_crossings(corner, name, edge):
    """Mid-level crossings of every ring node in a ring run, in node order."""
    path = corner.folder / f"{name}.raw"
    try:
        data = waveform.read_raw(path, [f"v({node})" for node in NODES])
    except ValueError as err:
        fail(f"{name}: {err}")
    return [waveform.crossings(*data[f"v({node})"], corner.vdd / 2, edge) for node in NODES], data


def impulse_sensitivity(corner, calibration):
    """Kick the ring 32 times in one run, read each kick's phase shift against an unkicked run, and fit Gamma/q_max."""
    body = ring_body(calibration)

    # Time the free-running ring, whose first 25 ns every later run repeats
    simulate_all(corner, {"isf_start": ring_transient(corner, "isf_start", body, [], 0, START_RUN)})
    rising = ring_crossings(corner, "isf_start", "rise")[0][0]
    rising = rising[rising > START_RUN / 2]
    if rising.size < 4:
        fail(f"the ring gave {rising.size} rising edges on p0 after {START_RUN / 2 * 1e9:g} ns")
    period = float(np.mean(np.diff(rising)))
    plan, stop = kick_plan(rising[-1], period)
    say(f"the free ring runs at {1e-6 / period:.2f} MHz; {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC, one every "
        f"{SPACING_PERIODS} periods, each read {READ_PERIODS[0]:g} to {READ_PERIODS[1]:g} periods after it, to {stop * 1e9:.0f} ns")

    # Run the unkicked, kicked and opposite runs side by side, then the first kick doubled
    first = [plan[0]]
    double_stop = plan[0][1] + (SPACING_PERIODS + 0.5) * period
    simulate_all(corner, {name: ring_transient(corner, name, body, plan, scale, stop)
                          for name, scale in (("isf_reference", 0), ("isf_kicked", 1), ("isf_opposite", -1))}, jobs=JOBS)
    simulate_all(corner, {"isf_double": ring_transient(corner, "isf_double", body, first, 2, double_stop)})
    reference, reference_data = ring_crossings(corner, "isf_reference", "both")
    period = float(np.mean(np.diff(ring_crossings(corner, "isf_reference", "rise")[0][0][-KICKS:])))

    # Read each kick's shift and phase in its own run
    times = np.array([moment for _, moment, _ in plan])
    fits, samples = [], {}
    for name, sign in (("isf_kicked", 1), ("isf_opposite", -1)):
        both, _ = ring_crossings(corner, name, "both")
        rising = ring_crossings(corner, name, "rise")[0]
        try:
            shifts = noise_math.phase_shifts(reference, both, times, period, after=READ_PERIODS)
            phases = noise_math.kick_phases([rising[NODES.index(node)] for node, _, _ in plan], times, period)
            values = noise_math.sensitivity(shifts, sign * np.array([charge for _, _, charge in plan]), period)
            fits.append(noise_math.fourier_fit(phases, values, HARMONICS))
        except ValueError as err:
            fail(f"{name}: {err}")
        samples[name] = (phases, values, shifts)
    coefficients = (fits[0] + fits[1]) / 2

    # Check that the shift is linear in the charge
    try:
        single = samples["isf_kicked"][2][0]
        double = noise_math.phase_shifts(reference, ring_crossings(corner, "isf_double", "both")[0], times[:1], period,
                                         after=READ_PERIODS)[0]
    except ValueError as err:
        fail(f"isf_double: {err}")
    ratio = double / single
    say(f"first kick at phase {samples['isf_kicked'][0][0]:.3f}: {single * 1e12:+.3f} ps for {KICK_CHARGE * 1e15:g} fC, "
        f"{double * 1e12:+.3f} ps for twice the charge, a ratio of {ratio:.3f}")
    if not 1.8 < ratio < 2.2:
        fail(f"doubling the first kick moved the ring {ratio:.3f} times as far, so the kicks are not small enough to be linear")

    # Compare the two signs, whose mean cancels the even-order part
    phases = np.linspace(0, 1, 64, endpoint=False)
    spread = np.abs(noise_math.fourier_value(fits[0], phases) - noise_math.fourier_value(fits[1], phases))
    peak = np.max(np.abs(noise_math.fourier_value(coefficients, phases)))
    say(f"kicks of either sign agree within {spread.max() / peak * 100:.1f}% of the peak sensitivity")
    # Check that every node follows the one sensitivity, since all eight are alike
    residuals = {node: [] for node in NODES}
    for name, (phase, value, _) in samples.items():
        residual = value - noise_math.fourier_value(coefficients, phase)
        say(f"{name}: fit residual {np.sqrt(np.mean(residual ** 2)) / peak * 100:.1f}% of the peak, rms over {len(value)} kicks")
        for (node, _, _), error in zip(plan, residual):
            residuals[node].append(error)
    worst = max(NODES, key=lambda node: np.sqrt(np.mean(np.square(residuals[node]))))
    say(f"every ring node is one node type: the worst, {worst}, is {np.sqrt(np.mean(np.square(residuals[worst]))) / peak * 100:.1f}% "
        f"of the peak off the common fit")
    swing = min(float(np.ptp(reference_data[f"v({node})"][1][reference_data[f'v({node})'][0] > START_RUN])) for node in NODES)
    return {"coefficients": coefficients, "period": period, "ratio": ratio, "swing": swing, "samples": samples,
            "body": body, "reference": reference_data}


def held_ring_deck(corner, body, instants, weights, levels):
    """The ring held at each instant, with the noise into each node and into the Gamma-weighted sum."""
    lines = [body]
    for node in NODES:
        lines += [f"Vhold_{node} {node} 0 0", f"Hsense_{node} s_{node} 0 Vhold_{node} 1", f"Vg_{node} g_{node} 0 0"]
    # The weighted sum is the ring's phase slope, rad/s; its sources are DC, so it adds no noise.
    lines.append("Bsum wsum 0 v = " + " + ".join(f"v(g_{node})*i(Vhold_{node})" for node in NODES))
    lines += [".options gminsteps=0", ".control", "set num_threads=1"]
    for index in range(len(instants)):
        for node in NODES:
            lines += [f"alter vhold_{node} dc = {levels[index][node]:.6f}", f"alter vg_{node} dc = {weights[index][node]:.6e}"]
        lines += ["op", "ac lin 1 1e3 1e3", "let slope = real(v(wsum))/(2*pi)", f"echo kvco_{index} = $&slope", "destroy all",
                  "alter vc acmag = 0"]
        for node in NODES:
            lines += [f"alter vhold_{node} acmag = 1", f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
                      f"let cap = -imag(i(vhold_{node}))/(2*pi*{CAPACITANCE_FREQUENCY:g})", f"echo cap_{index}_{node} = $&cap",
                      "destroy all", f"alter vhold_{node} acmag = 0"]
        lines += ["alter vc acmag = 1", f"noise v(wsum) vc {sweep()} 1", f"write held_{index}_sum.raw noise1.all", "destroy all"]
        for node in NODES:
            lines += [f"noise v(s_{node}) vc {sweep()} 1", f"write held_{index}_{node}.raw noise1.all", "destroy all"]
    lines.append(".endc")
    return blocks.block_deck(corner, "noise held ring", "\n".join(lines))


def ring_group(path, cells):
    """Source group of a device in the held ring: its own cell, the ring's control chain, the bias, or the bench."""
    parts = path.split(".")
    if parts[0] == "xring":
        return "cell" if len(parts) > 2 and parts[1] in cells.values() else "control"
    if parts[0] in ("xbias", "xlp"):
        return "bias"
    if parts[0] in ("rc", "rb0", "rb1", "rb2"):
        return "bench"
    return "control"


def ring_noise(corner, calibration, isf):
    """Phase noise of the free ring by source group, from the held ring's noise and the impulse sensitivity."""
    coefficients, period = isf["coefficients"], isf["period"]
    cells = ring_cells(corner)
    data = isf["reference"]
    rising = {node: waveform.crossings(*data[f"v({node})"], corner.vdd / 2, "rise") for node in NODES}
    anchor = rising["p0"][-3]
    instants = [anchor + index * period / (len(NODES) * INSTANTS) for index in range(INSTANTS)]
    levels, weights = [], []
    for moment in instants:
        levels.append({node: float(np.interp(moment, *data[f"v({node})"])) for node in NODES})
        phase = {node: float(((moment - rising[node][rising[node] <= moment][-1]) / period) % 1) for node in NODES}
        # A held node's source carries the current that the circuit drives into the node.
        weights.append({node: float(noise_math.fourier_value(coefficients, phase[node])) for node in NODES})
    log = simulate_all(corner, {"held_ring": held_ring_deck(corner, isf["body"], instants, weights, levels)})["held_ring"]
    found = figures(log)

    # Check the ring's gain from the sensitivity against the tuning curve
    slopes = [found.get(f"kvco_{index}") for index in range(INSTANTS)]
    capacitances = [found.get(f"cap_{index}_{node}") for index in range(INSTANTS) for node in NODES]
    if None in slopes or None in capacitances:
        fail("the held ring printed too few gains or capacitances")
    kvco = float(np.mean(slopes))
    say(f"the impulse sensitivity and the held ring's currents give a ring gain of {kvco * 1e-6:.1f} MHz/V, "
        f"against {calibration['kvco'] * 1e-6:.1f} MHz/V from the tuning curve")
    if not 0.75 < kvco / calibration["kvco"] < 1.25:
        fail("the ring gain from the impulse sensitivity is more than 25% off the tuning curve's, so the held ring's "
             "sources cannot be weighted by it")
    capacitance = float(np.mean(capacitances))
    if not capacitance > 0:
        fail(f"the held ring gave a node capacitance of {capacitance} F")

    # Local sources, sample by sample over the cycle: white adds in power, flicker in amplitude
    frequency, samples, white, flicker = None, [], [], {}
    for index in range(INSTANTS):
        for node in NODES:
            vectors = read_raw(corner.folder / f"held_{index}_{node}.raw")
            if frequency is not None and not np.allclose(vectors["frequency"], frequency):
                fail("the held ring's noise runs used different frequencies")
            frequency = vectors["frequency"]
            samples.append(weights[index][node])
            total = np.zeros_like(frequency)
            for path, (wide, slow) in device_densities(vectors).items():
                if path.startswith(f"xring.{cells[node]}."):
                    total = total + wide
                    flicker.setdefault(path.split(".", 2)[2], []).append(slow)
            white.append(total)
    if any(len(rows) != len(samples) for rows in flicker.values()):
        fail("the ring cells do not all hold the same devices")
    spectra = {"cell": (len(NODES) * noise_math.white_phase_noise(samples, white, frequency),
                        len(NODES) * sum(noise_math.slow_phase_noise(samples, rows, frequency) for rows in flicker.values()))}

    # Shared sources reach every node together, so their kicks add at each instant, already in the weighted sum
    shared = {}
    for index in range(INSTANTS):
        vectors = read_raw(corner.folder / f"held_{index}_sum.raw")
        if not np.allclose(vectors["frequency"], frequency):
            fail("the held ring's noise runs used different frequencies")
        for path, (wide, slow) in device_densities(vectors).items():
            if ring_group(path, cells) != "cell":
                rows = shared.setdefault(path, ([], []))
                rows[0].append(wide)
                rows[1].append(slow)
    plain = np.ones(INSTANTS)
    by_path = {}
    for path, (wide, slow) in shared.items():
        if len(wide) != INSTANTS:
            fail(f"{path} is missing from some of the held ring's runs")
        by_path[path] = (noise_math.white_phase_noise(plain, wide, frequency), noise_math.slow_phase_noise(plain, slow, frequency))
        group = ring_group(path, cells)
        if group != "bench":
            total = spectra.get(group, (0, 0))
            spectra[group] = (total[0] + by_path[path][0], total[1] + by_path[path][1])
    top = sorted(((float(np.interp(1e6, frequency, wide + slow)), path) for path, (wide, slow) in by_path.items()), reverse=True)[:3]
    say("largest shared sources at 1 MHz: " + ", ".join(f"{path} ({noise_math.dbc(value):.1f} dBc/Hz)" for value, path in top))
    dc, rms = noise_math.fourier_dc_rms(coefficients)
    charge = capacitance * isf["swing"]
    return {"frequency": frequency, "spectra": spectra, "kvco": kvco, "capacitance": capacitance, "q_max": charge,
            "gamma_dc": dc * charge, "gamma_rms": rms * charge}


# Bias through the ring tail, a second way

TAIL_STEP = 0.5e-6
TAIL_RUN = 60e-9


def tail_body(body):
    """The ring body with the bias block's tail output passing a zero-volt probe on its way to the ring."""
    body, count = re.subn(r"(?m)^(Xbias ipump) itail ", r"\1 itail_bias ", body)
    if count != 1:
        fail("the vco bench's bias block has no single line 'Xbias ipump itail ...'")
    return body + "\nVtail itail_bias itail 0\nHtail stail 0 Vtail 1"


def tail_check(corner, isf, jobs):
    """Ring phase noise from the bias block's tail current, from the ring's gain to that current and the current's noise.

    The impulse sensitivity weights the same source through every ring node, so the two must agree.
    """
    body = tail_body(isf["body"])
    levels = {"p0": 1, "n0": 0, "p1": 0, "n1": 1, "p2": 1, "n2": 0, "p3": 0, "n3": 1}
    start = " ".join(f"v({node})={levels[node] * corner.vdd:g}" for node in NODES)
    decks = {}
    for name, extra in (("tail_low", -TAIL_STEP), ("tail_high", TAIL_STEP)):
        text = "\n".join([body, f"Iextra itail 0 dc {extra:g}", f".ic {start}", ".options method=trap gminsteps=0",
                          f".tran 1p {TAIL_RUN:g} 0 {STEP_CAP:g}", ".save v(p0)", ".control", "set num_threads=1", "run",
                          f"write {name}.raw", ".endc"])
        decks[name] = blocks.block_deck(corner, f"noise {name}", text)

    # Hold the ring as at the first instant of the held runs, and take the tail current's noise
    data = isf["reference"]
    moment = waveform.crossings(*data["v(p0)"], corner.vdd / 2, "rise")[-3]
    holds = [f"Vhold_{node} {node} 0 dc {float(np.interp(moment, *data[f'v({node})'])):.6f}" for node in NODES]
    decks["tail_noise"] = blocks.block_deck(corner, "noise tail current", "\n".join(
        [body, *holds, ".options gminsteps=0", ".control", "set num_threads=1", "op",
         f"noise v(stail) vc {sweep()} 1", "write tail_noise.raw noise1.all", ".endc"]))
    simulate_all(corner, decks, jobs=jobs)

    frequencies = []
    for name in ("tail_low", "tail_high"):
        try:
            edges = waveform.crossings(*waveform.read_raw(corner.folder / f"{name}.raw", ["v(p0)"])["v(p0)"], corner.vdd / 2, "rise")
            frequencies.append(waveform.mean_frequency(edges[edges > TAIL_RUN / 2]))
        except ValueError as err:
            fail(f"{name}: {err}")
    gain = (frequencies[1] - frequencies[0]) / (2 * TAIL_STEP)
    vectors = read_raw(corner.folder / "tail_noise.raw")
    frequency, density = vectors["frequency"], vectors["onoise_spectrum"] ** 2
    phase = gain ** 2 * density / frequency ** 2
    say(f"the ring gains {gain * 1e-12:.2f} MHz/uA of tail current, whose noise from the bias block is "
        f"{math.sqrt(np.interp(1e6, frequency, density)) * 1e12:.1f} pA/rtHz at 1 MHz: "
        f"{noise_math.dbc(np.interp(1e6, frequency, phase)):.1f} dBc/Hz at 1 MHz from the tail alone")
    return frequency, phase


# Pump and filter

def pump_deck(corner, calibration):
    """The pump with both switches on, as in the reset pulse of a cycle in lock, its output held at the lock point."""
    code = calibration["code"]
    body = f"""\
.param vdd=1.8
Vdda vdda 0 {{vdd}}
Xbias ipump itail vmid vmid_high vdda 0 bias
* ring tail reference
XLT itail itail vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
Cmid vmid 0 1p
Cmidh vmid_high 0 1p
Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 {{vdd}}
Vdnb dnb 0 0
Vcode1 code1 0 {'{vdd}' if code >> 1 & 1 else 0}
Vcode0 code0 0 {'{vdd}' if code & 1 else 0}
Ven en 0 {{vdd}}
Xpump up upb dn dnb ipump code1 code0 en out vdda 0 pump
Vhold out 0 dc {calibration['vctrl']:.6f} ac 1
Hsense sense 0 Vhold 1
.options gminsteps=0
{blocks.BIAS_NODESETS}
.control
set num_threads=1
op
let net = i(vhold)
echo pump_net = $&net
noise v(sense) vhold {sweep()} 1
write pump_noise.raw noise1.all
.endc"""
    return blocks.block_deck(corner, "noise pump", body)


def filter_deck(corner, calibration):
    """The loop filter with the pump's port open and the preset switch off, its noise at vctrl."""
    body = f"""\
.param vdd=1.8
Vdda vdda 0 {{vdd}}
Vpreset vpreset 0 dc {calibration['vctrl']:.6f} ac 1
Vswitch preset 0 0
Xfilter vctrl preset vpreset vdda 0 filter
* ring input on vctrl
Cring vctrl 0 {calibration['ring_input']:.4g}
.nodeset v(vctrl)={calibration['vctrl']:.6f} v(xfilter.vz)={calibration['vctrl']:.6f}
.control
set num_threads=1
op
noise v(vctrl) vpreset {sweep()} 1
write filter_noise.raw noise1.all
.endc"""
    return blocks.block_deck(corner, "noise filter", body)


def pump_and_filter(corner, calibration):
    """Timing density of the pump at the detector input, and voltage density of the filter at vctrl, by group."""
    logs = simulate_all(corner, {"pump_noise": pump_deck(corner, calibration), "filter_noise": filter_deck(corner, calibration)})
    net = figures(logs["pump_noise"]).get("pump_net")
    if net is None:
        fail("the pump run printed no pump_net")
    say(f"pump with both switches on: {net * 1e6:+.3f} uA net at vctrl {calibration['vctrl']:.3f} V")
    vectors = read_raw(corner.folder / "pump_noise.raw")
    frequency = vectors["frequency"]
    pump = {"pump": [0, 0], "bias": [0, 0]}
    for path, (white, flicker) in device_densities(vectors).items():
        group = "bias" if path.split(".")[0] in ("xbias", "xlt") else "pump"
        pump[group][0] = pump[group][0] + white
        pump[group][1] = pump[group][1] + flicker
    timing = {group: noise_math.pump_time_density(white, flicker, calibration["reset_pulse"], calibration["icp"], REFERENCE_PERIOD)
              for group, (white, flicker) in pump.items()}
    white, flicker = pump["pump"]
    say(f"pump output noise with both switches on: {math.sqrt(np.interp(1e6, frequency, white + flicker)) * 1e12:.2f} pA/rtHz "
        f"at 1 MHz, for {calibration['reset_pulse'] * 1e12:.0f} ps a reference cycle")

    vectors = read_raw(corner.folder / "filter_noise.raw")
    if not np.allclose(vectors["frequency"], frequency):
        fail("the pump and filter runs used different frequencies")
    density = vectors["onoise_spectrum"] ** 2
    say(f"filter noise at vctrl: {math.sqrt(np.interp(1e6, frequency, density)) * 1e9:.2f} nV/rtHz at 1 MHz, "
        f"{math.sqrt(np.interp(1e4, frequency, density)) * 1e9:.2f} nV/rtHz at 10 kHz")
    return frequency, timing, density


# Edge paths: detector inputs, divider and selector

def subcircuits(text):
    """Subcircuit name -> (ports, body) of a netlist."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text):
        found[match[1].lower()] = ([word.lower() for word in match[2].split() if "=" not in word], match[3])
    return found


def gate_nets(library, body):
    """Every net of a deck's body, by its flattened name, that drives a MOSFET gate."""
    gates = set()

    def walk(text, prefix, mapping):
        for line in re.sub(r"\n\+", " ", text).splitlines():
            words = line.split()
            if not words or words[0][0] not in "Xx":
                continue
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            model = nodes.pop()
            nets = ["0" if node == "0" else mapping.get(node, prefix + node) for node in nodes]
            if model in library:
                ports, inner = library[model]
                if len(ports) != len(nets):
                    fail(f"{prefix}{words[0].lower()} gives {model} {len(nets)} nodes for its {len(ports)} ports")
                walk(inner, f"{prefix}{words[0].lower()}.", dict(zip(ports, nets)))
            elif re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model) and len(nets) == 4:
                gates.add(nets[1])

    walk(body, "", {})
    return gates


def source_lines(body):
    """Names and nodes of the body's independent voltage sources."""
    found = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "Vv" and len(words) >= 4:
            found.append((words[0].lower(), words[1].lower(), words[2].lower()))
    return found


def edge_run_deck(corner, name, body, stop):
    text = "\n".join([body, ".options method=trap", f".tran 1p {stop:.6g} 0 {EDGE_STEP:g}",
                      ".control", "set num_threads=1", "run", f"write {name}.raw", ".endc"])
    return blocks.block_deck(corner, f"noise {name}", text)


def snapshot_deck(corner, name, body, held, snapshots):
    """Every net in held set to its level at each snapshot, with the noise into the snapshot's net.

    snapshots holds (node, levels) pairs; levels gives every node's voltage at that instant. The
    sources take their levels at each instant.
    """
    index = {node: number for number, node in enumerate(held)}
    sources = source_lines(body)

    # Give every source a plain level, since ngspice notes a waveform's level at the operating point on stderr,
    # which can split a printed figure in the log.
    lines = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower() == ".ic":
            continue
        if words and words[0].lower() in {source for source, _, _ in sources}:
            line = " ".join(words[:3]) + " dc 0"
        lines.append(line)
    lines += [f"Vh{number} {node} 0 dc 0 ac 1" for node, number in index.items()]
    targets = sorted({node for node, _ in snapshots}, key=index.get)
    lines += [f"Hs{index[node]} s{index[node]} 0 Vh{index[node]} 1" for node in targets]
    lines += [".control", "set num_threads=1"]
    for number, (node, levels) in enumerate(snapshots):
        for source, plus, minus in sources:
            level = levels.get(plus, 0.0) - levels.get(minus, 0.0)
            lines.append(f"alter {source} dc = {level:.6f}")
        lines += [f"alter vh{index[other]} dc = {levels[other]:.6f}" for other in held]
        lines += ["op", f"let drive = i(vh{index[node]})", f"echo snap_current_{number} = $&drive",
                  f"noise v(s{index[node]}) vh{index[node]} {sweep()} 1", f"write {name}_{number}.raw noise1.all", "destroy all"]
    lines.append(".endc")
    return blocks.block_deck(corner, f"noise {name}", "\n".join(lines))


def edge_noise(corner, name, body, stop, starts, finish, rate, excluded=()):
    """Timing density, s^2/Hz, of one output edge from every node that switches on its way.

    finish is a (node, edge) pair and starts a list of (node, edge, trigger, excluded): the window
    runs from the last crossing of the start whose trigger rose last before the last crossing of
    finish, and that start's excluded patterns join the others. Every gate net that crosses
    mid-level inside the window is held there with the other gate nets; its noise current over its
    transition, divided by the current that charges it, moves the edge. Side branches that switch
    in the window count too, so the figure errs high.
    """
    simulate_all(corner, {name: edge_run_deck(corner, name, body, stop)})
    try:
        columns, data = waveform.raw_table((corner.folder / f"{name}.raw").read_bytes(), name)
    except (OSError, ValueError) as err:
        fail(f"{name}: {err}")
    time = data[:, 0]
    nodes = {match[1]: index for key, index in columns.items() if (match := re.fullmatch(r"v\(([^#()]+)\)", key))}
    half = corner.vdd / 2
    for node in [finish[0], *(choice[0] for choice in starts), *(choice[2] for choice in starts)]:
        if node not in nodes:
            fail(f"{name} saved no node {node}")
    ends = waveform.crossings(time, data[:, nodes[finish[0]]], half, finish[1])
    if not ends.size:
        fail(f"{name}: {finish[0]} never crossed mid-level ({finish[1]})")
    end = ends[-1]

    # Take the start whose trigger moved last before the edge
    def latest(choice):
        moments = waveform.crossings(time, data[:, nodes[choice[2]]], half, "rise")
        moments = moments[moments < end]
        return moments[-1] if moments.size else -1
    start = max(starts, key=latest)
    excluded = [*excluded, *(start[3] if len(start) > 3 else ())]
    openings = waveform.crossings(time, data[:, nodes[start[0]]], half, start[1])
    openings = openings[openings < end]
    if not openings.size:
        fail(f"{name}: {start[0]} never crossed mid-level before {finish[0]}")
    begin = openings[-1]

    # Find the gate nets that cross in the window, and their slopes
    sources = {word.lower() for line in body.splitlines() if (words := line.split()) and words[0][0] in "Vv" for word in words[1:3]}
    gates = gate_nets(subcircuits(corner.netlist.read_text()), body) - sources
    missing = sorted(gates - set(nodes))
    if missing:
        fail(f"{name} saved no level of the gate nets {', '.join(missing[:5])}")
    crossings = []
    for node, index in nodes.items():
        if node not in gates or node == start[0] or any(re.fullmatch(pattern, node) for pattern in excluded):
            continue
        values = data[:, index]
        for moment in waveform.crossings(time, values, half, "both"):
            if begin < moment <= end + 1e-15:
                sample = min(max(np.searchsorted(time, moment), 1), len(time) - 1)
                slope = (values[sample] - values[sample - 1]) / (time[sample] - time[sample - 1])
                crossings.append((node, moment, slope))
    if not crossings:
        fail(f"{name}: no node switched between {start[0]} and {finish[0]}")

    # Hold every gate net at each crossing, in one run, and leave the nets inside stacks free
    held = sorted(gates)
    snapshots = [(node, {other: float(np.interp(moment, time, data[:, index])) for other, index in nodes.items()})
                 for node, moment, _ in crossings]
    log = simulate_all(corner, {f"{name}_held": snapshot_deck(corner, f"{name}_held", body, held, snapshots)})[f"{name}_held"]
    found = figures(log)

    # Add the nodes' timing densities
    frequency, density, skipped = None, 0.0, []
    for number, (node, moment, slope) in enumerate(crossings):
        current = found.get(f"snap_current_{number}")
        if current is None:
            fail(f"{name}_held printed no snap_current_{number}")
        # A node that charges against its slope is moved by coupling, not driven through its crossing.
        if current * slope <= 0 or abs(current) < CURRENT_FLOOR:
            skipped.append(node)
            continue
        vectors = read_raw(corner.folder / f"{name}_held_{number}.raw")
        frequency = vectors["frequency"] if frequency is None else frequency
        white = flicker = 0
        for wide, slow in device_densities(vectors).values():
            white, flicker = white + wide, flicker + slow
        window = corner.vdd / (2 * abs(slope))
        density = density + noise_math.edge_time_density(white, flicker, window, abs(current), rate)
    if frequency is None:
        fail(f"{name}: no node was driven through its crossing")
    say(f"{name}: {len(crossings) - len(skipped)} switching nodes from {start[0]} to {finish[0]} in {(end - begin) * 1e12:.0f} ps"
        + (f", {len(skipped)} not driven through their crossing ({', '.join(sorted(set(skipped)))})" if skipped else "")
        + f"; {math.sqrt(np.interp(1e6, frequency, density)) * 1e15:.3f} fs/rtHz at 1 MHz")
    return frequency, density, end - begin


REFERENCE_EDGE = 100e-12
SOURCE_OHMS = 50

# Pump switch gates on each detector output, as the receiver's bench loads them
DETECTOR_LOADS = "\n".join(f"C{name} {name} 0 10f" for name in ("up", "upb", "dn", "dnb"))


def reference_body():
    return f"""\
.param vdd=1.8
Vdda vdda 0 {{vdd}}
* 50 MHz reference from a 50 ohm source with 100 ps edges
Vref ref_src 0 pulse(0 {{vdd}} 1n {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} 9.9n 20n)
Rref ref_src ref_in {SOURCE_OHMS}
Xrefbuf ref_in ref vdda 0 refbuf
* logic clock
Cref ref 0 30f
Vfb fb 0 0
Xpfd ref fb up upb dn dnb vdda 0 pfd
{DETECTOR_LOADS}
.ic v(xpfd.qu)=0 v(xpfd.qd)=0"""


def feedback_body():
    return f"""\
.param vdd=1.8
Vdda vdda 0 {{vdd}}
* ring node 0 at 400 MHz, through the ring's own drive
Vring ring_src 0 pulse(0 {{vdd}} 0.5n 100p 100p 1.15n 2.5n)
Rring ring_src node 300
Xph node ph0 vdda 0 phasebuf
Cph ph0 0 44.6f
Xaux node clk_c vdda 0 phasebuf
* wire, comparator core c and the toggle's synchroniser, as the vco bench gives them
Cclk clk_c 0 43.7f
Xdivider clk_c fb vdda 0 divider
Vref ref 0 0
Xpfd ref fb up upb dn dnb vdda 0 pfd
{DETECTOR_LOADS}
.ic v(xpfd.qu)=0 v(xpfd.qd)=0"""


def selector_body():
    """Phase buffers, mux, toggle and buffer at W = 4, with path A picking cell 0 and path B cell 4 at every edge."""
    lines = [".param vdd=1.8", "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}"]
    for phase in range(8):
        lines += [f"Vring{phase} ring{phase} 0 pulse(0 {{vdd}} {0.5e-9 + phase * 312.5e-12:.6g} 100p 100p 1.15n 2.5n)",
                  f"Rring{phase} ring{phase} node{phase} 300", f"Xphasebuf{phase} node{phase} ph{phase} vdda 0 phasebuf",
                  # wire and the stretch copy flop, as the vco bench gives them
                  f"Cline{phase} ph{phase} 0 30.4f"]
    lines += ["Xaux0 node0 aux0 vdda 0 phasebuf", "Xaux4 node4 aux4 vdda 0 phasebuf", "Caux0 aux0 0 43.7f", "Caux4 aux4 0 34.6f"]
    picks = " ".join(f"pick_a{cell}" for cell in range(7, -1, -1)) + " " + " ".join(f"pick_b{cell}" for cell in range(7, -1, -1))
    for path, cell in (("a", 0), ("b", 4)):
        lines += [f"Vpick_{path}{bit} pick_{path}{bit} 0 {0 if bit == cell else '{vdd}'}" for bit in range(8)]
    lines += ["Vrstb rstb_src 0 pwl(0 0 0.1n 0 0.2n {vdd})", "Rrstb rstb_src rstb 1k",
              "Xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 " + picks + " select selectb latch_en latch_enb run "
              "armedb7 armedb6 armedb5 armedb4 armedb3 armedb2 armedb1 armedb0 pulse vddd 0 phase_mux",
              "Xtoggle pulse rstb aux0 aux4 run tick turn select selectb latch_en latch_enb drive vddd 0 toggle",
              "Xbuffer drive clk_out vddd 0 clock_buffer", "Cload clk_out 0 1p"]
    return "\n".join(lines)


def edge_paths(corner):
    """Timing densities of the reference path, the feedback path and the selector path, s^2/Hz."""
    paths = {}
    paths["reference"] = edge_noise(corner, "edge_reference", reference_body(), 4e-9, [("ref_in", "rise", "ref_in")],
                                    ("upb", "fall"), 1 / REFERENCE_PERIOD)
    paths["feedback"] = edge_noise(corner, "edge_feedback", feedback_body(), 30e-9, [("node", "rise", "node")],
                                   ("dn", "rise"), 1 / REFERENCE_PERIOD, excluded=(r"ph0", r"xph\..*"))

    # Leave out the other phases' buffers, lines and cells, which switch beside the fired cell's path.
    starts = []
    for cell in (0, 4):
        others = "".join(str(phase) for phase in range(8) if phase != cell)
        starts.append((f"node{cell}", "rise", f"xmux.q{cell}",
                       (rf"ph[{others}]", rf"xphasebuf[{others}]\..*", rf"xmux\.xcell[{others}]\..*", rf"xmux\.q[{others}]")))
    paths["selector"] = edge_noise(corner, "edge_selector", selector_body(), 15e-9, starts, ("clk_out", "rise"), RING_FREQUENCY,
                                   excluded=(r"node\d", r"rstb", r"aux\d", r"xaux\d\..*"))
    return paths


# Loop power

POWER_START = 35e-9
POWER_CYCLES = 2
THRESHOLD_50MV = 8
TRIM_MIDDLE = 16
COMPARATOR_PORTS = ("vtile vavg clk_a clk_b clk_c clk_d threshold3 threshold2 threshold1 threshold0 "
                    + " ".join(f"trim_{core}{bit}" for core in "abcd" for bit in range(4, -1, -1))
                    + " trim_mode clear release hold_stretch trip trip_a trip_b trip_c trip_d trip_seen stretching vdda 0")


def comparator_lines(vdd):
    """The droop comparator and its average on vdda, its controls at rest as in the whole IP's lock runs."""
    levels = {f"threshold{bit}": THRESHOLD_50MV >> bit & 1 for bit in range(4)}
    levels |= {f"trim_{core}{bit}": TRIM_MIDDLE >> bit & 1 for core in "abcd" for bit in range(5)}
    levels |= {"trim_mode": 0, "clear": 0, "release": 0, "hold_stretch": 0}
    lines = ["vvtile vtile 0 {vdd}", "xaverage vtile vavg 0 droop_average", f"xcomparator {COMPARATOR_PORTS} comparator"]
    for name, level in sorted(levels.items()):
        lines += [f"vset_{name} set_{name} 0 {level * vdd:g}", f"rset_{name} set_{name} {name} 1k"]
    return lines


def loop_power(corner, calibration, receiver_delay):
    """Supply power of the PLL and the droop comparator in lock, the phase lines loaded as by the mux.

    These are every block on vdda, so the selector and the tile clock buffer are left out. A run
    with the pump off times the divider's first edge, and the real run places its reference there.
    """
    found = figures(simulate_all(corner, {"power_mux_load": lock.mux_load_deck(corner)})["power_mux_load"])
    loads = lock.mux_loads(corner, found)
    loop = lock.Loop(corner, {name: calibration[name] for name in ("band", "code", "preset_code")}, False, loads)
    extra = "\n".join(comparator_lines(corner.vdd))

    def run(name, reference, stop, vectors):
        text = "\n".join([f'.include "{ROOT / "spice" / "pll.spice"}"', loop.body(reference, stop, calibration["vctrl"]), extra,
                          lock.control(name, vectors)])
        simulate_all(corner, {name: blocks.block_deck(corner, f"noise {name}", text)}, gigabytes={name: lock.PLL_GIGABYTES})
        try:
            return waveform.read_wrdata(corner.folder / f"{name}.txt", vectors)
        except ValueError as err:
            fail(f"{name}: {err}")

    loop.levels["en"] = 0
    data = run("power_start", "0", POWER_START, ["v(fb)"])
    loop.levels["en"] = 1
    edges = waveform.crossings(*data["v(fb)"], corner.vdd / 2, "rise")
    edges = edges[edges > 0.2e-9]
    if not edges.size:
        fail(f"the divider gave no edge in the first {POWER_START * 1e9:g} ns of power_start")
    references = [edges[0] - receiver_delay + cycle * REFERENCE_PERIOD for cycle in range(POWER_CYCLES + 2)]
    data = run("power", lock.reference(corner, references), references[-1] + 1e-9, ["v(fb)", "v(ref)", "i(vvdda)"])
    window = (references[1], references[1 + POWER_CYCLES])
    try:
        power = waveform.average_power(*(data["i(vvdda)"][0], -data["i(vvdda)"][1]), corner.vdd, *window)
        errors = waveform.phase_errors(waveform.crossings(*data["v(ref)"], corner.vdd / 2, "rise"),
                                       waveform.crossings(*data["v(fb)"], corner.vdd / 2, "rise"))
    except ValueError as err:
        fail(f"power: {err}")
    say(f"loop power without the selector and its buffer: {power * 1e3:.3f} mW over {POWER_CYCLES} reference cycles in lock "
        f"(PLL and droop comparator on vdda, schematic), phase errors {', '.join(f'{error * 1e12:.0f}' for error in errors)} ps")
    return power


def receiver_delay(corner):
    """Delay of the receiver's last rising edge in the reference path run, ref_in to ref."""
    try:
        data = waveform.read_raw(corner.folder / "edge_reference.raw", ["v(ref_in)", "v(ref)"])
        rising = [waveform.crossings(*data[name], corner.vdd / 2, "rise") for name in ("v(ref_in)", "v(ref)")]
    except ValueError as err:
        fail(f"edge_reference: {err}")
    if not rising[0].size or not rising[1].size:
        fail("the reference path run gave no rising edge on ref_in or ref")
    return float(rising[1][-1] - rising[0][-1])


# Loop shaping and the tile clock's jitter

def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        fail("SIGNOFF_TEMP is not set to a temperature; run this bench through signoff")


def tile_clock(corner, calibration, ring, pump, paths, kelvin):
    """Phase noise of the tile clock at W = 4 by source, rad^2/Hz on a grid of the band, with its shaping."""
    grid = noise_math.offset_grid(*BAND)
    closed = noise_math.closed_loop(calibration["loop"], grid)
    high, low = np.abs(1 - closed) ** 2, np.abs(closed) ** 2
    frequency, timing, filter_density = pump

    def on_grid(offsets, density):
        return noise_math.resample(offsets, density, grid)

    sources = []
    names = {"cell": ("ring cells", "ring"), "control": ("ring control and starve chain", "ring"),
             "bias": ("bias block through the ring tail", "loop")}
    for key, (white, flicker) in ring["spectra"].items():
        label, group = names[key]
        sources.append((label, group, "1 - H", on_grid(ring["frequency"], white + flicker) * high))
    sources.append(("filter resistor and preset switch", "loop", "1 - H",
                    on_grid(frequency, noise_math.control_to_phase(filter_density, calibration["kvco"], frequency)) * high))
    sources.append(("pump", "loop", "H", on_grid(frequency, noise_math.time_to_phase(timing["pump"], RING_FREQUENCY)) * low))
    sources.append(("bias block through the pump", "loop", "H",
                    on_grid(frequency, noise_math.time_to_phase(timing["bias"], RING_FREQUENCY)) * low))

    # The source's 50 ohm over the receiver's input edge, white at the reference rate
    slope = corner.vdd / REFERENCE_EDGE
    variance = 4 * noise_math.BOLTZMANN * kelvin * SOURCE_OHMS / (corner.vdd * slope)
    sources.append(("reference source, 50 ohm", "detector", "H",
                    np.full_like(grid, noise_math.time_to_phase(2 * variance * REFERENCE_PERIOD, RING_FREQUENCY)) * low))
    for key, label in (("reference", "receiver and PFD, reference side"), ("feedback", "divider and PFD, feedback side")):
        offsets, density, _ = paths[key]
        sources.append((label, "detector", "H", on_grid(offsets, noise_math.time_to_phase(density, RING_FREQUENCY)) * low))
    offsets, density, _ = paths["selector"]
    sources.append(("phase buffer, mux, toggle and buffer", "selector", "direct",
                    on_grid(offsets, noise_math.time_to_phase(density, RING_FREQUENCY))))
    return grid, sources



def flicker_corner(frequency, white, flicker):
    """Offset where a flicker density falls to the white one, or None if it never rises above it."""
    above = flicker > white
    if not above.any() or above.all():
        return None
    index = int(np.argmax(~above))
    ratio = np.log(flicker / white)
    return float(np.exp(np.interp(0, [ratio[index], ratio[index - 1]], np.log(frequency[[index, index - 1]]))))


def main():
    corner = Corner()
    say(f"corner {corner.name}, {corner.vdd:g} V")
    say("jitter_ps and fom_db are estimates from the ring's simulated impulse sensitivity and the device noise of .noise "
        "runs at bias points, shaped by the model's closed loop; they do not come from a noise transient")
    kelvin = temperature()

    # Measure the blocks beside the edge paths, which need no lock point
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        edges = pool.submit(edge_paths, corner)
        calibration = calibrate(corner, jobs=JOBS - 1)
        paths = edges.result()
    delay = receiver_delay(corner)

    # Kick the ring, then hold it and the other blocks beside the power run
    isf = impulse_sensitivity(corner, calibration)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        powered = pool.submit(loop_power, corner, calibration, delay)
        ring = ring_noise(corner, calibration, isf)
        pump = pump_and_filter(corner, calibration)
        tail = tail_check(corner, isf, JOBS - 1)
        power = powered.result()

    # Report the ring
    dc, rms = ring["gamma_dc"], ring["gamma_rms"]
    say(f"ring impulse sensitivity, every ring node alike: Gamma_rms {rms:.3f}, Gamma_dc {dc:+.3f}, per q_max "
        f"{ring['q_max'] * 1e15:.1f} fC ({ring['capacitance'] * 1e15:.1f} fF at {isf['swing']:.3f} V)")
    frequency = ring["frequency"]
    total = sum(white + flicker for white, flicker in ring["spectra"].values())
    own = sum(white + flicker for key, (white, flicker) in ring["spectra"].items() if key != "bias")
    free = {name: float(noise_math.dbc(np.interp(1e6, frequency, density))) for name, density in (("all", total), ("own", own))}
    for key, (white, flicker) in ring["spectra"].items():
        say(f"free ring at 1 MHz from the {key} sources: white {noise_math.dbc(np.interp(1e6, frequency, white)):.1f} dBc/Hz, "
            f"flicker {noise_math.dbc(np.interp(1e6, frequency, flicker)):.1f} dBc/Hz")
    bias = float(noise_math.dbc(np.interp(1e6, frequency, sum(ring["spectra"]["bias"]))))
    say(f"the bias block through the ring tail: {bias:.1f} dBc/Hz at 1 MHz from the impulse sensitivity, "
        f"{noise_math.dbc(np.interp(1e6, *tail)):.1f} dBc/Hz from the tail current's noise and the ring's gain to it")
    corner_offset = flicker_corner(frequency, *ring["spectra"]["cell"])
    say(f"the ring cells' own flicker meets their white noise at {corner_offset * 1e-3:.0f} kHz" if corner_offset
        else "the ring cells' own flicker stays under their white noise over the whole sweep")
    say(f"free ring phase noise at 1 MHz: {free['all']:.1f} dBc/Hz with the bias block's tail current, "
        f"{free['own']:.1f} dBc/Hz from the ring alone, against -97 dBc/Hz in the budget")

    # Shape every source by the loop and integrate at the tile clock
    grid, sources = tile_clock(corner, calibration, ring, pump, paths, kelvin)
    groups = {group: 0.0 for group in BUDGET}
    say(f"tile clock at W = 4, {BAND[0] * 1e-3:g} kHz to {BAND[1] * 1e-6:g} MHz, by source:")
    for label, group, shaping, density in sources:
        value = noise_math.phase_jitter(grid, density, *BAND, RING_FREQUENCY)
        groups[group] += value ** 2
        say(f"  {label:<40} {shaping:>6}  {value * 1e12:8.3f} ps")
    for group, variance in groups.items():
        say(f"  {GROUP_NAMES[group]:<52} {math.sqrt(variance) * 1e12:8.3f} ps, budget {BUDGET[group]:g} ps")
    jitter = math.sqrt(sum(groups.values()))
    fom = noise_math.figure_of_merit(jitter, power)

    # Write the tile clock's phase noise by source group for the datasheet, in dBc/Hz
    spectra = {group: np.zeros_like(grid) for group in BUDGET}
    for _, group, _, density in sources:
        spectra[group] += density
    table = np.column_stack([grid] + [noise_math.dbc(spectra[group]) for group in BUDGET]
                            + [noise_math.dbc(sum(spectra.values()))])
    header = ",".join(["frequency_hz"] + [GROUP_NAMES[group].replace(",", "") for group in BUDGET] + ["total"])
    np.savetxt(corner.folder / "phase_noise.csv", table, delimiter=",", header=header, comments="", fmt="%.6g")
    say(f"estimated random jitter {jitter * 1e12:.2f} ps rms and figure of merit {fom:.1f} dB with {power * 1e3:.3f} mW "
        f"(schematic, estimates from impulse sensitivity and .noise, not from a noise transient)")

    result = {"jitter_ps": jitter * 1e12, "fom_db": fom, "loop_power_mw": power * 1e3,
              "ring_phase_noise_1mhz_dbc": free["all"], "ring_own_phase_noise_1mhz_dbc": free["own"],
              "gamma_rms": rms, "gamma_dc": dc, "isf_kvco_mhz_per_v": ring["kvco"] * 1e-6, "kick_double_ratio": isf["ratio"]}
    result |= {f"jitter_{group}_ps": math.sqrt(variance) * 1e12 for group, variance in groups.items()}
    for name, value in result.items():
        if not math.isfinite(value):
            fail(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(timed(main))
