#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "refit"
COPIED = ["cells", "benches", "layout", "model", "signoff", "Makefile", "tests"]
POINTS = [(1.3, 1.3), (1.15, 1.3), (1.3, 1.15)]   # finger widths (signal, reference), um
GRID = np.round(np.arange(0.55, 1.3501, 0.05), 2)
FINGERS = 2


class RefitError(ValueError):
    pass


# ---- FIT ----------------------------------------------------------------------------------

def plane_fit(points, values):
    """Per level, value = a + b * signal + c * reference through the measured points (least squares
    when there are more than three). points: (n, 2), values: (n, levels). Returns (3, levels)."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or values.ndim != 2 or values.shape[0] != points.shape[0]:
        raise RefitError(f"need one row of levels a point, got points {points.shape}, values {values.shape}")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(points)):
        raise RefitError("a point or a value is not a number")
    design = np.column_stack([np.ones(len(points)), points])
    if np.linalg.matrix_rank(design) < 3:
        raise RefitError("the points do not span both widths")
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    return coefficients


def best_widths(coefficients, grid=GRID):
    """The grid point whose predicted worst |value| over the levels is least: (signal, reference, worst)."""
    best = None
    for signal in grid:
        for reference in grid:
            worst = float(np.max(np.abs(coefficients[0] + coefficients[1] * signal + coefficients[2] * reference)))
            if best is None or worst < best[2]:
                best = (float(signal), float(reference), worst)
    return best


def cal_normal_levels(text, levels=15):
    """Every level's cal_normal_k_mv from a calibrate log."""
    found = {int(k): float(v) for k, v in re.findall(r"(?m)^cal_normal_(\d+)_mv = (\S+)$", text)}
    missing = [k for k in range(1, levels + 1) if k not in found]
    if missing:
        raise RefitError(f"calibrate printed no cal_normal for levels {missing}")
    return np.array([found[k] for k in range(1, levels + 1)])


# ---- RUNS ---------------------------------------------------------------------------------

def set_widths(folder, signal, reference):
    tcl = folder / "layout" / "slice.tcl"
    text = tcl.read_text()
    for name, value in (("w_dummy_sig", signal), ("w_dummy_ref", reference)):
        text, count = re.subn(rf"(?m)^set {name}\s+\S+", f"set {name} {value}", text)
        if count != 1:
            raise RefitError(f"layout/slice.tcl has no single 'set {name}' line")
    tcl.write_text(text)

    spice = folder / "cells" / "comparator.spice"
    text = spice.read_text()
    for devices, finger in ((("XD1", "XD2"), signal), (("XD3", "XD4"), reference)):
        w = finger * FINGERS
        geometry = (f"W={w:g} nf={FINGERS} ad={0.29 * finger:.4g} as={0.29 * w:.4g} "
                    f"pd={2 * (finger + 0.29):.4g} ps={4 * (finger + 0.29):.4g}")
        for device in devices:
            text, count = re.subn(rf"(?m)^({device}\s.*?L=0\.4 )W=\S+ nf=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+",
                                  rf"\g<1>{geometry}", text)
            if count != 1:
                raise RefitError(f"cells/comparator.spice has no single {device} line")
    spice.write_text(text)


def run_point(signal, reference, corner):
    folder = WORK / f"{corner}_{signal:g}_{reference:g}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = ROOT / name
        (shutil.copytree if source.is_dir() else shutil.copy)(source, folder / name)
    set_widths(folder, signal, reference)
    log = folder / "refit.log"
    with open(log, "w") as out:
        for command in (["make", "layout", "merged"],
                        ["signoff", "sim", "signoff/humslice.toml", "calibrate", "--corner", corner,
                         "--samples", "0", "--out", "build/sim"]):
            if subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode:
                raise RefitError(f"{' '.join(command)} failed for widths {signal}, {reference}: see {log}")
    logs = list((folder / "build" / "sim").rglob("command.log"))
    if len(logs) != 1:
        raise RefitError(f"expected one calibrate log under {folder / 'build' / 'sim'}, found {len(logs)}")
    return cal_normal_levels(logs[0].read_text())


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    with ThreadPoolExecutor(len(POINTS)) as pool:
        values = list(pool.map(lambda p: run_point(*p, corner), POINTS))
    for (signal, reference), row in zip(POINTS, values):
        print(f"widths {signal:g}, {reference:g} um a finger: worst cal/normal {np.max(np.abs(row)):.3f} mV, "
              f"levels {' '.join(f'{v:.2f}' for v in row)}")
    signal, reference, worst = best_widths(plane_fit(POINTS, values))
    print(f"fitted: w_dummy_sig {signal:g}, w_dummy_ref {reference:g} um a finger, predicted worst {worst:.3f} mV")


if __name__ == "__main__":
    try:
        main()
    except RefitError as failure:
        print(f"error: {failure}", file=sys.stderr)
        raise SystemExit(1)
