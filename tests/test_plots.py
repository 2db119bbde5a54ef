import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_figures_known_values_and_last_wins(tmp_path):
    log = write(tmp_path / "run.log", "trip_tp_4 = 8.5\nnoise\n  trip_tn_4 = -9.25e0 \ntrip_tp_4 = 9.0\nqa = 1e-3 ...\n")
    assert plots.figures(log) == {"trip_tp_4": 9.0, "trip_tn_4": -9.25}


def test_figures_missing_or_empty_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.figures(tmp_path / "none.log")
    with pytest.raises(plots.PlotError):
        plots.figures(write(tmp_path / "empty.log", "ngspice ended\n"))


def test_trim_curve_signs_codes_by_bank(tmp_path):
    for corner in plots.TRIM_CORNERS:
        write(tmp_path / "trimcurve" / "spec" / "trimcurve" / corner / "run.log",
              "trip_tp_0 = 0.5\ntrip_tp_16 = 30\ntrip_tn_16 = -29\ntrip_tn_0 = 0.5\n")
    curves = plots.trim_curves(tmp_path)
    assert curves["tt"][:, 0].tolist() == [-16, 0, 0, 16]
    assert curves["tt"][0, 1] == -29 and curves["tt"][-1, 1] == 30


def test_a_missing_corner_fails(tmp_path):
    write(tmp_path / "trimcurve" / "spec" / "trimcurve" / "tt" / "run.log", "trip_tp_0 = 0.5\n")
    with pytest.raises(plots.PlotError):
        plots.trim_curves(tmp_path)


def test_samples_are_read_in_order(tmp_path):
    for corner in plots.CORNERS:
        for n, error in ((2, 2.0), (1, -1.0)):
            text = "".join(f"error_{k}_mv = {error * k}\n" for k in range(1, 16))
            write(tmp_path / "spec" / "calibrate" / f"{corner}_sample_{n}" / "command.log", text)
    errors = plots.threshold_errors(tmp_path)
    assert errors["tt 1"][14] == -15.0 and errors["tt 2"][14] == 30.0


def test_full_scale_of_a_corner():
    assert plots.full_scale("tt") == pytest.approx(0.4)
    with pytest.raises(plots.PlotError):
        plots.full_scale("nokit_corner")


@pytest.mark.parametrize("low", ["tt", "ff_hot"])
def test_least_enob_in_either_order(tmp_path, low):
    for corner in plots.CORNERS:
        for n in (1, 2):
            enob = 3.6 if (corner == low and n == 2) else 3.8
            write(tmp_path / "spec" / "calibrate" / f"{corner}_sample_{n}" / "command.log", f"enob_bits = {enob}\n")
    log, table = plots.least_enob(tmp_path)
    assert table["enob_bits"] == 3.6 and log.parent.name == f"{low}_sample_2"
