import numpy as np

from model.search import DN, DP

SLICES = 15
MIDDLE = 8
OVERDRIVE = 0.2    # V, puts the end levels' step 19% above the middle's at 0.4 V full scale
VFS = 0.4


class LinearTrim:
    """trip_k(side, m) = v_os,k + s_k g(side, m), the trim model's equation, with g(side, m) =
    side step m and s_k = 1 + delta_k^2 / Vov^2, delta_k = |k - 8| vfs / 32."""

    def __init__(self, offsets, step):
        self.offsets = np.asarray(offsets, dtype=float)
        self.step = step

    def scales(self):
        delta = (np.arange(1, len(self.offsets) + 1) - MIDDLE) * VFS / 32
        return 1 + (delta / OVERDRIVE) ** 2

    def trips(self, side, magnitude):
        return self.offsets + self.scales() * np.asarray(side) * self.step * np.asarray(magnitude)


class Comparators:
    """The fifteen slices in cal mode: trip points against the trim pins, and a Gaussian noise
    draw for every decision from a fixed seed."""

    def __init__(self, offsets, step, sigma, seed):
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != (SLICES,):
            raise ValueError(f"one offset a slice, got {offsets.shape}")
        self.model = LinearTrim(offsets, step)
        self.offsets, self.step, self.sigma = offsets, step, sigma
        self.rng = np.random.default_rng(seed)

    def trip(self, side, mag):
        return self.model.trips(side, mag)

    def trip_pins(self, tp, tn):
        """Trip points from the magnitudes on the two banks; the bench fails a slice with both on."""
        tp, tn = np.asarray(tp), np.asarray(tn)
        return self.trip(np.where(tp > 0, DP, DN), np.maximum(tp, tn))

    def steps(self):
        return self.model.scales() * self.step

    def draw(self, decisions):
        """Input-referred noise of each decision, one row a decision."""
        return self.sigma * self.rng.standard_normal((decisions, SLICES))
