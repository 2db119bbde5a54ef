#!/usr/bin/env python3
import math

import numpy as np

import measure
import rig
from rig import N
from spicepipe import SimError

SOURCE = 100.0                 # ohm on each input line, as the benches drive the bus
SWEEP = "dec 20 1e6 2e10"
LOW = 10e6                     # capacitance is read well below the pole


def body(c):
    qs = " ".join(f"q{k}" for k in range(1, N + 1))
    lines = rig.supplies(c) + rig.trim_sources(c) + rig.q_loads()
    lines = ["vclk clk_s 0 dc 0" if line.startswith("vclk ") else line for line in lines]
    lines += ["vbp busp_s 0 dc {vcm} ac 0.5", f"rbp busp_s inp {SOURCE:g}",
              "vbn busn_s 0 dc {vcm} ac 0.5 180", f"rbn busn_s inn {SOURCE:g}"]
    lines.append(f"xtop inp inn vrt vrb clk cal fineb {rig.trim_pins()} {qs} avdd avss humslice")
    return lines


def input_capacitance(frequency, source, line, resistance, at=LOW):
    """Capacitance that a line presents, from the current through its source resistance: the
    imaginary part of the admittance over 2 pi f, at the sweep point nearest `at`."""
    f = np.asarray(frequency, dtype=float)
    vs, vl = np.asarray(source, dtype=complex), np.asarray(line, dtype=complex)
    if f.size < 2 or vs.shape != f.shape or vl.shape != f.shape or resistance <= 0:
        raise measure.MeasureError("input capacitance needs matching frequency, source and line samples")
    n = int(np.argmin(np.abs(np.log(f / at))))
    admittance = (vs[n] - vl[n]) / (resistance * vl[n])
    return admittance.imag / (2 * math.pi * f[n])


def bandwidth(frequency, gain):
    """The first frequency at which |gain| falls to 1/sqrt(2) of its value at the lowest one,
    interpolated on log frequency. A sweep that never falls that far gives no figure."""
    f, g = np.asarray(frequency, dtype=float), np.abs(np.asarray(gain, dtype=complex))
    if f.size < 2 or g.shape != f.shape or np.any(np.diff(f) <= 0) or g[0] <= 0:
        raise measure.MeasureError("bandwidth needs increasing frequencies and matching gains")
    level = g[0] / math.sqrt(2)
    below = np.flatnonzero(g < level)
    if not below.size:
        raise measure.MeasureError(f"the gain stays above -3 dB up to {f[-1]:.3g} Hz")
    n = below[0]
    share = (g[n - 1] - level) / (g[n - 1] - g[n])
    return float(np.exp(np.log(f[n - 1]) + share * (np.log(f[n]) - np.log(f[n - 1]))))


def main():
    c = rig.Corner()
    names = ["busp_s", "inp", "busn_s", "inn"]
    deck = rig.write_deck(c, "inputs", body(c), [f"v({name})" for name in names])
    sim = rig.Ngspice(deck, c.dir / "inputs.ngspice.log")
    path = c.dir / "inputs.data"
    parts = {f"{part}_{name}": f"{part}(v({name}))" for name in names for part in ("real", "imag")}
    sim.run("op", f"ac {SWEEP}", *(f"let {name} = {expression}" for name, expression in parts.items()),
            f"wrdata {path} {' '.join(parts)}", "destroy all")
    sim.close()
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(parts):
        raise measure.MeasureError(f"{path.name} holds {table.shape} numbers, not {len(parts)} vectors")
    f = table[:, 0]
    v = {name: table[:, 4 * n + 1] + 1j * table[:, 4 * n + 3] for n, name in enumerate(names)}
    cap_p = input_capacitance(f, v["busp_s"], v["inp"], SOURCE)
    cap_n = input_capacitance(f, v["busn_s"], v["inn"], SOURCE)
    f3 = bandwidth(f, (v["inp"] - v["inn"]) / (v["busp_s"] - v["busn_s"]))
    print("note: small-signal input with the clock held low (every slice in reset, tracking its input)")
    print(f"input_cap_p_pf = {cap_p * 1e12:.4f}")
    print(f"input_cap_n_pf = {cap_n * 1e12:.4f}")
    print(f"bandwidth_ghz = {f3 * 1e-9:.4f}")
    print(f"pole_ns = {1 / (2 * math.pi * f3) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, SimError) as failure:
        rig.fail(str(failure))
