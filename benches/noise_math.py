"""Noise arithmetic"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


# Input checks

def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not a number: {value!r}") from err
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value:g}")
    return value


def _vector(values, name, minimum=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} holds a value that is not a number") from err
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values in one row")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _spectrum(frequency, density, name):
    frequency = _vector(frequency, f"{name} frequency", 2)
    density = _vector(density, name, 2)
    if density.shape != frequency.shape:
        raise ValueError(f"{name} has {density.size} values for {frequency.size} frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{name} needs positive, increasing frequencies")
    if np.any(density < 0):
        raise ValueError(f"{name} holds a negative density")
    return frequency, density


# Loop transfer, as the model's sampled third-order loop

def loop_values(icp, kvco, r1, c1, c2, period=20e-9, divide=8):
    """The loop parameters in SI units (A, Hz/V, ohm, F, s), each checked."""
    return {"icp": _positive(icp, "icp"), "kvco": _positive(kvco, "kvco"), "r1": _positive(r1, "r1"),
            "c1": _positive(c1, "c1"), "c2": _positive(c2, "c2"), "period": _positive(period, "period"),
            "divide": _positive(divide, "divide")}


def open_loop(loop, frequency):
    """Sampled open loop from reference phase to divider phase at the offset frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    tau_z = loop["r1"] * loop["c1"]
    tau_p = loop["r1"] * loop["c1"] * loop["c2"] / (loop["c1"] + loop["c2"])
    a = math.exp(-loop["period"] / tau_p)
    gain = loop["icp"] * loop["kvco"] * loop["period"] / loop["divide"] / (loop["c1"] + loop["c2"])
    delay = np.exp(-2j * np.pi * frequency * loop["period"])
    ramp = loop["period"] * delay / (1 - delay) ** 2
    pole = delay / (1 - delay) - a * delay / (1 - a * delay)
    return gain * (ramp + (tau_z - tau_p) * pole)


def closed_loop(loop, frequency):
    """Closed loop H, reference phase to divider phase."""
    opened = open_loop(loop, frequency)
    return opened / (1 + opened)


# Impulse sensitivity

def phase_shifts(reference, kicked, kick_times, period, before=1.0, after=(3.0, 4.0)):
    """Time advance of the ring after each kick, against the unkicked run.

    reference and kicked hold, node by node, the mid-level crossings of each run (both edges). The
    advance of one kick is the mean difference of the crossings from after[0] to after[1] periods
    after it, less that of the crossings in the period before it.
    """
    period = _positive(period, "period")
    if len(reference) != len(kicked) or not len(reference):
        raise ValueError("the runs need crossings of the same nodes")
    times, differences = [], []
    for node, (ours, theirs) in enumerate(zip(reference, kicked)):
        ours = _vector(ours, f"reference crossings of node {node}", 2)
        theirs = _vector(theirs, f"kicked crossings of node {node}", 2)
        count = min(ours.size, theirs.size)
        gap = ours[:count] - theirs[:count]
        if np.any(np.abs(gap) > period / 4):
            raise ValueError(f"node {node} lost or gained a crossing in the kicked run")
        times.append(ours[:count])
        differences.append(gap)
    times, differences = np.concatenate(times), np.concatenate(differences)
    shifts = []
    for kick in _vector(kick_times, "kick times"):
        early = (times > kick - before * period) & (times < kick)
        late = (times > kick + after[0] * period) & (times < kick + after[1] * period)
        if not early.any() or not late.any():
            raise ValueError(f"the kick at {kick * 1e9:.3f} ns has no crossings before or after it")
        shifts.append(differences[late].mean() - differences[early].mean())
    return np.array(shifts)


def kick_phases(rising, kick_times, period):
    """Phase of each kick in cycles (0 to 1) after its node's last rising crossing in the kicked run."""
    period = _positive(period, "period")
    phases = []
    for edges, kick in zip(rising, _vector(kick_times, "kick times")):
        edges = _vector(edges, "rising crossings")
        earlier = edges[edges <= kick]
        if not earlier.size:
            raise ValueError(f"the kick at {kick * 1e9:.3f} ns comes before its node's first rising crossing")
        phases.append(((kick - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def sensitivity(shifts, charges, period):
    """Phase advance per unit charge in rad/C, Gamma/q_max, from time advances and kick charges."""
    shifts = _vector(shifts, "shifts")
    charges = _vector(charges, "charges")
    if shifts.shape != charges.shape:
        raise ValueError("every shift needs its kick's charge")
    if np.any(charges == 0):
        raise ValueError("a kick of zero charge gives no sensitivity")
    return 2 * np.pi * shifts / _positive(period, "period") / charges


def fourier_fit(phases, values, harmonics=6):
    """Coefficients [dc, cos 1, sin 1, ...] of a least-squares periodic fit in phase cycles."""
    phases = _vector(phases, "phases")
    values = _vector(values, "values")
    if phases.shape != values.shape:
        raise ValueError("every value needs its phase")
    if phases.size < 2 * harmonics + 1:
        raise ValueError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * m * phases), np.sin(2 * np.pi * m * phases)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full(phases.shape, coefficients[0], dtype=float)
    for m in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * m - 1] * np.cos(2 * np.pi * m * phases) + coefficients[2 * m] * np.sin(2 * np.pi * m * phases)
    return value


def fourier_dc_rms(coefficients):
    """Mean and rms over a cycle of a Fourier fit."""
    coefficients = _vector(coefficients, "coefficients")
    return float(coefficients[0]), float(math.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2))


# Ring phase noise from the impulse sensitivity (Hajimiri and Lee)

def _samples(weights, densities, frequency):
    weights = _vector(weights, "weights")
    frequency = _vector(frequency, "frequency")
    densities = np.asarray(densities, dtype=float)
    if densities.shape != (weights.size, frequency.size):
        raise ValueError("densities need one row a sample and one column an offset")
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise ValueError("densities must be finite and not negative")
    if np.any(frequency <= 0):
        raise ValueError("offsets must be positive")
    return weights, densities, frequency


def white_phase_noise(weights, densities, frequency):
    """S_phi of a white source, rad^2/Hz: the cycle's mean of (Gamma/q_max)^2 i_n^2/df, over (2 pi f)^2.

    weights are Gamma/q_max (rad/C) at samples spread evenly over the cycle, and densities holds
    the one-sided current density (A^2/Hz) of each sample at each offset, so the mean is the
    cyclostationary Gamma_rms^2 i_n^2 of one node.
    """
    weights, densities, frequency = _samples(weights, densities, frequency)
    return np.mean(weights[:, None] ** 2 * densities, axis=0) / (2 * np.pi * frequency) ** 2


def slow_phase_noise(weights, densities, frequency):
    """S_phi of a slow (flicker) source, rad^2/Hz: the source stays put over a cycle, so its kicks add.

    The effective sensitivity is the cycle's mean of Gamma/q_max times the noise amplitude, which
    is Gamma_dc when the amplitude does not change over the cycle.
    """
    weights, densities, frequency = _samples(weights, densities, frequency)
    amplitude = np.mean(weights[:, None] * np.sqrt(densities), axis=0)
    return amplitude ** 2 / (2 * np.pi * frequency) ** 2


def dbc(phase_density):
    """L(f) in dBc/Hz from S_phi in rad^2/Hz."""
    phase_density = np.asarray(phase_density, dtype=float)
    if np.any(phase_density <= 0):
        raise ValueError("a phase noise density must be positive")
    return 10 * np.log10(phase_density / 2)


# Sources outside the ring

def pump_time_density(white, flicker, on_time, current, period):
    """Timing density at the detector input, s^2/Hz, from the pump's output current densities (A^2/Hz).

    The pump reaches vctrl only while both switches are on for on_time each period. White noise
    then carries a charge of variance white*on_time/2 a cycle, a sequence whose one-sided density
    is white*on_time*period/current^2; slow noise stays put over the pulse and moves the charge by
    its value times on_time.
    """
    on_time, current, period = (_positive(x, name) for x, name in ((on_time, "on time"), (current, "pump current"), (period, "period")))
    if on_time >= period:
        raise ValueError("the pump's on time must be shorter than the period")
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    return white * on_time * period / current ** 2 + flicker * (on_time / current) ** 2


def edge_time_density(white, flicker, window, current, edge_rate):
    """Timing density, s^2/Hz, of an edge set by a node's current over its transition.

    A node's noise current (white and flicker densities, A^2/Hz) moves the node's mid-level
    crossing by its charge over window, divided by the net charging current. White noise gives
    each edge a variance of white*window/(2 current^2), a sequence at edge_rate whose one-sided
    density is twice that over edge_rate; slow noise moves the edge by its value times window over
    the current.
    """
    window, current, edge_rate = (_positive(x, name) for x, name in ((window, "window"), (current, "current"), (edge_rate, "edge rate")))
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    return white * window / current ** 2 / edge_rate + flicker * (window / current) ** 2


def time_to_phase(time_density, carrier):
    """S_phi, rad^2/Hz, at the carrier from a timing density in s^2/Hz."""
    return (2 * np.pi * _positive(carrier, "carrier")) ** 2 * np.asarray(time_density, dtype=float)


def control_to_phase(voltage_density, kvco, frequency):
    """S_phi, rad^2/Hz, of the ring from a voltage density on its control (V^2/Hz) through its gain (Hz/V)."""
    frequency = _vector(frequency, "frequency")
    return _positive(kvco, "kvco") ** 2 * np.asarray(voltage_density, dtype=float) / frequency ** 2


# Integration

def resample(frequency, density, grid):
    """A density on a new frequency grid, interpolated in log-log, zero where it is zero."""
    frequency, density = _spectrum(frequency, density, "density")
    grid = _vector(grid, "grid")
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the grid {grid[0]:g} to {grid[-1]:g} Hz leaves the density's {frequency[0]:g} to {frequency[-1]:g} Hz")
    positive = density > 0
    if not positive.any():
        return np.zeros_like(grid)
    floor = density[positive].min() * 1e-30
    return 10 ** np.interp(np.log10(grid), np.log10(frequency), np.log10(np.maximum(density, floor)))


def offset_grid(low, high, points=2001):
    low, high = _positive(low, "low offset"), _positive(high, "high offset")
    if high <= low:
        raise ValueError("the high offset must be above the low one")
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(frequency, density, low, high, points=4001):
    """Integral of a density from low to high, on a log grid with the density interpolated in log-log."""
    grid = offset_grid(low, high, points)
    values = resample(frequency, density, grid)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def phase_jitter(frequency, phase_density, low, high, carrier):
    """Rms time jitter in s from S_phi in rad^2/Hz."""
    return math.sqrt(integrate(frequency, phase_density, low, high)) / (2 * np.pi * _positive(carrier, "carrier"))


def figure_of_merit(jitter_s, power_w):
    """10 log10((jitter/1 s)^2 (power/1 mW)), dB."""
    return 10 * math.log10(_positive(jitter_s, "jitter") ** 2 * _positive(power_w, "power") / 1e-3)
