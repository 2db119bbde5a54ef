import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ladder  # noqa: E402
from model.ladder import LadderModelError  # noqa: E402


def taps(vcm=1.2, vfs=0.4):
    """Taps of an exact ladder of 16 segments between vcm +- vfs/4."""
    return vcm - vfs / 4 + np.arange(1, 16) * vfs / 2 / 16


def test_ideal_levels():
    levels = ladder.ideal_levels(0.4)
    assert levels[0] == pytest.approx(-0.175) and levels[7] == 0 and levels[14] == pytest.approx(0.175)


def test_exact_ladder_has_no_level_error():
    assert np.allclose(ladder.level_errors(taps(), 0.4), 0, atol=1e-12)


def test_a_raised_tap_moves_its_two_levels_apart():
    # t15 up 1 mV: level 15 (t15 - t1) up 1 mV, level 1 (t1 - t15) down 1 mV
    t = taps()
    t[14] += 1e-3
    errors = ladder.level_errors(t, 0.4)
    assert errors[14] == pytest.approx(1e-3) and errors[0] == pytest.approx(-1e-3)
    assert np.allclose(errors[1:14], 0, atol=1e-12)


def test_span_loss_shrinks_the_end_levels():
    errors = ladder.level_errors(taps(vfs=0.39), 0.4)
    assert errors[14] == pytest.approx(-0.175 * 0.025) and errors[0] == pytest.approx(0.175 * 0.025)


@pytest.mark.parametrize("garbled", [taps()[:14], np.append(taps()[:14], np.nan)])
def test_missing_or_garbled_taps_fail(garbled):
    with pytest.raises(LadderModelError, match="15 finite tap"):
        ladder.level_errors(garbled, 0.4)
