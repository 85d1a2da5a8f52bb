"""Droop bench measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import droop  # noqa: E402

STEP = droop.STEP


def node(index):
    return droop.phase_time(index)


# Comparator delays

def dip(crossing, core, trip, stretch):
    return {"crossing": crossing, "stretch": stretch, "trips": {core: trip}}


def test_comparator_known_answer():
    # Core c samples on phase 0 at node(16); the dip crossed 0.1 ns before it
    sample = node(16)
    found = droop.comparator_delays([dip(sample - 0.1, "c", sample + 0.3, sample + 0.45),
                                     dip(node(18) - 0.5, "a", node(18) + 0.3, node(18) + 0.40)])
    print("droop test: comparator delays", found)
    assert found["decision"] == pytest.approx(0.45)
    assert found["decision_spread"] == pytest.approx(0.05)
    assert found["aperture_high"] == pytest.approx(0.1)
    assert found["aperture_low"] == pytest.approx(0.5 - 2 * STEP)


def test_comparator_order_does_not_matter():
    first = dip(node(16) - 0.1, "c", node(16) + 0.3, node(16) + 0.45)
    second = dip(node(18) - 0.5, "a", node(18) + 0.3, node(18) + 0.40)
    assert droop.comparator_delays([first, second]) == droop.comparator_delays([second, first])


def test_comparator_earliest_core_counts():
    # Core d on phase 4 trips first; core b on phase 6 trips a sample later
    sample = node(20)
    found = droop.comparator_delays([
        {"crossing": sample - 0.2, "stretch": sample + 0.5, "trips": {"b": node(22) + 0.3, "d": sample + 0.3}},
        dip(node(26) - 0.3, "a", node(26) + 0.3, node(26) + 0.5)])
    assert found["decision"] == pytest.approx(0.5)
    assert found["aperture_high"] == pytest.approx(0.2)


@pytest.mark.parametrize("dips", [
    [],
    [dip(node(16) - 0.1, "c", node(16) + 0.3, node(16) + 0.45)],
    # a trip from a sample long before the crossing
    [dip(node(16) + 1.0, "c", node(16) + 0.3, node(16) + 0.45), dip(node(18) - 0.1, "a", node(18) + 0.3, node(18) + 0.4)],
    # a stretch before its sample
    [dip(node(16) - 0.1, "c", node(16) + 0.3, node(16) - 0.2), dip(node(18) - 0.1, "a", node(18) + 0.3, node(18) + 0.4)],
    # no core tripped
    [{"crossing": node(16), "stretch": node(16) + 0.5, "trips": {}}, dip(node(18) - 0.1, "a", node(18) + 0.3, node(18) + 0.4)],
])
def test_comparator_bad_dips_fail(dips):
    with pytest.raises(droop.BenchError):
        droop.comparator_delays(dips)


# Output edges

def test_edge_nodes_and_clock_to_pulse():
    positions = np.array([32, 36, 40, 45, 49, 53])
    delays = np.array([0.4, 0.5, 0.4, 0.5, 0.4, 0.5])
    edges = node(positions) + delays
    nodes = droop.edge_nodes(edges)
    print("droop test: nodes", nodes)
    assert np.allclose(nodes, node(positions))
    rising = np.array([True, False] * 3)
    assert droop.clock_to_pulse(edges, nodes, rising) == pytest.approx((0.4, 0.5))
    assert droop.clock_to_pulse(edges, nodes, ~rising) == pytest.approx((0.5, 0.4))


@pytest.mark.parametrize("positions", [[32, 36, 40], [32, 36, 38, 42]])
def test_edge_nodes_bad_sequence_fails(positions):
    with pytest.raises(droop.BenchError):
        droop.edge_nodes(node(np.array(positions)) + 0.4)


def test_clock_to_pulse_spread_fails():
    positions = np.array([32, 36, 40, 44, 48, 52])
    edges = node(positions) + np.array([0.4, 0.5, 0.4, 0.5, 0.6, 0.5])
    with pytest.raises(droop.BenchError):
        droop.clock_to_pulse(edges, node(positions), np.array([True, False] * 3))


# Resolution

def test_resolution_known_answer():
    # W = 4, depth 1: a stretch 0.2 ns before the node at 40 steps is taken there, and one 0.1 ns
    # after the node at 53 steps is taken by the edge at 57
    positions = [32, 36, 40, 45, 49, 53, 57, 62, 66]
    rises = [node(40) - 0.2, node(53) + 0.1]
    bounds = droop.resolution_bounds(node(np.array(positions)), 4, rises, 1)
    print("droop test: bounds", bounds)
    assert bounds[0] == pytest.approx([node(36) - rises[0], node(40) - rises[0]])
    assert bounds[1] == pytest.approx([node(53) - rises[1], node(57) - rises[1]])
    assert droop.resolution_value(*bounds[0]) == pytest.approx(0.5 * (-1.25 + 0.2 + 0.2))


def test_resolution_disagreeing_tests_take_the_later_bound():
    assert droop.resolution_value(0.3, 0.1) == 0.3
    assert droop.resolution_value(0.1, 0.3) == pytest.approx(0.2)


@pytest.mark.parametrize("positions, rises", [
    ([32, 36, 40, 44, 48], [node(40)]),                     # no slip
    ([32, 36, 40, 45, 49, 53], [node(36), node(44)]),       # one slip, two tests
    ([32, 37, 41, 45, 49], [node(30)]),                     # taken by the first edge
    ([32, 36, 40, 47, 51], [node(38)]),                     # a slip of the wrong size
])
def test_resolution_bad_tests_fail(positions, rises):
    with pytest.raises(droop.BenchError):
        droop.resolution_bounds(node(np.array(positions)), 4, rises, 1)


# Dips

def test_average_sag():
    # 100 mV held for 10 ns against a 1 us average
    sag = droop.average_sag([(0.0, 100.0), (10.0, 100.0)], 10.0)
    assert sag == pytest.approx(100 * (1 - math.exp(-0.01)), rel=1e-3)


def test_main_dip_crosses_on_time():
    points, release = droop.main_dip(30.0)
    drop = np.interp(30.0, [p[0] for p in points], [p[1] for p in points])
    assert drop == pytest.approx(50.0)
    assert points[1][1] == 100.0
    assert points[1][0] - points[0][0] == pytest.approx(10.0)
    assert release > points[1][0] + 5.0


def test_corrected_dip_starts_earlier():
    points, _ = droop.main_dip(30.0)
    shifted = droop.corrected(points, 30.0)
    assert all(new[0] < old[0] for new, old in zip(shifted, points))
    assert points[0][0] - shifted[0][0] < 0.05


def test_threshold_crossing_scaled_to_average():
    t = np.linspace(0, 20, 2001)
    vtile = 1.8 - np.clip(t - 5, 0, None) * 0.01
    vavg = np.full_like(t, 1.8 * 0.909)
    crossed = droop.threshold_crossings({"vtile": (t, vtile), "vavg": (t, vavg)})
    assert crossed == pytest.approx([10.0], abs=1e-6)


# Bench inputs

@pytest.mark.parametrize("text", ["5.25", "abc", "8", ""])
def test_bad_word_fails(text):
    with pytest.raises(droop.BenchError):
        droop.parse_word(text)


def test_missing_environment_fails():
    with pytest.raises(droop.BenchError):
        droop.Corner({"SIGNOFF_DIR": "/tmp"})


def test_even_plan_crossing():
    plan = droop.Plan(0, 0.4, node(32), 6.0, {"decision": 0.4, "aperture": 0.05, "resolution": {0: 0.1, 1: 0.1}})
    assert plan.crossing == pytest.approx(node(32 + 4 * 6) + 0.4)
    assert plan.depth == [(0.0, 2)]
    assert not plan.loads


def test_odd_plan_slips_an_odd_number():
    plan = droop.Plan(1, 0.4, node(32), 4.0, {"decision": 0.4, "aperture": 0.05, "resolution": {0: 0.1, 1: 0.1}})
    print("droop test: lead-in slips", plan.lead_slips)
    assert plan.lead_slips % 2 == 1
    assert droop.phase_index(plan.crossing - 0.4) % 2 == 1
    assert plan.depth[0] == (0.0, 1) and plan.depth[-1][1] == 2
    assert plan.loads and plan.loads[0] + droop.LOAD_WIDTH + 4 * 4.0 * STEP < plan.crossing


def test_stretch_tests_sit_on_the_sample_grid():
    # W = 4 from node(32): each test rises its offset before an edge, after the last one fell
    tests = droop.stretch_tests(node(32), 4.0, [4, 5, 6], 0.5)
    print("droop test: stretch tests", tests)
    assert len(tests) == 3
    for (rise, fall), steps in zip(tests, [4, 5, 6]):
        assert fall - rise == pytest.approx(5 * STEP)
        offset = steps * STEP - 0.5
        assert droop.phase_index(rise + offset) == pytest.approx((rise + offset - node(0)) / STEP, abs=1e-9)
    for (_, fall), (rise, _) in zip(tests, tests[1:]):
        assert rise > fall
    # each test moves the edges on by one step, so the next one sits on the other parity
    parities = [droop.phase_index(rise + steps * STEP - 0.5) % 2 for (rise, _), steps in zip(tests, [4, 5, 6])]
    assert parities == [0, 1, 0]


def test_resolution_skips_a_test_no_edge_took():
    # The second request is taken by no edge; the first and third still bound both parities
    positions = [32, 36, 40, 45, 49, 53, 57, 61, 66, 70]
    rises = [node(40) - 0.2, node(49) - 0.1, node(61) - 0.3]
    bounds = droop.resolution_bounds(node(np.array(positions)), 4, rises, 1)
    assert bounds[0] == pytest.approx([node(36) - rises[0], node(40) - rises[0]])
    assert bounds[1] == pytest.approx([node(57) - rises[2], node(61) - rises[2]])


def test_resolution_late_take_stays_with_its_test():
    # Edge 56 takes the first request 1.6 ns after it rose, under a nanosecond before the second rose
    positions = [32, 36, 40, 44, 48, 52, 56, 61, 65, 70, 74]
    rises = [node(56) - 1.6, node(56) + 0.9]
    bounds = droop.resolution_bounds(node(np.array(positions)), 4, rises, 1)
    print("droop test: late take bounds", bounds)
    assert bounds[0] == pytest.approx([node(52) - rises[0], node(56) - rises[0]])
    assert bounds[1] == pytest.approx([node(61) - rises[1], node(65) - rises[1]])


def test_resolution_slip_before_any_request_fails():
    with pytest.raises(droop.BenchError):
        droop.resolution_bounds(node(np.array([32, 37, 41, 45, 49])), 4, [node(45)], 1)
