import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

DP, DN = 1, -1   # capacitance on dp raises the trip point, on dn lowers it
ORDER = 2        # g is a polynomial of this order in the magnitude, per side
MIDDLE = 8       # the level whose pairs sit at equal inputs
OVERDRIVE_RANGE = (0.02, 20.0)


class TrimModelError(ValueError):
    """The trim model cannot be built or evaluated from what it was given."""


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


def polynomial(coefficients, m):
    """a1 m + a2 m^2 + ...: no constant term, so g(side, 0) = 0."""
    return sum(a * m ** (j + 1) for j, a in enumerate(coefficients))


def level_scale(level, vfs, overdrive):
    """s_k = 1 + delta_k^2 / Vov^2 with delta_k = |k - 8| vfs / 32, the pairs' input difference at
    level k. Only the signal pair's gm carries signal while both pairs' current charges the drain
    node, so the step grows toward the end levels."""
    if not isinstance(overdrive, (int, float)) or not overdrive > 0:
        raise TrimModelError(f"trim scale: the overdrive must be positive, got {overdrive!r}")
    delta = (np.asarray(level) - MIDDLE) * vfs / 32
    return 1 + (delta / overdrive) ** 2


def trip(offset, scale, curve, side, magnitude):
    """trip_k(side, m) = v_os,k + s_k g(side, m), in volts."""
    return offset + scale * curve(side, magnitude)


@dataclass(frozen=True)
class TrimModel:
    """The fitted trim model of one run: a code-zero offset per slice (levels 1..15), one curve
    and one overdrive for the level scale."""
    offsets: np.ndarray
    curve: Curve
    overdrive: float
    vfs: float

    def scales(self):
        return level_scale(np.arange(1, len(self.offsets) + 1), self.vfs, self.overdrive)

    def trips(self, side, magnitude):
        """Trip point of every slice at its code (side and magnitude, one a slice or one for all)."""
        return trip(np.asarray(self.offsets), self.scales(), self.curve, side, magnitude)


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
    return level, side, magnitude.astype(float), trips


def _design(level, side, magnitude, scale, levels):
    """Columns: one offset a level, then the coefficients of g on dp and on dn."""
    columns = [(level == k).astype(float) for k in range(1, levels + 1)]
    for bank in (DP, DN):
        on = (side == bank) * bank * scale[level - 1]
        columns += [on * magnitude ** (j + 1) for j in range(ORDER)]
    return np.column_stack(columns)


def _solve(level, side, magnitude, trips, vfs, overdrive, levels):
    scale = level_scale(np.arange(1, levels + 1), vfs, overdrive)
    a = _design(level, side, magnitude, scale, levels)
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise TrimModelError(f"trim fit: {trips.size} points do not fix {levels} offsets and an order-{ORDER} "
                             "curve on each side")
    x, *_ = np.linalg.lstsq(a, trips, rcond=None)
    return x, float(np.sum((a @ x - trips) ** 2))


def fit(level, side, magnitude, trips, vfs, levels=15):
    """Least-squares fit of every offset and of g, linear for a given overdrive; the overdrive of
    the level scale is the one of least squared error in OVERDRIVE_RANGE."""
    level, side, magnitude, trips = _points(level, side, magnitude, trips, levels)
    if not vfs > 0:
        raise TrimModelError(f"trim fit: the full scale must be positive, got {vfs!r}")
    bounds = np.log(OVERDRIVE_RANGE)
    best = minimize_scalar(lambda u: _solve(level, side, magnitude, trips, vfs, math.exp(u), levels)[1],
                           bounds=bounds, method="bounded", options={"xatol": 1e-4})
    overdrive = math.exp(best.x)
    x, _ = _solve(level, side, magnitude, trips, vfs, overdrive, levels)
    curve = Curve(dp=tuple(map(float, x[levels:levels + ORDER])), dn=tuple(map(float, x[levels + ORDER:])))
    return TrimModel(offsets=x[:levels], curve=curve, overdrive=overdrive, vfs=vfs)


def distinct(level, side, magnitude, trips):
    """The points with each slice's repeated codes left out (the first is kept). Magnitude 0 is one
    code on either side. A point measured twice would otherwise vouch for itself when held out."""
    seen, keep = set(), []
    for n, (k, s, m) in enumerate(zip(np.asarray(level).tolist(), np.asarray(side).tolist(), np.asarray(magnitude).tolist())):
        code = (k, s * m)
        keep.append(code not in seen)
        seen.add(code)
    keep = np.array(keep, dtype=bool)
    return tuple(np.asarray(a)[keep] for a in (level, side, magnitude, trips))


def held_out_errors(level, side, magnitude, trips, vfs, levels=15):
    """Model minus transistor at each point, with the model fitted on every other point: the
    slice's offset then comes from its other points and g from the rest (DR5)."""
    level, side, magnitude, trips = _points(level, side, magnitude, trips, levels)
    errors = np.empty(trips.size)
    for n in range(trips.size):
        rest = np.arange(trips.size) != n
        if not np.any(level[rest] == level[n]):
            raise TrimModelError(f"trim fit: level {level[n]} has no other point to hold one out")
        model = fit(level[rest], side[rest], magnitude[rest], trips[rest], vfs, levels)
        errors[n] = model.trips(side[n], magnitude[n])[level[n] - 1] - trips[n]
    return errors
