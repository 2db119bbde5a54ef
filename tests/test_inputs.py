import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import inputs  # noqa: E402
from measure import MeasureError  # noqa: E402


def rc_line(capacitance, resistance=100.0):
    f = np.logspace(6, 10.5, 91)
    line = 1 / (1 + 2j * math.pi * f * resistance * capacitance)
    return f, np.ones_like(line), line


def test_capacitance_of_a_known_rc():
    f, source, line = rc_line(2e-12)
    assert inputs.input_capacitance(f, source, line, 100.0) == pytest.approx(2e-12, rel=1e-6)


def test_bandwidth_of_a_known_rc():
    f, _, line = rc_line(2e-12)
    assert inputs.bandwidth(f, line) == pytest.approx(1 / (2 * math.pi * 100 * 2e-12), rel=0.01)


def test_bandwidth_is_the_first_crossing():
    f, _, slow = rc_line(4e-12)
    _, _, fast = rc_line(1e-12)
    assert inputs.bandwidth(f, slow) < inputs.bandwidth(f, fast)
    assert inputs.bandwidth(f, slow) == pytest.approx(1 / (2 * math.pi * 400e-12), rel=0.01)


def test_a_gain_that_never_falls_gives_no_figure():
    f = np.logspace(6, 9, 31)
    with pytest.raises(MeasureError):
        inputs.bandwidth(f, np.ones_like(f))


def test_missing_or_garbled_samples_fail():
    f, source, line = rc_line(2e-12)
    with pytest.raises(MeasureError):
        inputs.input_capacitance(f[:-1], source, line, 100.0)
    with pytest.raises(MeasureError):
        inputs.input_capacitance(f, source, line, 0.0)
    with pytest.raises(MeasureError):
        inputs.bandwidth(f[::-1], line[::-1])
