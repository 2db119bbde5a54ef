import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import refit_dummies as refit  # noqa: E402

POINTS = [(0.85, 1.05), (0.75, 1.05), (0.85, 1.15)]


def planes(a, b, c, points=POINTS):
    return [a + b * s + c * r for s, r in points]


def test_plane_fit_recovers_known_planes():
    a, b, c = np.array([1.0, -2.0]), np.array([-4.0, 2.0]), np.array([6.0, -1.0])
    coefficients = refit.plane_fit(POINTS, planes(a, b, c))
    assert np.allclose(coefficients, [a, b, c])


def test_best_widths_finds_the_zero_of_one_level():
    # value = 2 (signal - 0.8) - 3 (reference - 1.1): zero along a line through (0.8, 1.1); two levels
    # of opposite sign meet only there
    a, b, c = np.array([-1.6 + 3.3, 1.6 - 3.3]), np.array([2.0, -2.0]), np.array([-3.0, 3.0])
    coefficients = refit.plane_fit(POINTS, planes(a, b, c))
    signal, reference, worst = refit.best_widths(coefficients, np.round(np.arange(0.5, 1.5001, 0.05), 2))
    assert worst < 1e-9
    assert 2 * (signal - 0.8) == pytest.approx(3 * (reference - 1.1))


def test_best_widths_takes_the_worst_level_in_either_order():
    # level 0 is flat at 0.5; level 1 crosses zero. The worst of the two can't drop below 0.5.
    a, b, c = np.array([0.5, -1.0]), np.array([0.0, 1.0]), np.array([0.0, 0.0])
    for order in (slice(None), slice(None, None, -1)):
        coefficients = refit.plane_fit(POINTS, np.array(planes(a, b, c))[:, order])
        assert refit.best_widths(coefficients)[2] == pytest.approx(0.5)


def test_plane_fit_refuses_points_on_a_line_and_garbled_values():
    with pytest.raises(refit.RefitError):
        refit.plane_fit([(0.8, 1.0), (0.9, 1.0), (1.0, 1.0)], np.zeros((3, 15)))
    with pytest.raises(refit.RefitError):
        refit.plane_fit(POINTS, [[0.0] * 15, [np.nan] * 15, [0.0] * 15])
    with pytest.raises(refit.RefitError):
        refit.plane_fit(POINTS, np.zeros((2, 15)))


def test_cal_normal_levels_reads_every_level_and_refuses_a_missing_one():
    text = "\n".join(f"cal_normal_{k}_mv = {0.25 * (k - 8):.3f}" for k in range(1, 16))
    assert refit.cal_normal_levels(text)[0] == pytest.approx(-1.75)
    assert refit.cal_normal_levels(text)[14] == pytest.approx(1.75)
    with pytest.raises(refit.RefitError):
        refit.cal_normal_levels(text.replace("cal_normal_9_mv", "cal_normal_9_xx"))


def test_set_widths_writes_both_views(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "layout" / "slice.tcl").write_text("set w_dummy_sig 0.85   ;# x\nset w_dummy_ref 1.05\n")
    line = "sky130_fd_pr__nfet_01v8 L=0.4 W=1.7 nf=2 ad=0.2465 as=0.493 pd=2.28 ps=4.56"
    (tmp_path / "cells" / "comparator.spice").write_text(
        "\n".join(f"{d}  clk  g  clk  vss {line}" for d in ("XD1", "XD2", "XD3", "XD4")) + "\n")
    refit.set_widths(tmp_path, 0.9, 1.2)
    tcl = (tmp_path / "layout" / "slice.tcl").read_text()
    assert "set w_dummy_sig 0.9" in tcl and "set w_dummy_ref 1.2" in tcl
    spice = (tmp_path / "cells" / "comparator.spice").read_text().splitlines()
    assert "W=1.8 nf=2" in spice[0] and "W=2.4 nf=2" in spice[3]
    (tmp_path / "layout" / "slice.tcl").write_text("set w_dummy_sig 0.85\n")
    with pytest.raises(refit.RefitError):
        refit.set_widths(tmp_path, 0.9, 1.2)
