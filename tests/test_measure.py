import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LEVELS = measure.levels(0.4)


# ---- bisection ----

def run_bisection(trips, lo, hi, rounds):
    search = measure.Bisection(lo, hi)
    for _ in range(rounds):
        search.update((search.probe() > np.asarray(trips)).astype(int))
    return search


def test_bisection_finds_unequal_trips_in_both_orders():
    for trips in ([-0.0123, 0.0311], [0.0311, -0.0123]):
        search = run_bisection(trips, [-0.064, -0.064], [0.064, 0.064], 10)
        assert np.allclose(search.trip(), trips, atol=0.128 / 2 ** 10)
        assert not search.at_edge().any()


def test_bisection_sign_of_decision():
    # q = 1 above the trip: a trip at +10 mV must not be found at -10 mV (a swapped sign would)
    search = run_bisection([0.010], [-0.064], [0.064], 12)
    assert abs(search.trip()[0] - 0.010) < 1e-4


def test_bisection_flags_a_trip_outside_its_window():
    search = run_bisection([0.1, 0.0], [-0.064, -0.064], [0.064, 0.064], 8)
    assert list(search.at_edge()) == [True, False]


def test_bisection_refuses_garbled_decisions():
    search = measure.Bisection([0.0], [1.0])
    with pytest.raises(MeasureError):
        search.update([2])
    with pytest.raises(MeasureError):
        search.update([1, 0])
    with pytest.raises(MeasureError):
        measure.Bisection([1.0], [0.0])


def test_rounds_for():
    assert measure.rounds_for(0.128, 0.00025) == 9
    assert measure.rounds_for(0.016, 0.00025) == 6
    with pytest.raises(MeasureError):
        measure.rounds_for(0, 1)


# ---- codes ----

def test_levels():
    assert len(LEVELS) == 15
    assert LEVELS[0] == pytest.approx(-0.175) and LEVELS[7] == pytest.approx(0) and LEVELS[14] == pytest.approx(0.175)


def test_thermometer():
    assert measure.thermometer([1, 1, 1, 0, 0]) == 3
    assert measure.thermometer([0] * 15) == 0
    assert measure.thermometer([1] * 15) == 15
    assert measure.thermometer([1, 0, 1, 0, 0]) is None     # a bubble
    assert measure.thermometer([0, 0, 1, 1, 1]) is None     # reversed order is no code
    with pytest.raises(MeasureError):
        measure.thermometer([1, 2, 0])


def test_ideal_code():
    assert measure.ideal_code(0.0, LEVELS) == 7            # level 8 lies at 0: not below
    assert measure.ideal_code(0.001, LEVELS) == 8
    assert measure.ideal_code(-0.2, LEVELS) == 0
    assert measure.ideal_code(0.2, LEVELS) == 15
    assert measure.ideal_code(0.051, LEVELS) == 10


def word(code):
    return [1] * code + [0] * (15 - code)


def test_code_errors_counts_far_codes_and_bubbles():
    inputs = [0.051, 0.051, 0.051, 0.051]
    words = [word(10), word(11), word(12), [1] * 9 + [0, 1] + [0] * 4]
    count, bad = measure.code_errors(words, inputs, LEVELS)
    assert count == 2
    assert [b[0] for b in bad] == [2, 3]


def test_code_errors_refuses_mismatched_or_empty_input():
    with pytest.raises(MeasureError):
        measure.code_errors([word(3)], [0.0, 0.1], LEVELS)
    with pytest.raises(MeasureError):
        measure.code_errors([], [], LEVELS)


def test_aperture_fit_finds_a_known_delay():
    f, period, tau = 58.59375e6, 4e-9, 0.35e-9
    x = lambda t: 0.18 * math.sin(2 * math.pi * f * t)
    edges = 0.5e-9 + period * np.arange(64)
    words = [word(measure.ideal_code(x(e + tau), LEVELS)) for e in edges]
    found = measure.fit_aperture(words, x, edges, LEVELS, np.arange(0, 1.0001e-9, 5e-12))
    assert abs(found - tau) < 0.1e-9
    # an early sampler (a swapped edge) must not fit the same delay
    words = [word(measure.ideal_code(x(e - tau + 1e-9), LEVELS)) for e in edges]
    assert abs(measure.fit_aperture(words, x, edges, LEVELS, np.arange(0, 1.0001e-9, 5e-12)) - (1e-9 - tau)) < 0.1e-9


def test_aperture_fit_refuses_garbage():
    with pytest.raises(MeasureError):
        measure.fit_aperture([[1, 0, 1]] * 4, lambda t: 0, [0, 1, 2, 3], LEVELS, [0])


# ---- power ----

def test_average_power_known_answer():
    t = np.linspace(0, 8e-9, 801)
    i = -1e-3 * (1 + np.sin(2 * math.pi * t / 4e-9))      # 1 mA average drawn from the source
    assert measure.average_power(t, i, 1.8, 0, 8e-9) == pytest.approx(1.8e-3, rel=1e-3)
    assert measure.average_power(t, i, 1.8, 1e-9, 5e-9) == pytest.approx(1.8e-3, rel=1e-3)
    # ngspice's sign: a source that takes current in is no power delivered
    assert measure.average_power(t, -i, 1.8, 0, 8e-9) == pytest.approx(-1.8e-3, rel=1e-3)


def test_average_power_refuses_bad_windows():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.average_power(t, np.zeros(11), 1.8, 0, 2e-9)
    with pytest.raises(MeasureError):
        measure.average_power(t, np.zeros(10), 1.8, 0, 1e-9)


# ---- reading ngspice ----

def test_value_reads_the_last_one():
    text = "qv3                 =  1.790000e+00\nqv3 = 2.0e-03\n"
    assert measure.value(text, "qv3") == pytest.approx(2e-3)
    assert measure.value("V(T3) = 1.1250e+00", "v(t3)") == pytest.approx(1.125)


def test_value_missing_or_failed_raises():
    with pytest.raises(MeasureError):
        measure.value("qv1 = failed\n", "qv1")
    with pytest.raises(MeasureError):
        measure.value("", "qv1")


def test_vector():
    assert list(measure.vector("v = ( 1 2.5e-3 -3 )", "v")) == [1, 2.5e-3, -3]
    with pytest.raises(MeasureError):
        measure.vector("v = ( 1 x 3 )", "v")


def test_decisions():
    bits, unfinished = measure.decisions([1.79, 0.01, 1.6], 1.8)
    assert list(bits) == [1, 0, 1] and not unfinished.any()
    bits, unfinished = measure.decisions([0.95, 0.85, 0.3], 1.8)      # two between the levels
    assert list(bits) == [1, 0, 0] and list(unfinished) == [True, True, False]
    with pytest.raises(MeasureError):
        measure.decisions([], 1.8)
    with pytest.raises(MeasureError):
        measure.decisions([float("nan")], 1.8)


# ---- the final bisection: a window about step 4b, then the whole range where it ends at an edge ----

def fake_bus(trips):
    """Levels with known trips: the decision of lane k at probe p is 1 when p > trips[k]."""
    def decide(lanes, probe):
        return (np.asarray(probe) > np.asarray(trips)[np.asarray(lanes)]).astype(int)
    return decide


def test_windowed_trips_redo_a_trip_outside_the_window():
    # lane 0 lies 9 mV above the 4b trip, outside the +-6 mV window; lane 1 inside it
    for trips, centre in (([0.009, 0.001], [0.0, 0.0]), ([0.001, -0.009], [0.0, 0.0])):
        found, edge, redone = measure.windowed_trips(fake_bus(trips), centre, 0.006, [-0.064] * 2,
                                                     [0.064] * 2, 0.00025)
        assert np.allclose(found, trips, atol=0.00025)
        assert list(redone) == [abs(t) > 0.006 for t in trips]
        assert not edge.any()


def test_windowed_trips_flag_a_trip_beyond_the_whole_range():
    found, edge, redone = measure.windowed_trips(fake_bus([0.1]), [0.0], 0.006, [-0.064], [0.064], 0.00025)
    assert redone[0] and edge[0]
    assert found[0] > 0.063


def test_windowed_trips_refuse_garbled_decisions():
    with pytest.raises(measure.MeasureError):
        measure.windowed_trips(lambda lanes, probe: np.full(len(lanes), 2), [0.0], 0.006, [-0.064], [0.064], 0.00025)


def test_aperture_fit_takes_the_middle_of_a_tie():
    # a step input: every tau from 0.2 to 0.6 ns gives the same codes, so the middle, 0.4 ns, is taken
    x = lambda t: 0.1 if t >= 1.0e-9 else -0.1
    edges = np.array([0.4e-9, 0.8e-9, 1.6e-9, 2.0e-9])
    words = [word(measure.ideal_code(v, LEVELS)) for v in (-0.1, 0.1, 0.1, 0.1)]
    tau = measure.fit_aperture(words, x, edges, LEVELS, np.arange(0, 1.0001e-9, 10e-12))
    assert abs(tau - 0.4e-9) < 0.02e-9


def test_aperture_fit_at_the_grid_edge_fails():
    # a sampler 0.1 ns before the edge: found on a grid from -0.5 ns, refused on one that starts at 0
    f, period = 58.59375e6, 4e-9
    x = lambda t: 0.18 * math.sin(2 * math.pi * f * t)
    edges = 0.5e-9 + period * np.arange(64)
    words = [word(measure.ideal_code(x(e - 0.1e-9), LEVELS)) for e in edges]
    assert abs(measure.fit_aperture(words, x, edges, LEVELS, np.arange(-0.5e-9, 1.0001e-9, 5e-12)) + 0.1e-9) < 0.1e-9
    with pytest.raises(MeasureError):
        measure.fit_aperture(words, x, edges, LEVELS, np.arange(0, 1.0001e-9, 5e-12))
    with pytest.raises(MeasureError):
        measure.fit_aperture(words, x, edges, LEVELS, np.arange(-1e-9, -0.3e-9, 5e-12))
