import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
TRIM_CORNERS = ("ss_cold", "tt", "ff_hot")
OVERDRIVE_CORNERS = ("tt", "ss_hot")
NOISE_PARTS = ("signal_pair", "reference_pair", "reset_drain", "latch_turn_on", "regeneration")


class PlotError(RuntimeError):
    """A run folder lacks a figure that a plot needs."""


def figures(path):
    """Every 'name = number' line of a bench's log, by name; a later line wins."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no log {path}")
    found = dict(re.findall(rf"(?m)^\s*([A-Za-z_][\w]*)\s*=\s*({NUMBER})\s*$", path.read_text()))
    if not found:
        raise PlotError(f"{path} holds no figures")
    return {name: float(value) for name, value in found.items()}


def need(table, name, where):
    if name not in table:
        raise PlotError(f"{where} has no figure {name}")
    return table[name]


def runs(folder, bench, corner):
    """The logs of one bench at one corner: one a mismatch sample, or the single run."""
    base = Path(folder) / "spec" / bench
    logs = sorted(base.glob(f"{corner}_sample_*/command.log")) or sorted(base.glob(f"{corner}/command.log"))
    logs = logs or sorted(base.glob(f"{corner}/run.log"))
    if not logs:
        raise PlotError(f"no run of {bench} at {corner} under {base}")
    return logs


def trim_curves(curves):
    """Signed code (tp positive, tn negative) and trip in mV, by corner."""
    out = {}
    for corner in TRIM_CORNERS:
        log = runs(curves / "trimcurve", "trimcurve", corner)[0]
        table = figures(log)
        points = []
        for name, value in table.items():
            match = re.fullmatch(r"trip_(tp|tn)_(\d+)", name)
            if match:
                points.append((int(match[2]) * (1 if match[1] == "tp" else -1), value))
        if len(points) < 4:
            raise PlotError(f"{log} holds {len(points)} trip points")
        points.sort()
        out[corner] = np.array(points)
    return out


def overdrive_curves(curves):
    out = {}
    for corner in OVERDRIVE_CORNERS:
        log = runs(curves / "overdrive", "overdrive", corner)[0]
        table = figures(log)
        n = sorted(int(name.split("_")[1]) for name in table if re.fullmatch(r"overdrive_\d+", name))
        if not n:
            raise PlotError(f"{log} holds no overdrive points")
        out[corner] = np.array([(table[f"overdrive_{i}"], need(table, f"tdec_{i}", log)) for i in n])
    return out


def threshold_errors(run):
    out = {}
    for corner in CORNERS:
        for n, log in enumerate(runs(run, "calibrate", corner), start=1):
            table = figures(log)
            out[f"{corner} {n}"] = np.array([need(table, f"error_{k}_mv", log) for k in range(1, 16)])
    return out


def noise_parts(run):
    out = {}
    for corner in CORNERS:
        log = runs(run, "noise", corner)[0]
        table = figures(log)
        out[corner] = {part: need(table, f"{part}_mv", log) for part in ("vn",) + NOISE_PARTS}
    return out


def full_scale(corner):
    """The corner's full scale from the locked limits file."""
    limits = tomllib.loads((ROOT / "signoff" / "humslice.limits.toml").read_text())
    for c in limits["corner"]:
        if c["name"] == corner:
            return float(c["params"]["vfs"])
    raise PlotError(f"no corner {corner} in the limits file")


def least_enob(run):
    """The calibrate run with the least ENOB over every corner and sample: (log, its figures)."""
    worst, table = None, None
    for corner in CORNERS:
        for log in runs(run, "calibrate", corner):
            t = figures(log)
            if table is None or need(t, "enob_bits", log) < table["enob_bits"]:
                worst, table = log, t
    return worst, table


def draw(run, curves, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from model import flash

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(out / name, dpi=90)
        plt.close(fig)

    # TRIP POINT AGAINST CODE
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for corner, points in trim_curves(curves).items():
        ax.plot(points[:, 0], points[:, 1], "o-", ms=3, label=corner)
    ax.set_xlabel("trim code (tp positive, tn negative)")
    ax.set_ylabel("trip point of slice 8 (mV)")
    ax.grid(alpha=0.3)
    ax.legend()
    save(fig, "trim_curve.png")

    # THRESHOLD ERROR PER LEVEL
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for n, (name, errors) in enumerate(threshold_errors(run).items()):
        ax.plot(np.arange(1, 16) + (n % 3 - 1) * 0.12, errors, "o", ms=3, label=name if name.endswith(" 1") else None,
                color=f"C{n // 3}")
    for limit in (-5, 5):
        ax.axhline(limit, color="k", lw=0.8, ls="--")
    ax.set_xlabel("level k")
    ax.set_ylabel("threshold error after trim (mV)")
    ax.set_xticks(range(1, 16))
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=5, loc="lower center")
    save(fig, "threshold_error.png")

    # DECISION TIME AGAINST OVERDRIVE
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for corner, points in overdrive_curves(curves).items():
        ax.semilogx(points[:, 0], points[:, 1], "o-", ms=3, label=corner)
    ax.axhline(1.7, color="k", lw=0.8, ls="--")
    ax.set_xlabel("overdrive (mV)")
    ax.set_ylabel("clock to q (ns), worst of 3 slices")
    ax.grid(alpha=0.3, which="both")
    ax.legend()
    save(fig, "decision_overdrive.png")

    # NOISE PER CORNER
    parts = noise_parts(run)
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    x = np.arange(len(CORNERS))
    width = 0.8 / (len(NOISE_PARTS) + 1)
    for i, part in enumerate(("vn",) + NOISE_PARTS):
        ax.bar(x + (i - len(NOISE_PARTS) / 2) * width, [parts[c][part] for c in CORNERS], width,
               label="total" if part == "vn" else part.replace("_", " "))
    ax.axhline(1.5, color="k", lw=0.8, ls="--")
    ax.set_xticks(x, CORNERS)
    ax.set_ylabel("input-referred noise, estimate (mV rms)")
    ax.legend(fontsize=7)
    save(fig, "noise_corners.png")

    # MODEL OUTPUT SPECTRUM
    worst, table = least_enob(run)
    worst_enob = table["enob_bits"]
    vfs = full_scale(worst.parent.name.split("_sample_")[0])
    levels = np.array([(k - 8) * vfs / 16 for k in range(1, 16)])
    thresholds = levels + np.array([need(table, f"error_{k}_mv", worst) for k in range(1, 16)]) * 1e-3
    sigma = need(table, "vn_mv", worst) * 1e-3
    frequency, power = flash.spectrum(thresholds, sigma, vfs)
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    ax.plot(np.asarray(frequency)[1:] * 1e-6, np.asarray(power)[1:], lw=0.7)   # DC left out
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dB against full scale")
    ax.set_title(f"model, {worst.parent.name}: {worst_enob:.2f} bits", fontsize=9)
    ax.grid(alpha=0.3)
    save(fig, "spectrum.png")


def main(argv):
    if len(argv) != 4:
        print("usage: plots.py RUN_FOLDER CURVES_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        draw(Path(argv[1]), Path(argv[2]), Path(argv[3]))
    except PlotError as missing:
        print(f"plots: {missing}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
