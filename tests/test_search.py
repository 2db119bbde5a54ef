import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import search  # noqa: E402
from model.search import DN, DP, SearchError  # noqa: E402

MV = 1e-3


# ---- the search and its last step, one decision a step ----

def fake_slices(offsets, step):
    """Slices whose cal-mode trip at side s, magnitude m is offset + s * m * step: q = 1 when 0 > trip."""
    def decide(side, mag):
        return (0 > np.asarray(offsets) + np.asarray(side) * np.asarray(mag) * step).astype(int)
    return decide


def trip_of(offsets, step, side, mag):
    return np.asarray(offsets) + np.asarray(side) * np.asarray(mag) * step


def test_search_known_codes_both_signs():
    step = 0.0026
    offsets = np.array([-0.0150, 0.0150, -0.0011, 0.0302, -0.0700])
    side, mag = search.search(fake_slices(offsets, step), len(offsets))
    # the largest magnitude that does not flip the decision: floor(|offset| / step), side against it
    assert list(mag) == [5, 5, 0, 11, 26]
    assert list(side) == [DP, DN, DP, DN, DP]
    assert list(search.signed(side, mag)) == [5, -5, 0, -11, 26]


def test_search_keeps_the_side_at_magnitude_zero():
    # +2.0 mV and -2.0 mV with a 2.6 mV step: magnitude 0 on the side against the offset
    side, mag = search.search(fake_slices([0.0020, -0.0020], 0.0026), 2)
    assert list(mag) == [0, 0]
    assert list(side) == [DN, DP]


def test_search_and_last_step_end_at_dn_1_for_plus_2mv():
    # the review's case: cal-mode trip +2.0 mV at code 0, step 2.6 mV; -1 leaves -0.6 mV, 0 leaves +2.0 mV
    offsets, step = [0.0020], 0.0026
    side, mag = search.search(fake_slices(offsets, step), 1)
    trip_m = trip_of(offsets, step, side, mag)
    trip_m1 = trip_of(offsets, step, side, mag + 1)
    final, flags = search.last_step(mag, trip_m, trip_m1)
    assert (side[0], final[0], flags[0]) == (DN, 1, False)
    assert abs(trip_of(offsets, step, side, final)[0] + 0.0006) < 1e-9


def test_search_saturates_out_of_range():
    side, mag = search.search(fake_slices([-0.2], 0.0026), 1)
    assert (side[0], mag[0]) == (DP, 31)


def test_search_weights_in_order():
    # a slice needing 16 units must get bit 4 alone, not bit 0 (a reversed weight order would)
    side, mag = search.search(fake_slices([-0.0026 * 16.5], 0.0026), 1)
    assert (side[0], mag[0]) == (DP, 16)


def test_last_step_keeps_the_nearer_and_ties_keep_m():
    mag, flags = search.last_step([5, 5, 3, 31], [-0.002, 0.0005, 0.001, -0.004], [0.0015, -0.002, -0.001, 0.0])
    assert list(mag) == [6, 5, 3, 31]
    assert list(flags) == [False, False, False, True]


# ---- the counted search, as calsearch runs it ----

def linear_trip(offsets, step):
    return lambda side, mag: trip_of(offsets, step, side, mag)


def quiet(log2n, lanes):
    return np.zeros((search.cycles(log2n), lanes))


def test_cycles_of_the_counted_search():
    assert search.counts(5) == (32, 256)
    assert search.cycles(5) == 6 * 39 + 2 * 263 == 760
    assert search.cycles(0) == 78
    assert search.counts(6) == search.counts(15) == (64, 512)
    for garbled in (16, -1, 2.0, "5"):
        with pytest.raises(SearchError):
            search.counts(garbled)


def test_counted_search_known_codes_both_signs():
    offsets = np.array([-15.0, 15.0, -1.1, 30.2, -70.0]) * MV
    for log2n in (0, 3):
        side, mag, flags, applied = search.replay(linear_trip(offsets, 2.6 * MV), quiet(log2n, 5), log2n)
        # without noise the last counts tie, so the search keeps floor(|offset| / step)
        assert list(search.signed(side, mag)) == [5, -5, 0, -11, 26]
        assert not flags.any()
        assert len(applied) == search.cycles(log2n)


def test_review_case_ends_at_dn_1_on_counts():
    # cal-mode trip +2.0 mV at code 0, step 2.6 mV, 1.5 mV noise: -1 leaves -0.6 mV and must be kept
    for seed in range(20):
        noise = np.random.default_rng(seed).normal(0, 1.5 * MV, (search.cycles(5), 1))
        side, mag, flags, _ = search.replay(linear_trip([2.0 * MV], 2.6 * MV), noise, 5)
        assert (side[0], mag[0], flags[0]) == (DN, 1, False)


def test_a_tie_keeps_m_on_counts():
    # without noise, m = 0 counts no ones and m + 1 counts all: equal distances from N/2
    side, mag, _, _ = search.replay(linear_trip([1.0 * MV, -1.0 * MV], 2.6 * MV), quiet(2, 2), 2)
    assert list(mag) == [0, 0] and list(side) == [DN, DP]
    assert list(search.last_step([4, 4], [-8, 8], [8, -8])[0]) == [4, 4]


def test_magnitude_31_flags_and_keeps_31():
    noise = np.random.default_rng(1).normal(0, 1.5 * MV, (search.cycles(5), 2))
    side, mag, flags, applied = search.replay(linear_trip([-100 * MV, 100 * MV], 2.6 * MV), noise, 5)
    assert list(search.signed(side, mag)) == [31, -31]
    assert list(flags) == [True, True]
    # the m + 1 count runs at 31: no code wraps to 0
    assert min(int(m.min()) for s, m in applied[-(1 + 256 + search.LATENCY):]) == 31


def test_the_settling_decision_is_not_counted():
    # a slice at +5 mV: code 0 decides 0; one huge draw flips a single decision
    trip = linear_trip([5 * MV], 2.6 * MV)
    noise = quiet(0, 1)
    noise[0, 0] = 1.0
    assert search.replay(trip, noise, 0)[0][0] == DN       # the settling decision: no effect
    noise[0, 0], noise[1, 0] = 0.0, 1.0
    assert search.replay(trip, noise, 0)[0][0] == DP       # the counted one: the side flips


def test_decisions_after_the_count_are_not_counted():
    # a slice at +5 mV: the first step's one counted decision is row 1, then LATENCY on code 0
    trip = linear_trip([5 * MV], 2.6 * MV)
    noise = quiet(0, 1)
    for row in range(2, 2 + search.LATENCY):
        noise[:, 0] = 0.0
        noise[row, 0] = 1.0
        side, mag, _, applied = search.replay(trip, noise, 0)
        assert side[0] == DN and mag[0] == 1
    # the second step's code 16 starts after them
    first_step = 2 + search.LATENCY
    assert [int(m[0]) for s, m in applied[:first_step + 2]] == [0] * first_step + [16] * 2


def test_replay_refuses_garbled_or_short_noise():
    trip = linear_trip([0.0], 2.6 * MV)
    with pytest.raises(SearchError):
        search.replay(trip, quiet(5, 1)[:-1], 5)
    with pytest.raises(SearchError):
        search.replay(trip, np.zeros(search.cycles(5)), 5)
    noise = quiet(5, 1)
    noise[3, 0] = np.nan
    with pytest.raises(SearchError):
        search.replay(trip, noise, 5)


# ---- count sizing ----

def test_majority_n_known_answers():
    assert search.majority_n(2.6, 1.5) == 32          # (3.1 / 0.6135)^2 = 25.5
    assert search.majority_n(3.8, 1.5) == 16          # 15.2
    assert search.majority_n(2.6, 3.0) == 128         # twice the noise: not the same N
    assert search.majority_n(5.2, 1.5) == 16         # 11.4
    with pytest.raises(SearchError):
        search.majority_n(2.6, 0)


def test_allowance_known_answers():
    assert search.allowance(2.6, 1.5, 256) == pytest.approx(0.30, abs=0.01)
    assert search.allowance(3.8, 1.5, 128) == pytest.approx(0.51, abs=0.01)
    assert search.allowance(2.6, 1.5, 64) == pytest.approx(0.61, abs=0.01)
    assert search.last_n(2.6, 1.5, 0.5) == 128
    assert search.last_n(3.8, 1.5, 0.5) == 256
    with pytest.raises(SearchError):
        search.allowance(2.6, 1.5, 8)                 # too few counts to tell the codes apart


def test_wrong_last_falls_with_the_count():
    assert search.wrong_last(2.6, 1.5, 256, 0.31) < 1e-3 < search.wrong_last(2.6, 1.5, 64, 0.31)
