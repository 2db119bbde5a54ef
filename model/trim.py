import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

DP, DN = 1, -1   # capacitance on dp raises the trip point, on dn lowers it
ORDER = 2        # g is a polynomial of this order in the magnitude, per side
MIDDLE = 8       # the level whose pairs sit at equal inputs; its scale is 1
LEVELS = 15
OVERDRIVE_RANGE = (0.02, 20.0)


class TrimModelError(ValueError):
    """The trim model cannot be built or evaluated from what it was given."""


def polynomial(coefficients, m):
    """a1 m + a2 m^2 + ...: no constant term, so g(side, 0) = 0."""
    return sum(a * m ** (j + 1) for j, a in enumerate(coefficients))


@dataclass(frozen=True)
class Curve:
    """g(side, m): the trip shift of magnitude m on one bank, at the middle level. dp and dn hold
    the coefficients of m, m^2, ... in volts, each as a positive shift away from the code-zero trip."""
    dp: tuple
    dn: tuple

    def __post_init__(self):
        for name in ("dp", "dn"):
            coefficients = getattr(self, name)
            if not len(coefficients) or not all(isinstance(a, (int, float)) and math.isfinite(a) for a in coefficients):
                raise TrimModelError(f"trim curve: {name} needs finite coefficients, got {coefficients!r}")

    def __call__(self, side, magnitude):
        side, m = np.asarray(side), np.asarray(magnitude, dtype=float)
        if not np.all(np.isin(side, (DP, DN))):
            raise TrimModelError(f"trim curve: a side is DP (+1) or DN (-1), got {side!r}")
        if np.any((m < 0) | (m > 31) | (m != np.round(m))):
            raise TrimModelError(f"trim curve: a magnitude is a whole number 0..31, got {magnitude!r}")
        return np.where(side == DP, polynomial(self.dp, m), -polynomial(self.dn, m))


def level_skew(level, vfs, overdrive):
    """delta_k / (2 Vov^2) with delta_k = (k - 8) vfs / 32, each pair's input difference at level k.
    A trim shift V moves the signal pair's inputs by V/2 each way, so the step grows as
    1 + (delta_k + V/2)^2 / Vov^2 (DR1). Its term in delta_k V bends the trip by delta_k g^2 / (2 Vov^2),
    larger on the bank that moves the trip away from the middle level."""
    if not isinstance(overdrive, (int, float)) or not overdrive > 0:
        raise TrimModelError(f"trim skew: the overdrive must be positive, got {overdrive!r}")
    return (np.asarray(level) - MIDDLE) * vfs / 32 / (2 * overdrive ** 2)


def trip(offset, scale, curve, side, magnitude, skew=0.0):
    """trip_k(side, m) = v_os,k + s_k (g + skew_k g^2) with g = g(side, m), in volts."""
    g = curve(side, magnitude)
    return offset + scale * (g + skew * g ** 2)


@dataclass(frozen=True)
class TrimModel:
    """The fitted trim model of one run: a code-zero offset and a scale per slice (levels 1..15),
    one curve, and the overdrive of the skew."""
    offsets: np.ndarray
    scales: np.ndarray
    curve: Curve
    overdrive: float
    vfs: float

    def trips(self, side, magnitude):
        """Trip point of every slice at its code (side and magnitude, one a slice or one for all)."""
        skew = level_skew(np.arange(1, len(self.offsets) + 1), self.vfs, self.overdrive)
        return trip(np.asarray(self.offsets), np.asarray(self.scales), self.curve, side, magnitude, skew)


# ---- FIT ---------------------------------------------------------------------------------------

def _points(level, side, magnitude, trips, levels):
    level, side = np.asarray(level), np.asarray(side)
    magnitude, trips = np.asarray(magnitude), np.asarray(trips, dtype=float)
    if not level.ndim == side.ndim == magnitude.ndim == trips.ndim == 1 or not (
            level.size == side.size == magnitude.size == trips.size):
        raise TrimModelError("trim fit: level, side, magnitude and trip need one value a point each")
    if not np.all(np.isfinite(trips)):
        raise TrimModelError("trim fit: a trip point is no finite number")
    if not np.all(np.isin(level, np.arange(1, levels + 1))):
        raise TrimModelError(f"trim fit: a level lies outside 1..{levels}: {sorted(set(level.tolist()))}")
    if not np.all(np.isin(side, (DP, DN))) or np.any((magnitude < 0) | (magnitude > 31)):
        raise TrimModelError("trim fit: a code is no side DP or DN with a magnitude 0..31")
    missing = sorted(set(range(1, levels + 1)) - set(level.tolist()))
    if missing:
        raise TrimModelError(f"trim fit: levels {missing} have no trip point")
    few = [k for k in range(1, levels + 1) if np.sum(level == k) < 2 or not np.any(magnitude[level == k] > 0)]
    if few:
        raise TrimModelError(f"trim fit: levels {few} need two points, one of them trimmed, for an offset and a scale")
    return level, side, magnitude.astype(float), trips


def _unpack(x, levels):
    offsets = x[:levels]
    scales = np.insert(x[levels:2 * levels - 1], MIDDLE - 1, 1.0)
    coefficients = x[2 * levels - 1:2 * levels - 1 + 2 * ORDER]
    curve = Curve(dp=tuple(map(float, coefficients[:ORDER])), dn=tuple(map(float, coefficients[ORDER:])))
    return offsets, scales, curve, math.exp(x[-1])


def _residuals(x, level, side, magnitude, trips, vfs, levels):
    offsets, scales, curve, overdrive = _unpack(x, levels)
    k = level - 1
    return trip(offsets[k], scales[k], curve, side, magnitude, level_skew(level, vfs, overdrive)) - trips


def _start(level, side, magnitude, trips, levels):
    """Offsets and curve with every scale 1 and no skew: a linear fit, which also shows whether the
    points fix an order-ORDER curve on each bank."""
    columns = [(level == k).astype(float) for k in range(1, levels + 1)]
    for bank in (DP, DN):
        columns += [(side == bank) * bank * magnitude ** (j + 1) for j in range(ORDER)]
    a = np.column_stack(columns)
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise TrimModelError(f"trim fit: {trips.size} points do not fix {levels} offsets and an order-{ORDER} "
                             "curve on each bank")
    x, *_ = np.linalg.lstsq(a, trips, rcond=None)
    return np.concatenate([x[:levels], np.ones(levels - 1), x[levels:], [math.log(OVERDRIVE_RANGE[1] / 2)]])


def _solve(level, side, magnitude, trips, vfs, levels, start):
    lower = np.full(start.size, -np.inf)
    upper = np.full(start.size, np.inf)
    lower[-1], upper[-1] = np.log(OVERDRIVE_RANGE)
    steps = np.concatenate([np.full(levels, 1e-3), np.full(levels - 1, 0.05), np.full(2 * ORDER, 1e-4), [0.3]])
    found = least_squares(_residuals, np.clip(start, lower + 1e-9, upper - 1e-9), bounds=(lower, upper),
                          x_scale=steps, args=(level, side, magnitude, trips, vfs, levels), xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise TrimModelError(f"trim fit: the least-squares fit did not converge ({found.message})")
    return found.x


def fit(level, side, magnitude, trips, vfs, levels=LEVELS):
    """Least-squares fit of every offset and scale, the curve and the skew's overdrive."""
    level, side, magnitude, trips = _points(level, side, magnitude, trips, levels)
    if not vfs > 0:
        raise TrimModelError(f"trim fit: the full scale must be positive, got {vfs!r}")
    x = _solve(level, side, magnitude, trips, vfs, levels, _start(level, side, magnitude, trips, levels))
    offsets, scales, curve, overdrive = _unpack(x, levels)
    return TrimModel(offsets=offsets, scales=scales, curve=curve, overdrive=overdrive, vfs=vfs)


def distinct(level, side, magnitude, trips):
    """The points with each slice's repeated codes left out (the first is kept). Magnitude 0 is one
    code on either side. A point measured twice would otherwise vouch for itself when held out."""
    seen, keep = set(), []
    for k, s, m in zip(np.asarray(level).tolist(), np.asarray(side).tolist(), np.asarray(magnitude).tolist()):
        keep.append((k, s * m) not in seen)
        seen.add((k, s * m))
    keep = np.array(keep, dtype=bool)
    return tuple(np.asarray(a)[keep] for a in (level, side, magnitude, trips))


def held_out_errors(level, side, magnitude, trips, vfs, levels=LEVELS):
    """Model minus transistor at each point, with the model fitted on every other point: the
    slice's offset and scale then come from its other points, the curve and the skew from the rest
    (DR5)."""
    level, side, magnitude, trips = _points(level, side, magnitude, trips, levels)
    start = _solve(level, side, magnitude, trips, vfs, levels, _start(level, side, magnitude, trips, levels))
    errors = np.empty(trips.size)
    for n in range(trips.size):
        rest = np.arange(trips.size) != n
        try:
            _points(level[rest], side[rest], magnitude[rest], trips[rest], levels)
            x = _solve(level[rest], side[rest], magnitude[rest], trips[rest], vfs, levels, start)
        except TrimModelError as failure:
            raise TrimModelError(f"trim fit: holding out level {level[n]}, code {side[n] * magnitude[n]:+.0f}: {failure}") from None
        offsets, scales, curve, overdrive = _unpack(x, levels)
        k = level[n] - 1
        errors[n] = trip(offsets[k], scales[k], curve, side[n], magnitude[n], level_skew(level[n], vfs, overdrive)) - trips[n]
    return errors
