"""Noise bench arithmetic"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import noise_math  # noqa: E402

PERIOD = 2.5e-9
CARRIER = 400e6
LOOP = noise_math.loop_values(16.9e-6, 282.8e6, 15e3, 80.2e-12, 2.1e-12)


def ring_edges(cycles=40, advance=None):
    """Both mid-level crossings of eight ring nodes in phase order, all moved by advance(t) after t."""
    nodes = []
    for node in range(8):
        rising = node * PERIOD / 8 + np.arange(cycles) * PERIOD
        edges = np.sort(np.concatenate([rising, rising + PERIOD / 2]))
        if advance is not None:
            edges = edges - np.array([advance(t) for t in edges])
        nodes.append(edges)
    return nodes


def steps(*kicks):
    """An advance that grows by each kick's shift after its time."""
    return lambda t: sum(shift for moment, shift in kicks if t > moment + 50e-12)


# Integration

def test_white_floor_gives_known_jitter():
    frequency = np.logspace(3, 9, 13)
    expected = math.sqrt(2 * 1e-12 * (25e6 - 1e4)) / (2 * math.pi * CARRIER)
    # L(f) is half of S_phi
    found = noise_math.phase_jitter(frequency, np.full(13, 2 * 10 ** (-120 / 10)), 1e4, 25e6, CARRIER)
    print(f"-120 dBc/Hz from 10 kHz to 25 MHz at 400 MHz: {found * 1e15:.2f} fs, expected {expected * 1e15:.2f} fs")
    assert found == pytest.approx(expected, rel=1e-6)


def test_twice_the_power_gives_root_two_the_jitter():
    frequency = np.logspace(3, 9, 25)
    density = 1e-10 / frequency ** 2 + 1e-15
    single = noise_math.phase_jitter(frequency, density, 1e4, 25e6, CARRIER)
    double = noise_math.phase_jitter(frequency, 2 * density, 1e4, 25e6, CARRIER)
    print(f"{single * 1e12:.4f} ps, then {double * 1e12:.4f} ps with twice the power")
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_one_over_f_squared_integrates_in_closed_form():
    frequency = np.logspace(3, 9, 7)
    density = 1e-4 / frequency ** 2
    found = noise_math.phase_jitter(frequency, density, 1e4, 25e6, CARRIER)
    expected = math.sqrt(1e-4 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * CARRIER)
    print(f"1/f^2 phase noise: {found * 1e12:.4f} ps against {expected * 1e12:.4f} ps")
    assert found == pytest.approx(expected, rel=1e-4)


def test_figure_of_merit_known_value():
    print("1 ps at 1 mW is -240 dB, 15 ps at 4 mW about -210.5 dB")
    assert noise_math.figure_of_merit(1e-12, 1e-3) == pytest.approx(-240.0)
    assert noise_math.figure_of_merit(15e-12, 4e-3) == pytest.approx(20 * math.log10(15e-12) + 10 * math.log10(4))


# Impulse sensitivity

def test_shift_read_against_the_reference():
    kicks = [(10.2e-9, 3e-12), (22.7e-9, -1.5e-12)]
    shifts = noise_math.phase_shifts(ring_edges(), ring_edges(advance=steps(*kicks)), [10.2e-9, 22.7e-9], PERIOD)
    print(f"shifts {shifts * 1e12} ps")
    assert shifts == pytest.approx([3e-12, -1.5e-12], abs=1e-18)


def test_doubling_the_kick_doubles_the_shift():
    single = noise_math.phase_shifts(ring_edges(), ring_edges(advance=steps((10.2e-9, 2e-12))), [10.2e-9], PERIOD)
    double = noise_math.phase_shifts(ring_edges(), ring_edges(advance=steps((10.2e-9, 4e-12))), [10.2e-9], PERIOD)
    print(f"{single[0] * 1e12:.3f} ps, then {double[0] * 1e12:.3f} ps for twice the charge")
    assert double[0] == pytest.approx(2 * single[0])
    assert noise_math.sensitivity(double, [2e-15], PERIOD) == pytest.approx(noise_math.sensitivity(single, [1e-15], PERIOD))


def test_sensitivity_in_radians_per_coulomb():
    # A tenth of a period for 1 fC is 0.2 pi rad.
    assert noise_math.sensitivity([PERIOD / 10], [1e-15], PERIOD)[0] == pytest.approx(0.2 * math.pi / 1e-15)


def test_kick_on_a_falling_node_gives_the_opposite_shift():
    # The same positive charge speeds a rising node and slows a falling one.
    rising_kick, falling_kick = 10.0e-9 + 0.2 * PERIOD, 20.0e-9 + 0.7 * PERIOD
    edges = ring_edges(advance=steps((rising_kick, 2e-12), (falling_kick, -2e-12)))
    shifts = noise_math.phase_shifts(ring_edges(), edges, [rising_kick, falling_kick], PERIOD)
    phases = noise_math.kick_phases([edges[0][::2], edges[0][::2]], [rising_kick, falling_kick], PERIOD)
    values = noise_math.sensitivity(shifts, [1e-15, 1e-15], PERIOD)
    print(f"phases {phases}, sensitivities {values} rad/C")
    assert phases == pytest.approx([0.2, 0.7], abs=1e-3)
    assert values[0] > 0 > values[1]
    assert values[0] == pytest.approx(-values[1])


def test_opposite_halves_cancel_the_flicker():
    phases = np.arange(32) / 32
    gamma = np.sin(2 * np.pi * phases) * 1e13
    coefficients = noise_math.fourier_fit(phases, gamma, 4)
    dc, rms = noise_math.fourier_dc_rms(coefficients)
    frequency = np.array([1e4, 1e6])
    flicker = noise_math.slow_phase_noise(gamma, np.full((32, 2), 1e-22), frequency)
    white = noise_math.white_phase_noise(gamma, np.full((32, 2), 1e-22), frequency)
    print(f"dc {dc:.3g}, rms {rms:.3g} rad/C, flicker {flicker}, white {white} rad^2/Hz")
    assert abs(dc) < 1e-3 * rms
    assert rms == pytest.approx(1e13 / math.sqrt(2), rel=1e-9)
    assert np.all(flicker < 1e-12 * white)


def test_hajimiri_white_and_flicker():
    # Gamma_rms^2 i^2/(2 q^2 w^2) for white noise, Gamma_dc^2 in its place for flicker.
    q_max, gamma = 100e-15, 0.5 + np.sin(2 * np.pi * np.arange(32) / 32)
    frequency = np.array([1e6])
    white = noise_math.white_phase_noise(gamma / q_max, np.full((32, 1), 4e-24), frequency)
    slow = noise_math.slow_phase_noise(gamma / q_max, np.full((32, 1), 4e-24), frequency)
    expected = 10 * math.log10(np.mean(gamma ** 2) * 4e-24 / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2))
    print(f"white {noise_math.dbc(white)[0]:.2f} dBc/Hz against {expected:.2f}")
    assert noise_math.dbc(white)[0] == pytest.approx(expected)
    assert slow[0] / white[0] == pytest.approx(0.25 / np.mean(gamma ** 2))


def test_fit_follows_a_smooth_sensitivity():
    phases = (np.arange(32) * 11 + 28) % 32 / 32
    values = 3e12 * np.cos(2 * np.pi * phases) - 1e12 * np.sin(4 * np.pi * phases) - 4e11
    coefficients = noise_math.fourier_fit(phases, values, 6)
    assert noise_math.fourier_value(coefficients, [0.0, 0.25]) == pytest.approx([2.6e12, -4e11])


# Other sources

def test_pump_and_edge_timing():
    # 348 ps of 5 pA/rtHz white noise on 17 uA each 20 ns: (5e-12)^2 348e-12 20e-9 / (17e-6)^2
    white = noise_math.pump_time_density(25e-24, 0, 348e-12, 17e-6, 20e-9)
    assert white == pytest.approx(25e-24 * 348e-12 * 20e-9 / 17e-6 ** 2)
    assert noise_math.pump_time_density(0, 1e-20, 348e-12, 17e-6, 20e-9) == pytest.approx(1e-20 * (348e-12 / 17e-6) ** 2)
    edge = noise_math.edge_time_density(1e-23, 0, 50e-12, 100e-6, 400e6)
    assert edge == pytest.approx(1e-23 * 50e-12 / 100e-6 ** 2 / 400e6)
    assert noise_math.control_to_phase(1e-16, 300e6, np.array([1e6]))[0] == pytest.approx(9e-12)


def test_closed_loop_passes_low_and_stops_high():
    gain = np.abs(noise_math.closed_loop(LOOP, [1e3, 1e7]))
    print(f"|H| {gain}")
    assert gain[0] == pytest.approx(1, abs=1e-3)
    assert gain[1] < 0.1


def test_closed_loop_agrees_with_the_model(built_model):
    frequencies = [1e4, 3e5, 1e6, 2e6, 7e6, 2.4e7]
    run = subprocess.run([str(built_model), "transfer", *(str(LOOP[name]) for name in ("icp", "kvco", "r1", "c1", "c2")),
                          *map(str, frequencies)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout)}
    ours = noise_math.closed_loop(LOOP, frequencies)
    for index, frequency in enumerate(frequencies):
        theirs = complex(found[f"h_real_{index}"], found[f"h_imag_{index}"])
        print(f"{frequency:8.3g} Hz: model {theirs:.6f}, bench {ours[index]:.6f}")
        assert abs(theirs - ours[index]) < 1e-9 * max(1, abs(theirs))


@pytest.mark.parametrize("arguments", [("transfer", "1e-5", "3e8", "15e3", "8e-11"), ("transfer", "1e-5", "3e8", "15e3", "8e-11", "2e-12", "-1e6"),
                                       ("transfer", "1e-5", "3e8", "15e3", "8e-11", "2e-12", "1 MHz")])
def test_model_transfer_refuses_bad_input(built_model, arguments):
    run = subprocess.run([str(built_model), *arguments], capture_output=True, text=True, timeout=60)
    print(" ".join(arguments), "->", run.returncode, run.stderr.strip().splitlines()[0])
    assert run.returncode != 0


# Missing or garbled input

@pytest.mark.parametrize("call", [
    lambda: noise_math.phase_jitter([1e3, 1e9], [1e-12, float("nan")], 1e4, 25e6, CARRIER),
    lambda: noise_math.phase_jitter([1e3, 1e9], [1e-12], 1e4, 25e6, CARRIER),
    lambda: noise_math.phase_jitter([1e5, 1e9], [1e-12, 1e-13], 1e4, 25e6, CARRIER),
    lambda: noise_math.white_phase_noise([1e13, 2e13], [[1e-22], [-1e-22]], [1e6]),
    lambda: noise_math.slow_phase_noise([1e13, 2e13], [[1e-22, 1e-22]], [1e4, 1e6]),
    lambda: noise_math.phase_jitter([1e3, 1e9], [1e-12, -1e-12], 1e4, 25e6, CARRIER),
    lambda: noise_math.sensitivity([1e-12], [0.0], PERIOD),
    lambda: noise_math.sensitivity([1e-12, 2e-12], [1e-15], PERIOD),
    lambda: noise_math.fourier_fit([0.1, 0.2], [1.0, 2.0], 6),
    lambda: noise_math.loop_values(16.9e-6, "fast", 15e3, 80e-12, 2e-12),
    lambda: noise_math.figure_of_merit(0, 1e-3),
    lambda: noise_math.phase_shifts(ring_edges(), ring_edges(cycles=4), [9e-9], PERIOD),
    lambda: noise_math.phase_shifts(ring_edges(), [edges[1:] for edges in ring_edges()], [10e-9], PERIOD),
    lambda: noise_math.kick_phases([[5e-9]], [1e-9], PERIOD),
], ids=["nan", "short", "outside the band", "negative current density", "one sample short", "negative density", "zero charge", "charges missing", "too few kicks",
        "text", "zero jitter", "kick past the run", "lost crossing", "kick before the first edge"])
def test_bad_input_fails(call):
    with pytest.raises(ValueError) as raised:
        call()
    print(raised.value)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nVariables:\n\t0\tfrequency\tfrequency\nBinary:\n" + b"\0" * 7)
    with pytest.raises(SystemExit) as raised:
        noise.read_raw(path)
    print(raised.value)
    with pytest.raises(SystemExit):
        noise.read_raw(tmp_path / "missing.raw")


def test_device_contributions_are_grouped_and_checked():
    ones = np.ones(3)
    vectors = {"frequency": np.array([1e3, 1e6, 1e9]),
               "onoise.m.xring.x1.xsp.msky130_fd_pr__pfet_01v8_lvt.id": 3 * ones,
               "onoise.m.xring.x1.xsp.msky130_fd_pr__pfet_01v8_lvt.1overf": 4 * ones,
               "onoise_r.xfilter.xr1.rbody_thermal": 12 * ones,
               "onoise_rc_thermal": 0 * ones,
               "onoise_spectrum": 13 * ones}
    found = noise.device_densities(vectors)
    print({path: (white[0], flicker[0]) for path, (white, flicker) in found.items()})
    assert found["xring.x1.xsp"][0] == pytest.approx(9 * ones)
    assert found["xring.x1.xsp"][1] == pytest.approx(16 * ones)
    assert found["xfilter.xr1"][0] == pytest.approx(144 * ones)
    vectors["onoise_spectrum"] = 14 * ones
    with pytest.raises(SystemExit):
        noise.device_densities(vectors)
    with pytest.raises(SystemExit):
        noise.device_densities({"frequency": ones, "onoise_spectrum": ones})
