import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import calibrate  # noqa: E402
from model.trim import DN, DP, Curve  # noqa: E402

OFFSETS = np.random.default_rng(2).normal(0, 6e-3, 15)
CURVE = Curve(dp=(2.3e-3, -7e-6), dn=(2.4e-3, -9e-6))


def transistor_trips(side, magnitude):
    """Made-up cal-mode trips of the fifteen slices, bent like the extracted slice's."""
    delta = (np.arange(1, 16) - 8) * 0.4 / 32
    g = CURVE(side, magnitude)
    return OFFSETS + (1 + delta ** 2 / 0.35 ** 2) * (g + delta * g ** 2 / (2 * 0.35 ** 2))


class FakeSim:
    def __init__(self):
        self.volts = {}

    def run(self, *lines):
        for line in lines:
            found = re.fullmatch(r"alter (\S+) dc = (\S+)", line)
            if found:
                self.volts[found[1]] = float(found[2])
        return ""


class FakeArray:
    """Decides like an array whose cal-mode trips are transistor_trips, on the vcs sources."""

    def __init__(self):
        self.sim, self.side, self.mag = FakeSim(), np.full(15, DP), np.zeros(15, dtype=int)

    def set_codes(self, side, mag):
        self.side, self.mag = np.array(side), np.array(mag)

    def decide(self):
        x = np.array([self.sim.volts.get(f"vcsp{k}", 0) - self.sim.volts.get(f"vcsn{k}", 0) for k in range(1, 16)])
        return (x > transistor_trips(self.side, self.mag)).astype(int)


def test_trim_points_are_bisected_to_the_resolution_on_both_banks():
    side = np.where(OFFSETS < 0, DP, DN)
    mag = np.round(np.abs(OFFSETS) / 2.3e-3).astype(int)
    edge = np.zeros(15, dtype=bool)
    (level, bank, magnitude, trips), dropped = calibrate.trim_points(
        FakeArray(), side, mag, transistor_trips(side, mag), transistor_trips(side, mag + 1), edge, edge, edge)
    assert dropped == 0
    expected = [transistor_trips(np.full(15, s), np.full(15, m))[k - 1] for k, s, m in zip(level, bank, magnitude)]
    assert np.max(np.abs(trips - expected)) <= calibrate.RESOLUTION / 2
    assert {(int(s), int(m)) for s, m in zip(bank, magnitude)} >= {(DP, 12), (DP, 31), (DN, 12), (DN, 31)}
    assert all(np.sum(level == k) >= 5 for k in range(1, 16))


def test_trim_points_leave_out_a_point_at_its_window_edge():
    side, mag = np.full(15, DP), np.zeros(15, dtype=int)
    edge = np.zeros(15, dtype=bool)
    edge[3] = True
    points, dropped = calibrate.trim_points(FakeArray(), side, mag, transistor_trips(side, mag),
                                            transistor_trips(side, mag + 1), edge, edge, edge)
    assert dropped == 2
    assert np.sum(points[0] == 4) == 4
