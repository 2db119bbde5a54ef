import numpy as np

from model.search import DN, DP

SLICES = 15


class Comparators:
    """Cal-mode trip points of the fifteen slices against their trim pins:
    trip_k(tp, tn) = offset_k + scale_k (g(tp) - g(tn)), with g(m) = step m. scale_k grows towards
    levels 1 and 15, where the pairs carry more current but no more signal gain."""

    def __init__(self, offsets, step, sigma, seed):
        self.offsets = np.asarray(offsets, dtype=float)
        if self.offsets.shape != (SLICES,):
            raise ValueError(f"one offset a slice, got {self.offsets.shape}")
        self.step, self.sigma = step, sigma
        levels = np.arange(1, SLICES + 1)
        self.scale = 1 + 0.15 * ((levels - 8) / 7) ** 2
        self.rng = np.random.default_rng(seed)

    def trip_pins(self, tp, tn):
        return self.offsets + self.scale * self.step * (np.asarray(tp) - np.asarray(tn))

    def trip(self, side, mag):
        side, mag = np.asarray(side), np.asarray(mag)
        return self.trip_pins(np.where(side == DP, mag, 0), np.where(side == DN, mag, 0))

    def steps(self):
        return self.scale * self.step

    def draw(self, decisions):
        """Input-referred noise of each decision, one row a decision."""
        return self.sigma * self.rng.standard_normal((decisions, SLICES))
