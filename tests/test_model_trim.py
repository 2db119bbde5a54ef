import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import trim  # noqa: E402
from model.trim import DN, DP, Curve, TrimModelError  # noqa: E402

VFS = 0.4
CURVE = Curve(dp=(2.6e-3, -1.5e-5), dn=(2.4e-3, -1.0e-5))
OVERDRIVE = 0.25
SCALES = np.array([1.12, 1.09, 1.06, 1.04, 1.02, 1.01, 1.0, 1.0, 0.99, 1.01, 1.03, 1.04, 1.07, 1.08, 1.11])
OFFSETS = np.array([-9.1, 4.0, 12.5, -3.3, 0.7, -6.2, 2.2, -12.9, 7.4, -1.1, 5.8, -4.6, 9.9, -7.7, 3.1]) * 1e-3


CODES = ((DP, 3), (DP, 4), (DP, 12), (DN, 12), (DP, 31), (DN, 31))


def points(curve=CURVE, offsets=OFFSETS, overdrive=OVERDRIVE, codes=CODES, swap=True):
    """Trips of every level at the given codes; even levels take the codes with the banks swapped."""
    level, side, magnitude, trips = [], [], [], []
    for k in range(1, 16):
        for s, m in codes:
            s = -s if swap and k % 2 == 0 else s
            level.append(k)
            side.append(s)
            magnitude.append(m)
            trips.append(trim.trip(offsets[k - 1], SCALES[k - 1], curve, s, m, trim.level_skew(k, VFS, overdrive)))
    return np.array(level), np.array(side), np.array(magnitude), np.array(trips)


# ---- the equation ----

def test_trip_known_answer_on_each_bank():
    curve = Curve(dp=(2.6e-3,), dn=(2.4e-3,))
    assert trim.trip(1e-3, 1.2, curve, DP, 3) == pytest.approx(1e-3 + 1.2 * 7.8e-3)
    assert trim.trip(1e-3, 1.2, curve, DN, 3) == pytest.approx(1e-3 - 1.2 * 7.2e-3)


def test_curve_is_zero_at_code_zero_and_quadratic():
    assert CURVE(DP, 0) == 0 and CURVE(DN, 0) == 0
    assert CURVE(DP, 10) == pytest.approx(26e-3 - 1.5e-3)
    assert CURVE(DN, 10) == pytest.approx(-(24e-3 - 1.0e-3))


def test_skew_bends_the_trip_away_from_the_middle_level():
    # delta_15 = 7 * 12.5 mV = 87.5 mV at 0.4 V full scale: skew = 0.0875 / (2 * 0.25^2) = 0.7 /V
    assert trim.level_skew(8, VFS, OVERDRIVE) == 0
    assert trim.level_skew(15, VFS, OVERDRIVE) == pytest.approx(0.7)
    assert trim.level_skew(1, VFS, OVERDRIVE) == pytest.approx(-0.7)
    curve = Curve(dp=(2e-3,), dn=(2e-3,))
    assert trim.trip(0, 1, curve, DP, 30, 0.7) == pytest.approx(0.06 + 0.7 * 0.06 ** 2)
    assert trim.trip(0, 1, curve, DN, 30, 0.7) == pytest.approx(-0.06 + 0.7 * 0.06 ** 2)


def test_model_gives_every_slice_its_trip():
    model = trim.TrimModel(offsets=OFFSETS, scales=SCALES, curve=CURVE, overdrive=OVERDRIVE, vfs=VFS)
    trips = model.trips(DP, 5)
    g = CURVE(DP, 5)
    assert trips[0] == pytest.approx(OFFSETS[0] + SCALES[0] * (g - 0.7 * g ** 2))
    assert trips[7] == pytest.approx(OFFSETS[7] + g)


# ---- the fit ----

def test_fit_recovers_offsets_scales_curve_and_overdrive():
    model = trim.fit(*points(), VFS)
    assert np.allclose(model.offsets, OFFSETS, atol=1e-7)
    assert np.allclose(model.scales, SCALES, rtol=1e-4)
    assert np.allclose(model.curve.dp, CURVE.dp, rtol=1e-4)
    assert np.allclose(model.curve.dn, CURVE.dn, rtol=1e-4)
    assert model.overdrive == pytest.approx(OVERDRIVE, rel=1e-3)


def test_fit_keeps_the_banks_apart():
    # Banks of unequal steps must not come back swapped
    swapped = Curve(dp=CURVE.dn, dn=CURVE.dp)
    model = trim.fit(*points(curve=swapped), VFS)
    assert model.curve.dp[0] == pytest.approx(2.4e-3, rel=1e-4)
    assert model.curve.dn[0] == pytest.approx(2.6e-3, rel=1e-4)


def test_fit_without_skew_runs_to_a_large_overdrive():
    model = trim.fit(*points(overdrive=1e6), VFS)
    assert model.overdrive > 5
    assert np.allclose(model.scales, SCALES, rtol=1e-4)


def test_fit_needs_two_magnitudes_on_each_bank():
    with pytest.raises(TrimModelError, match="do not fix"):
        trim.fit(*points(codes=((DP, 3), (DP, 4), (DN, 31)), swap=False), VFS)


# ---- held-out error ----

def test_held_out_error_of_exact_points_is_zero():
    assert np.max(np.abs(trim.held_out_errors(*points(), VFS))) < 1e-6


@pytest.mark.parametrize("n", [0, 89])
def test_held_out_error_of_a_point_off_the_curve(n):
    # The model fitted without the point is exact, so its error is the point's own displacement
    level, side, magnitude, trips = points()
    trips[n] += 1e-3
    errors = trim.held_out_errors(level, side, magnitude, trips, VFS)
    assert errors[n] == pytest.approx(-1e-3, abs=1e-6)
    assert int(np.argmax(np.abs(errors))) == n


@pytest.mark.parametrize("shifts", [(0.5e-3, -1.5e-3), (-1.5e-3, 0.5e-3)])
def test_held_out_worst_of_unequal_displacements_in_both_orders(shifts):
    level, side, magnitude, trips = points()
    trips[4] += shifts[0]
    trips[64] += shifts[1]
    errors = trim.held_out_errors(level, side, magnitude, trips, VFS)
    worst = 64 if abs(shifts[1]) > abs(shifts[0]) else 4
    assert int(np.argmax(np.abs(errors))) == worst
    assert abs(errors[worst]) == pytest.approx(1.5e-3, rel=0.15)


def test_held_out_refuses_a_slice_with_two_points():
    level, side, magnitude, trips = points()
    keep = ~((level == 5) & (np.arange(level.size) % 6 > 1))
    with pytest.raises(TrimModelError, match=r"holding out level 5.*levels \[5\] need two points"):
        trim.held_out_errors(level[keep], side[keep], magnitude[keep], trips[keep], VFS)


def test_distinct_drops_repeated_codes():
    level, side, magnitude, trips = trim.distinct([1, 1, 1, 1, 2], [DP, DP, DN, DP, DN], [0, 31, 0, 31, 0],
                                                  [0.1, 0.2, 0.3, 0.4, 0.5])
    assert list(trips) == [0.1, 0.2, 0.5]


# ---- missing and garbled input ----

def test_missing_level_is_refused_by_name():
    level, side, magnitude, trips = points()
    keep = level != 7
    with pytest.raises(TrimModelError, match=r"levels \[7\] have no trip point"):
        trim.fit(level[keep], side[keep], magnitude[keep], trips[keep], VFS)


def test_missing_curve_coefficients_are_refused_by_name():
    with pytest.raises(TrimModelError, match="dn needs"):
        Curve(dp=(2.6e-3,), dn=())


def test_missing_overdrive_is_refused_by_name():
    with pytest.raises(TrimModelError, match="overdrive"):
        trim.level_skew(1, VFS, None)


def test_a_slice_without_a_trimmed_point_is_refused_by_name():
    level, side, magnitude, trips = points(codes=((DP, 3), (DP, 4), (DP, 12), (DN, 12)))
    magnitude[level == 9] = 0
    with pytest.raises(TrimModelError, match=r"levels \[9\] need two points"):
        trim.fit(level, side, magnitude, trips, VFS)


@pytest.mark.parametrize("garble", ["nan", "side", "magnitude", "length"])
def test_garbled_points_fail(garble):
    level, side, magnitude, trips = (a.copy() for a in points())
    if garble == "nan":
        trips[3] = np.nan
    elif garble == "side":
        side[3] = 0
    elif garble == "magnitude":
        magnitude[3] = 32
    else:
        trips = trips[:-1]
    with pytest.raises(TrimModelError):
        trim.fit(level, side, magnitude, trips, VFS)


def test_curve_refuses_a_code_outside_the_bank():
    with pytest.raises(TrimModelError):
        CURVE(DP, 32)
    with pytest.raises(TrimModelError):
        CURVE(0, 3)
