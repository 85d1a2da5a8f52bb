#!/usr/bin/env python3
"""Lock bench"""

import argparse
import concurrent.futures
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import model as model_bench  # noqa: E402
import simulation  # noqa: E402
import waveform  # noqa: E402
from simulation import Corner, Stream, bench_body, deck, fail, figures, say, simulate_all, stream_control, timed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 20e-9
PHASE_STEP = 200e-12
SETTLE_TIME = 4e-6
START_ERROR = 2e-9
START_RUN = 35e-9
RING_PERIOD = 2.5e-9
RING_FREQUENCY = 400e6
START_ATTEMPTS = 4
START_TOLERANCE = 1e-4
TRIM_CYCLES = 3
THRESHOLD_50MV = 8
TRIM_MID = 16
WORD_CYCLES = 10
FRACTION_CYCLES = 3
MODEL_CYCLES = 40
LOCK_BOUND = 200e-12
SETTLED = LOCK_BOUND / 2
CHECK_CYCLES = 10
PROGRESS_CYCLES = 5
LAST_CYCLES = 20
RIPPLE_CYCLES = 10
WHOLE_GIGABYTES = 3.5
PLL_GIGABYTES = 0.5
# Converged step cap of every loop transient: at -40 C a 50 ps cap left the ring's edges to steps
# that Newton needed 9 to 11 iterations for and a fifth of which were rejected.
STEP_CAP = 20e-12


def control(name, vectors):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        "run",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
    ])


def transient_stop(body):
    found = re.search(r"(?m)^\.tran \S+ (\S+)", body)
    if not found:
        fail("a loop deck has no .tran line")
    return float(found[1])


def run_waveforms(corner, runs, gigabytes):
    """Run loop decks side by side, each saving only the vectors named, and read them back.

    A whole-IP run holds about 3.4 GB, because every kit device carries its own model copy, so
    each run first reserves its memory in the ledger that every bench on the machine shares.
    """
    decks = {name: deck(corner, f"lock {name}", body + "\n" + control(name, vectors)) for name, (body, vectors) in runs.items()}
    for name, (body, vectors) in runs.items():
        say(f"{name} started, 0 to {transient_stop(body) * 1e9:.1f} ns")
    simulate_all(corner, decks, gigabytes={name: gigabytes for name in runs})
    data = {name: waveform.read_wrdata(corner.folder / f"{name}.txt", vectors) for name, (body, vectors) in runs.items()}
    for name, (body, vectors) in runs.items():
        say(f"{name} finished at {data[name][vectors[0]][0][-1] * 1e9:.1f} ns")
    return data


# Calibration

def read_blocks(path):
    """name -> value of a blocks file."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def tuning_gain(values, band, vctrl):
    """Slope of the band's measured tuning curve at vctrl, in MHz/V."""
    points = sorted((int(name.split("_v")[1]) * 1e-3, value) for name, value in values.items()
                    if name.startswith(f"f_b{band}_v"))
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if v0 <= vctrl <= v1 and f1 > f0 > 0:
            return (f1 - f0) / (v1 - v0)
    fail(f"band {band} has no rising tuning segment at {vctrl:.3f} V")


def calibrate(corner):
    """Measure the blocks, let the logic pick its codes around the model of them, and time the receiver."""
    model_bench.build()

    # Give the tuning curves a worker of their own, since they set the time of the block runs
    path = blocks.measure(corner, jobs=3)
    logs = simulate_all(corner, {"refbuf": deck(corner, "refbuf bench", bench_body("refbuf")),
                                 "mux_load": mux_load_deck(corner)})
    receiver = figures(logs["refbuf"])
    if "refbuf_delay_ps" not in receiver:
        fail("the refbuf bench printed no refbuf_delay_ps")

    # Take the band, pump code and preset code from the logic's cold start in the model
    codes = model_bench.run_model("cold-start", path)
    for needed in ("band", "pump_code", "preset_code", "locked", "cal_fail"):
        if needed not in codes:
            fail(f"the model's cold start printed no {needed}")
    if codes["cal_fail"] != 0 or codes["locked"] != 1:
        fail(f"the logic did not lock in the model (locked {codes['locked']:g}, cal_fail {codes['cal_fail']:g})")
    band, code, preset_code = (int(codes[name]) for name in ("band", "pump_code", "preset_code"))
    values = read_blocks(path)
    preset = values[f"ladder_c{preset_code}"]
    kvco = tuning_gain(values, band, preset)
    icp = (values[f"icp_up_c{code}"] + values[f"icp_dn_c{code}"]) / 2
    say(f"logic's codes: band {band}, pump code {code} at {icp:.2f} uA, preset code {preset_code} at {preset:.3f} V, "
        f"Kvco there {kvco:.0f} MHz/V")
    calibration = {"band": band, "code": code, "preset_code": preset_code, "icp": icp * 1e-6, "kvco": kvco,
                   "preset": preset, "blocks": path, "receiver_delay": receiver["refbuf_delay_ps"] * 1e-12}
    return calibration, mux_loads(corner, figures(logs["mux_load"]))


# Decks

class Loop:
    """One transient of the loop: the PLL loaded by the phase mux, or the whole IP."""

    step_cap = STEP_CAP

    def __init__(self, corner, calibration, whole, mux_loads=None):
        self.corner, self.whole = corner, whole
        band, code, preset_code = (calibration[name] for name in ("band", "code", "preset_code"))
        self.mux_loads = mux_loads
        self.prefix = "xtop.xpll" if whole else "xpll"
        self.top = "xtop." if whole else ""
        self.levels = {f"band{bit}": band >> bit & 1 for bit in range(3)}
        self.levels |= {f"code{bit}": code >> bit & 1 for bit in range(2)}
        self.levels |= {f"preset_code{bit}": preset_code >> bit & 1 for bit in range(5)}
        self.levels |= {"en": 1, "preset": 0}
        if whole:
            self.levels |= {"depth1": 0, "depth0": 0, "word_load": 0, "rstb": 0, "trim_mode": 0, "clear": 0, "release": 0,
                            "hold_stretch": 0}
            self.levels |= {f"threshold{bit}": THRESHOLD_50MV >> bit & 1 for bit in range(4)}
            self.levels |= {f"trim_{core}{bit}": TRIM_MID >> bit & 1 for core in "abcd" for bit in range(5)}
        self.sources = {}

    def net(self, name):
        """A net inside the PLL, by its name there."""
        if name in ("ref", "fb", "vctrl"):
            return f"v({name})"
        if re.fullmatch(r"ph[0-7]|clk_[a-d]", name):
            return f"v({self.top}{name})"
        return f"v({self.prefix}.{name})"

    def gigabytes(self):
        """Memory that one ngspice run of this loop holds."""
        return WHOLE_GIGABYTES if self.whole else PLL_GIGABYTES

    def set_word(self, word):
        quarters = round(word * 4)
        self.levels |= {f"word{bit}": quarters >> bit & 1 for bit in range(5)}

    def drive(self, name, points):
        """Drive a control with a piecewise-linear level, in units of the supply."""
        self.sources[name] = points

    def filter_caps(self):
        return [f"@c.{self.prefix}.xfilter.{name}.c1[i]" for name in ("xc1a", "xc1b", "xc1c", "xc1d", "xc2")]

    def body(self, reference, stop, vctrl):
        vdd = self.corner.vdd
        lines = [
            "vvdda vdda 0 {vdd}",
            "vvddd vddd 0 {vdd}",
            f"vref ref_src 0 {reference}",
            "rref ref_src ref_in 50",
        ]

        # Preset controls through 1 kohm, as from the register block
        for name, level in sorted(self.levels.items()):
            if name in self.sources:
                points = " ".join(f"{time:.12g} {value * vdd:g}" for time, value in self.sources[name])
                lines.append(f"vset_{name} set_{name} 0 pwl({points})")
            else:
                lines.append(f"vset_{name} set_{name} 0 {level * vdd:g}")
            lines.append(f"rset_{name} set_{name} {name} 1k")

        if self.whole:
            lines += [
                "vvtile vtile 0 {vdd}",
                "xtop ref_in clk_out vtile band2 band1 band0 code1 code0 en preset "
                "preset_code4 preset_code3 preset_code2 preset_code1 preset_code0 "
                "word4 word3 word2 word1 word0 depth1 depth0 word_load rstb "
                "threshold3 threshold2 threshold1 threshold0 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 "
                "trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 trim_c4 trim_c3 trim_c2 trim_c1 trim_c0 "
                "trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 trim_mode clear release hold_stretch "
                "ref fb vctrl pfd_dn trip trip_a trip_b trip_c trip_d trip_seen stretching vdda vddd 0 zamfly",
                "cload clk_out 0 1p",
            ]
        else:
            lines += [
                "xpll ref_in band2 band1 band0 code1 code0 en preset "
                "preset_code4 preset_code3 preset_code2 preset_code1 preset_code0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 "
                "clk_a clk_b clk_c clk_d ref fb vctrl pfd_dn vdda 0 pll",
                *(f"cmux{phase} ph{phase} 0 {load:.4g}" for phase, load in enumerate(self.mux_loads)),
            ]

        # Start from the preset filter voltages with both PFD flip-flops clear and every ring node set
        # Hold all eight ring nodes: with two held, the whole IP's operating point started its ring
        # 0.45 ns apart with the pump enabled and disabled, so a start run could not time the real one.
        ring = " ".join(f"{self.net(f'{side}{stage}')}={(stage + (side == 'n')) % 2 * vdd:g}" for stage in range(4) for side in "pn")
        lines.append(f".ic v(vctrl)={vctrl:.6f} {self.net('xfilter.vz')}={vctrl:.6f} "
                     f"{self.net('xpfd.qu')}=0 {self.net('xpfd.qd')}=0 {ring}")
        # Keep device bypass off: it lets the slow bias nodes drift by a millivolt a cycle and the loop wander.
        lines += [".options method=trap klu bypass=0", f".tran 10p {stop:.6g} 0 {self.step_cap:.6g}"]
        return "\n".join(lines)


def mux_ports():
    """The phase mux's ports, each tied as in reset with its controls at rest."""
    ports = re.search(r"(?m)^\.subckt phase_mux (.*)$", (ROOT / "spice" / "phase_mux.spice").read_text())[1].split()
    nodes = []
    for port in ports:
        if re.fullmatch(r"ph[0-7]|vddd", port):
            nodes.append(port)
        elif port == "vss":
            nodes.append("0")
        elif re.fullmatch(r"armedb?[0-7]|pulse", port):
            nodes.append(f"mux_{port}")
        elif port.endswith("b") and port != "rstb":
            nodes.append("vddd")
        else:
            nodes.append("0")
    return " ".join(nodes)


def mux_load_deck(corner):
    """Phase buffers driving the phase mux in reset, with the charge that each line gives it measured.

    A settling run with the mux itself on the lines costs three times as long, so the lines carry
    this measured load instead.
    """
    vdd = corner.vdd
    lines = ["vvdda vdda 0 {vdd}", "vvddd vddd 0 {vdd}"]
    for phase in range(8):
        delay = 1e-9 + phase * RING_PERIOD / 8
        lines += [
            f"vsrc{phase} src{phase} 0 pulse(0 {vdd:g} {delay:.6g} 100p 100p {RING_PERIOD / 2 - 100e-12:.6g} {RING_PERIOD:.6g})",
            f"rsrc{phase} src{phase} in{phase} 100",
            f"xbuf{phase} in{phase} drive{phase} vdda 0 phasebuf",
            f"vsense{phase} drive{phase} ph{phase} 0",
        ]
    lines += ["xmux " + mux_ports() + " phase_mux", ".options method=trap klu", ".tran 5p 15e-9 0 20p"]
    measures = [line for phase in range(8) for line in (
        f"let drawn{phase} = abs(i(vsense{phase}))", f"meas tran q{phase} integ drawn{phase} from=5e-9 to=15e-9")]
    control = "\n".join([".control", "set num_threads=1", "run", *measures, ".endc"])
    return deck(corner, "phase mux load", "\n".join(lines) + "\n" + control)


def mux_loads(corner, found):
    # Each cycle moves the line's charge twice, once on each edge.
    cycles = 10e-9 / RING_PERIOD
    loads = []
    for phase in range(8):
        if f"q{phase}" not in found:
            fail(f"the mux load run measured no charge on phase {phase}")
        loads.append(found[f"q{phase}"] / (2 * cycles * corner.vdd))
    say("phase mux load " + " ".join(f"{load * 1e15:.1f}" for load in loads) + " fF")
    return loads


def reference(corner, edges):
    """A PWL reference with 100 ps edges rising at the given times."""
    vdd, points = corner.vdd, ["0 0"]
    for rise in edges:
        points += [f"{rise - 50e-12:.12g} 0", f"{rise + 50e-12:.12g} {vdd:g}",
                   f"{rise + REFERENCE_PERIOD / 2 - 50e-12:.12g} {vdd:g}", f"{rise + REFERENCE_PERIOD / 2 + 50e-12:.12g} 0"]
    return "pwl(" + " ".join(points) + ")"


def rising(corner, data, name):
    return waveform.crossings(*data[name], corner.vdd / 2, "rise")


def first_edges(corner, loop, name, vctrl):
    """Run the start with the reference held low and the pump off, so the real run can place its reference.

    Returns the divider's first edge, the first rising edge of phase 4 after 8 ns, and the ring
    frequency after 8 ns. Up to the first reference edge the real run follows this one.
    """
    probes = [loop.net("fb"), loop.net("ph4"), loop.net("clk_c")]
    loop.levels["en"] = 0
    data = run_waveforms(corner, {f"{name}_start": (loop.body("0", START_RUN, vctrl), probes)}, loop.gigabytes())[f"{name}_start"]
    loop.levels["en"] = 1
    feedback = rising(corner, data, probes[0])
    feedback = feedback[feedback > 0.2e-9]
    if not len(feedback):
        fail(f"the divider gave no edge in the first {START_RUN * 1e9:g} ns of {name}")
    phase4 = rising(corner, data, probes[1])
    phase4 = phase4[phase4 > 8e-9]
    ring = rising(corner, data, probes[2])
    ring = ring[ring > 8e-9]
    if not len(phase4) or len(ring) < 4:
        fail(f"the ring gave too few edges in the first {START_RUN * 1e9:g} ns of {name}")
    return feedback[0], phase4[0], waveform.mean_frequency(ring)


def time_whole(corner, pll, whole, prefix, vctrl):
    """Time the PLL and then the whole IP with their pumps off, the whole IP's selector released on the PLL's phase 4 edge.

    Returns the first edges and ring frequency of each, as first_edges gives them.
    """
    timed_pll = first_edges(corner, pll, f"{prefix}pll", vctrl)
    release_selector(whole, timed_pll[1])
    return timed_pll, first_edges(corner, whole, f"{prefix}whole", vctrl)


def release_selector(loop, release):
    """Release rstb on a rising edge of phase 4, so the first output edge is whole."""
    loop.drive("rstb", [(0, 0), (release - 50e-12, 0), (release + 50e-12, 1)])


def until(data, stop):
    """The vectors up to a time, so that a figure does not depend on how far the run had gone when it was read."""
    return {name: (t[t <= stop], v[t <= stop]) for name, (t, v) in data.items()}


def check_times(edges, stop, first=MODEL_CYCLES, every=CHECK_CYCLES):
    """(cycle, time) of each settling check: by default every 10 reference cycles from the 40 that the model needs.

    Each check waits half a reference period past its edge, so the divider edge of that cycle is in.
    """
    checks = []
    for cycle in range(first, len(edges), every):
        moment = edges[cycle] + REFERENCE_PERIOD / 2
        if moment < stop:
            checks.append((cycle, moment))
    return checks


def settled(ref_edges, fb_edges):
    """Worst phase error of the last 20 divider edges, and whether it is under half the row's bound."""
    worst = waveform.worst_phase_error(ref_edges, fb_edges, last=LAST_CYCLES)
    return worst, worst < SETTLED


# Runs

def pumped_ring(corner, loop, name, vctrl, first, receiver_delay):
    """Run the PLL with its pump on and the reference on the divider's first edge, as the in-lock runs start.

    Returns the divider's first edge and the ring frequency over the second and third reference
    cycles, where the in-lock windows begin. The pump's switching ripples vctrl every cycle and
    slows the ring's average, so a ring timed with the pump off runs up to 0.14% slow in the real run.
    """
    edges = [first - receiver_delay + cycle * REFERENCE_PERIOD for cycle in range(TRIM_CYCLES + 1)]
    probes = [loop.net("fb"), loop.net("clk_c")]
    body = loop.body(reference(corner, edges), edges[TRIM_CYCLES] + 1e-9, vctrl)
    data = run_waveforms(corner, {name: (body, probes)}, loop.gigabytes())[name]
    feedback = rising(corner, data, probes[0])
    feedback = feedback[feedback > 0.2e-9]
    ring = rising(corner, data, probes[1])
    ring = ring[(ring >= edges[1]) & (ring <= edges[TRIM_CYCLES])]
    if not len(feedback) or len(ring) < 8:
        fail(f"{name} gave too few divider or ring edges")
    return feedback[0], waveform.mean_frequency(ring)


def trim_start(corner, calibration, mux_loads, opening):
    """Move vctrl until the ring runs at 400 MHz in lock, and time the first edges of the whole IP there.

    The PLL, loaded by the measured mux charge, is trimmed with its pump on and its reference on
    the divider's first edge, beginning from the opening run at the preset voltage. One start run
    of the whole IP with its selector running, beside one of the PLL, then gives the whole IP's own
    first divider and phase 4 edges, a few tens of ps away from the PLL's, and the difference of
    the two rings, which moves the in-lock runs' vctrl.
    """
    pll = Loop(corner, calibration, False, mux_loads)
    kvco, delay = calibration["kvco"] * 1e6, calibration["receiver_delay"]
    first, phase4, frequency = opening
    vctrl = calibration["preset"] - (frequency / RING_FREQUENCY - 1) * RING_FREQUENCY / kvco

    # Step vctrl by the pumped ring's error over Kvco, each run placing its reference on the last one's first edge
    for attempt in range(1, START_ATTEMPTS + 1):
        first, frequency = pumped_ring(corner, pll, f"trim{attempt}", vctrl, first, delay)
        error = frequency / RING_FREQUENCY - 1
        say(f"the PLL's ring runs at {frequency * 1e-6:.3f} MHz ({error * 100:+.4f}%) in lock at vctrl {vctrl:.4f} V")
        if abs(error) < START_TOLERANCE:
            break
        vctrl -= error * RING_FREQUENCY / kvco
    else:
        say(f"the PLL's ring is still {error * 100:+.4f}% off 400 MHz after {START_ATTEMPTS} trim runs")

    whole = Loop(corner, calibration, True)
    whole.set_word(4)
    (first, phase4, pll_frequency), (whole_first, whole_phase4, frequency) = time_whole(corner, pll, whole, "", vctrl)
    error = frequency / pll_frequency - 1
    shift = -error * RING_FREQUENCY / kvco
    say(f"the whole IP's ring runs {error * 100:+.4f}% off the PLL's at vctrl {vctrl:.4f} V, its divider's first edge "
        f"{(whole_first - first) * 1e12:+.0f} ps and its phase 4 edge {(whole_phase4 - phase4) * 1e12:+.0f} ps from the PLL's")
    return {"first": whole_first, "phase4": whole_phase4, "vctrl": vctrl + shift}


def settle(corner, calibration, first, mux_loads):
    """Close the PLL from the preset tap with the reference 2 ns behind the divider, and run it until it has settled.

    The run pauses every 10 reference cycles from cycle 40, which the model comparison needs, and
    stops at the first pause where the worst phase error of the last 20 cycles is under half the
    lock rows' 200 ps bound. It never runs past 4 us, and there the figure is what it is.
    """
    preset = calibration["preset"]
    loop = Loop(corner, calibration, False, mux_loads)

    # Let the reference follow the divider's first edge, so that the detector's first comparison is the whole error.
    edges = [first + START_ERROR + cycle * REFERENCE_PERIOD for cycle in range(int(SETTLE_TIME / REFERENCE_PERIOD) + 1)]
    say(f"settling from vctrl {preset:.3f} V with the reference {START_ERROR * 1e9:g} ns behind, checked every "
        f"{CHECK_CYCLES} reference cycles from cycle {MODEL_CYCLES} and stopped once the worst phase error of the "
        f"last {LAST_CYCLES} cycles is under {SETTLED * 1e12:g} ps, or at {SETTLE_TIME * 1e6:g} us")
    probes = [loop.net("ref"), loop.net("fb"), "v(vctrl)", loop.net("xfilter.vz")]
    text = deck(corner, "lock settle", loop.body(reference(corner, edges), SETTLE_TIME, preset) + "\n" + stream_control(probes))
    # Look at each check until the last 20 cycles have settled
    say(f"settle started, PLL from 0 to at most {SETTLE_TIME * 1e6:g} us")
    with Stream(corner, "settle", text, probes, PLL_GIGABYTES) as session:
        for cycle, moment in check_times(edges, SETTLE_TIME):
            data = until(session.run_to(moment), moment)
            ref_edges, fb_edges = rising(corner, data, probes[0]), rising(corner, data, probes[1])
            worst, done = settled(ref_edges, fb_edges)
            say(f"settle reached {moment * 1e6:.3f} us (cycle {cycle}), worst phase error {worst * 1e12:.1f} ps over the last {LAST_CYCLES} cycles")
            if done:
                break
        else:
            data = session.run_to()
            ref_edges, fb_edges = rising(corner, data, probes[0]), rising(corner, data, probes[1])
            worst = settled(ref_edges, fb_edges)[0]
            say(f"settle reached {SETTLE_TIME * 1e6:g} us without settling")
    say(f"settle finished at {data[probes[0]][0][-1] * 1e6:.3f} us")

    # Report the settled state and compare the first 40 cycles with the model
    offset = float(waveform.phase_errors(ref_edges, fb_edges)[-LAST_CYCLES:].mean())
    vctrl, vz = (float(data[name][1][-1]) for name in ("v(vctrl)", probes[3]))
    say(f"settled at vctrl {vctrl:.4f} V and C1 {vz:.4f} V, phase error {offset * 1e12:.1f} ps mean and {worst * 1e12:.1f} ps worst "
        f"over the last {LAST_CYCLES} cycles")
    ripple, spur = ripple_spur(*data["v(vctrl)"], ref_edges[-RIPPLE_CYCLES - 1], ref_edges[-1], calibration["kvco"])
    say(f"vctrl ripple at 50 MHz {ripple * 1e6:.1f} uV over the last {RIPPLE_CYCLES} reference cycles, "
        f"a spur of {spur:.1f} dBc at {calibration['kvco']:.0f} MHz/V")
    return {"phase_error_ps": worst * 1e12, "vctrl_ripple_uv": ripple * 1e6, "ripple_spur_dbc": spur,
            "model_error_pct": model_error(calibration, ref_edges, fb_edges[fb_edges >= first - REFERENCE_PERIOD / 4])}


def ripple_spur(t, v, start, stop, kvco):
    """Amplitude of vctrl's reference-frequency component over whole reference cycles, and the ring's spur from it.

    kvco is in MHz/V. Returns the amplitude in volts and the spur in dBc.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    cycles = (stop - start) / REFERENCE_PERIOD
    if t.size != v.size or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        fail("the vctrl waveform for the ripple spur is empty or garbled")
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
        fail(f"the ripple window holds {cycles:.4f} reference cycles, not a whole number")
    inside = (t > start) & (t < stop)
    if t[0] > start or t[-1] < stop or np.count_nonzero(inside) < 20 * round(cycles):
        fail(f"the vctrl waveform does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns finely enough for the ripple spur")
    if not kvco > 0:
        fail(f"a ring gain of {kvco} MHz/V gives no spur")

    # Project onto the reference frequency, the window's edges interpolated
    times = np.concatenate(([start], t[inside], [stop]))
    levels = np.interp(times, t, v)
    frequency = 1 / REFERENCE_PERIOD
    phasor = 2 / (stop - start) * np.trapezoid(levels * np.exp(-2j * np.pi * frequency * (times - start)), times)
    amplitude = float(abs(phasor))
    if not amplitude > 0:
        fail("vctrl holds no ripple at the reference frequency")

    # Each narrow-band FM sideband is half the modulation index.
    return amplitude, 20 * np.log10(kvco * 1e6 * amplitude / (2 * frequency))


def settle_whole(corner, calibration, mux_loads, word):
    """Close the whole IP from the preset tap, run it until the settling run's rule holds, and measure the last 20 cycles.

    The run pauses every 5 reference cycles to print its progress, and stops at the first pause
    from cycle 20 where the worst phase error of the last 20 cycles is under half the lock rows'
    bound, or at 4 us.
    """
    preset = calibration["preset"]
    loop = Loop(corner, calibration, True)
    loop.set_word(word)
    _, (first, release, _) = time_whole(corner, Loop(corner, calibration, False, mux_loads), loop, "settle_", preset)
    release_selector(loop, release)

    edges = [first + START_ERROR + cycle * REFERENCE_PERIOD for cycle in range(int(SETTLE_TIME / REFERENCE_PERIOD) + 1)]
    say(f"settling the whole IP at W = {word:g} from vctrl {preset:.3f} V with the reference {START_ERROR * 1e9:g} ns behind, "
        f"stopped once the worst phase error of the last {LAST_CYCLES} cycles is under {SETTLED * 1e12:g} ps, or at {SETTLE_TIME * 1e6:g} us")
    probes = [loop.net("ref"), loop.net("fb"), "v(vctrl)", "v(clk_out)", "i(vvdda)", "i(vvddd)"]
    text = deck(corner, "loop settle", loop.body(reference(corner, edges), SETTLE_TIME, preset) + "\n" + stream_control(probes))
    say(f"settle started, whole IP from 0 to at most {SETTLE_TIME * 1e6:g} us")
    started = time.monotonic()
    with Stream(corner, "settle", text, probes, WHOLE_GIGABYTES) as session:
        # Estimate the time left from the pace since the last pause
        last = (time.monotonic(), 0.0)
        for cycle, pause in check_times(edges, SETTLE_TIME, PROGRESS_CYCLES, PROGRESS_CYCLES):
            data = until(session.run_to(pause), pause)
            ref_edges, fb_edges = rising(corner, data, probes[0]), rising(corner, data, probes[1])
            errors = waveform.phase_errors(ref_edges, fb_edges)
            now = time.monotonic()
            spent = now - started
            left = (now - last[0]) / (pause - last[1]) * (SETTLE_TIME - pause)
            last = (now, pause)
            line = f"settle reached {pause * 1e6:.3f} us (cycle {cycle}) after {spent / 60:.1f} min, phase error {errors[-1] * 1e12:+.1f} ps in the last cycle"
            done = False
            if cycle >= LAST_CYCLES:
                worst, done = settled(ref_edges, fb_edges)
                line += f", worst {worst * 1e12:.1f} ps over the last {LAST_CYCLES}"
            say(line + ("" if done else f", at most {left / 60:.0f} min left"))
            if done:
                break
        else:
            data = session.run_to()
    ref_edges, fb_edges = rising(corner, data, probes[0]), rising(corner, data, probes[1])
    worst, done = settled(ref_edges, fb_edges)
    say(f"settle finished at {data[probes[0]][0][-1] * 1e6:.3f} us{'' if done else ' without settling'} after {(time.monotonic() - started) / 60:.1f} min")

    vctrl = float(data["v(vctrl)"][1][-1])
    say(f"settled at vctrl {vctrl:.4f} V, phase error {worst * 1e12:.1f} ps worst over the last {LAST_CYCLES} cycles")
    window = (ref_edges[-LAST_CYCLES - 1], ref_edges[-1])
    result = {"phase_error_ps": worst * 1e12, "settle_us": data[probes[0]][0][-1] * 1e6}
    result |= output_figures(corner, data, window, word)
    result["min_pulse_ns"] = narrowest(corner, data, window)
    result["power_mw"] = supply_power(corner, data, window)
    return result


def model_error(calibration, ref_edges, fb_edges, cycles=MODEL_CYCLES):
    """Largest gap between the model's and the transistors' phase error over the first cycles, as a share of the start error."""
    # Turn the sign, since the model reports the reference edge minus the divider's.
    measured = -waveform.phase_errors(ref_edges, fb_edges)[:cycles]
    if measured.size < cycles:
        fail(f"the settling run gave {measured.size} divider edges, not {cycles}")
    found = model_bench.run_model("settle", calibration["blocks"], "--band", calibration["band"],
                                  "--pump-code", calibration["code"], "--preset-code", calibration["preset_code"],
                                  "--error", f"{START_ERROR:g}", "--cycles", cycles)
    names = [f"phase_error_ps_{cycle}" for cycle in range(cycles)]
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"the model's settling run printed no {missing[0]}")
    modelled = [found[name] * 1e-12 for name in names]
    gaps = [abs(model - transistor) for model, transistor in zip(modelled, measured)]
    worst = max(range(cycles), key=gaps.__getitem__)
    say(f"model against transistors over {cycles} cycles: worst gap {gaps[worst] * 1e12:.1f} ps in cycle {worst} "
        f"(model {modelled[worst] * 1e12:.1f} ps, transistors {measured[worst] * 1e12:.1f} ps)")
    return 100 * gaps[worst] / START_ERROR


def output_figures(corner, data, window, word, suffix=""):
    """Frequency error of the tile clock over whole fractional patterns inside the window."""
    edges = rising(corner, data, "v(clk_out)")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    whole = waveform.whole_cycle_edges(edges, word)
    error = waveform.frequency_error_pct(waveform.mean_frequency(whole), word)
    say(f"W = {word:g}: {len(whole) - 1} output cycles, frequency error {error:+.4f}%")
    return {f"frequency_error{suffix}_pct": abs(error)}


def narrowest(corner, data, window):
    return waveform.min_pulse(*data["v(clk_out)"], corner.vdd / 2, *window) * 1e9


def duty_figures(t, v, level, start, stop, step=RING_PERIOD / 8):
    """Mean high and low times of the tile clock in phase steps, and high minus low in ps."""
    high, low = waveform.pulse_widths(t, v, level, start, stop)
    if not high.size or not low.size:
        fail("the tile clock gave no whole high and low time in the window")
    return {"duty_high_steps": high.mean() / step, "duty_low_steps": low.mean() / step,
            "duty_difference_ps": (high.mean() - low.mean()) * 1e12}


def supply_power(corner, data, window):
    total = 0.0
    for source in ("i(vvdda)", "i(vvddd)"):
        t, i = data[source]
        # Turn the sign, since a source that supplies the circuit reports a negative current.
        total += waveform.average_power(t, -i, corner.vdd, *window)
    return total * 1e3


def in_lock(corner, calibration, start, word):
    """Run the whole IP in lock at one word and measure its count, frequency and pulses.

    At W = 4 the run holds ten reference cycles, then steps the reference 200 ps later and ends
    after the next cycle's charge. At W = 5.25 it holds three reference cycles, which are nine whole
    fractional patterns.
    """
    name = f"in_lock_w{word:g}".replace(".", "p")
    stepped = word == 4
    cycles = WORD_CYCLES if stepped else FRACTION_CYCLES
    loop = Loop(corner, calibration, whole=True)
    loop.set_word(word)
    release_selector(loop, start["phase4"])

    # Lead the source by the receiver's delay, so that the detector sees the reference with the divider's edge.
    edges = [start["first"] - calibration["receiver_delay"] + cycle * REFERENCE_PERIOD for cycle in range(cycles + 3)]
    window = (edges[1], edges[1 + cycles])
    probes = [loop.net("fb"), loop.net("clk_c"), "v(clk_out)"]
    if stepped:
        # Step the reference 200 ps later at the window's last edge, and watch the next cycle's charge.
        step_cycle = 1 + cycles
        edges = [edge + (PHASE_STEP if cycle >= step_cycle else 0) for cycle, edge in enumerate(edges)]
        charge_window = (edges[step_cycle] - 2e-9, edges[step_cycle + 1] - 2e-9)
        stop = charge_window[1] + 0.5e-9
        probes += ["i(vvdda)", "i(vvddd)", *loop.filter_caps()]
    else:
        stop = window[1] + 2e-9
    say(f"{name}: whole IP at W = {word:g} from vctrl {start['vctrl']:.4f} V, selector released at {start['phase4'] * 1e9:.2f} ns")
    data = run_waveforms(corner, {name: (loop.body(reference(corner, edges), stop, start["vctrl"]), probes)}, loop.gigabytes())[name]

    ring_edges, fb_edges = rising(corner, data, probes[1]), rising(corner, data, probes[0])
    opening = ring_edges[(ring_edges >= window[0]) & (ring_edges <= window[0] + REFERENCE_PERIOD)]
    if len(opening) < 2:
        fail(f"{name} gave too few ring edges in the first reference cycle of its window")
    say(f"{name}: the ring runs {(waveform.mean_frequency(opening) / RING_FREQUENCY - 1) * 100:+.4f}% off 400 MHz "
        f"over the first reference cycle of the window")
    fb_edges = fb_edges[fb_edges >= window[0] - REFERENCE_PERIOD / 2]
    suffix = f"_w{word:g}".replace(".", "p")
    result = {"count_error": waveform.count_error(ring_edges, fb_edges, 8), "min_pulse_ns": narrowest(corner, data, window)}
    result |= output_figures(corner, data, window, word, suffix)
    if not stepped:
        return result
    result["power_mw"] = supply_power(corner, data, window)
    result |= duty_figures(*data["v(clk_out)"], corner.vdd / 2, *window)
    say(f"{name}: the tile clock is high for {result['duty_high_steps']:.3f} steps and low for "
        f"{result['duty_low_steps']:.3f} steps on average, {result['duty_difference_ps']:+.1f} ps apart")

    # Take the charge of the cycle before the step as the baseline of a loop in lock.
    def charge(window):
        return sum(waveform.net_charge(*data[name], *window) for name in loop.filter_caps())
    after = charge(charge_window)
    before = charge((charge_window[0] - REFERENCE_PERIOD, charge_window[0]))

    # Enter the step with its sign turned, since a later reference needs charge taken out of the filter.
    icp = calibration["icp"]
    result["correction_ratio"] = waveform.correction_ratio(after - before, icp, -PHASE_STEP)
    say(f"net charge {before * 1e15:.2f} fC in the cycle before the step and {after * 1e15:.2f} fC after it, "
        f"against {icp * PHASE_STEP * 1e15:.2f} fC")
    return result


def main():
    simulation.CRITICAL = True
    parser = argparse.ArgumentParser(description="Lock bench")
    parser.add_argument("--whole", action="store_true", help="run the whole IP for the full settling time")
    parser.add_argument("--step-cap", type=float, default=STEP_CAP, help="largest time step of the loop runs, in seconds")
    options = parser.parse_args()
    Loop.step_cap = options.step_cap
    corner = Corner()
    say(f"corner {corner.name}, {corner.vdd:g} V, loop runs capped at {Loop.step_cap * 1e12:g} ps steps")

    calibration, loads = calibrate(corner)
    if options.whole:
        result = settle_whole(corner, calibration, loads, corner.word)
    else:
        opening = first_edges(corner, Loop(corner, calibration, False, loads), "start0", calibration["preset"])

        # Settle from the opening run while the start runs trim vctrl, then run W = 4 and W = 5.25
        # from the trimmed start beside the settling run.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            settling = pool.submit(settle, corner, calibration, opening[0], loads)
            start = trim_start(corner, calibration, loads, opening)
            fractional = pool.submit(in_lock, corner, calibration, start, 5.25)
            whole = in_lock(corner, calibration, start, 4)
            settled_figures, fraction = settling.result(), fractional.result()
        result = settled_figures | whole | fraction
        result["count_error"] = max(whole["count_error"], fraction["count_error"])
        result["min_pulse_ns"] = min(whole["min_pulse_ns"], fraction["min_pulse_ns"])
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(timed(main))
