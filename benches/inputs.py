#!/usr/bin/env python3
import math
import re

import numpy as np

import measure
import rig
import waveform
from rig import N
from spicepipe import SimError

SOURCE = 100.0                 # ohm on each input line, as the benches drive the bus
SWEEP = "dec 20 1e6 2e10"
LOW = 10e6                     # capacitance is read well below the pole
CM_SENSE = "xarr.xrcm"         # the common-mode sense resistors' instances (cells/gen_humslice.py)


def body(c):
    qs = " ".join(f"q{k}" for k in range(1, N + 1))
    lines = rig.supplies(c) + rig.trim_sources(c) + rig.q_loads()
    lines = ["vclk clk_s 0 dc 0" if line.startswith("vclk ") else line for line in lines]
    lines += ["vbp busp_s 0 dc {vcm} ac 0.5", f"rbp busp_s inp {SOURCE:g}",
              "vbn busn_s 0 dc {vcm} ac 0.5 180", f"rbn busn_s inn {SOURCE:g}"]
    lines.append(f"xtop inp inn vrt vrb cmo clk cal fineb {rig.trim_pins()} {qs} avdd avss humslice")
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


def dc_load(source_diff, line_diff, resistance=SOURCE):
    """What a dc load across the bus takes from a differential input through the source resistance
    on each line: the loss (source difference less line difference, V) and the load's resistance
    across the lines (ohm) that gives it."""
    loss = source_diff - line_diff
    if source_diff <= 0 or not 0 < loss < source_diff:
        raise measure.MeasureError(f"no dc load to read: source {source_diff:.6g} V, lines {line_diff:.6g} V")
    return loss, line_diff / (loss / (2 * resistance))


def rms_noise(frequency, density):
    """rms of a one-sided output noise density (V^2/Hz, ngspice with sqrnoise) over the sweep, trapezoids on the frequency."""
    f, s = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if f.size < 2 or s.shape != f.shape or np.any(np.diff(f) <= 0) or np.any(s < 0):
        raise measure.MeasureError("noise needs increasing frequencies and matching non-negative densities")
    return float(math.sqrt(np.trapezoid(s, f)))


def cm_sense_figures(c, sim):
    """The common-mode sense resistors' load and noise at the input, clock low: the loss of the line
    difference at level 15 through the 100 ohm sources (no other dc load sits across the bus), and
    the rms noise of the line difference over the sweep from the sense resistors and from all."""
    level = 7 * c.vfs / 16
    text = sim.run(f"alter vbp dc = {c.vcm + level / 2:.9g}", f"alter vbn dc = {c.vcm - level / 2:.9g}", "op",
                   "print v(busp_s)-v(busn_s)", "print v(inp)-v(inn)", "print v(cmo)", "destroy all")
    numbers = [float(x) for x in re.findall(r"(?m)^\S+ = (\S+)$", text)]
    if len(numbers) != 3:
        raise measure.MeasureError(f"the dc run printed {len(numbers)} of its 3 values")
    loss, across = dc_load(numbers[0], numbers[1])
    sim.run(f"alter vbp dc = {c.vcm:.9g}", f"alter vbn dc = {c.vcm:.9g}")
    path = c.dir / "inputs_noise.raw"
    sim.run("save all", "set sqrnoise", f"noise v(inp,inn) vbp {SWEEP} 1", "setplot noise1", "set filetype=ascii", f"write {path}", "destroy all")
    vectors = waveform.read_raw(path.read_text())
    devices = waveform.device_noise(vectors)
    sense = [name for name in devices if CM_SENSE in name]
    if len(sense) < 2:
        raise measure.MeasureError(f"the noise plot holds no sense resistors ({CM_SENSE}*)")
    f = vectors["frequency"]
    return {"cm_sense_loss_mv": loss * 1e3, "cm_sense_kohm": across / 2e3, "cmo_v": numbers[2],
            "cm_sense_noise_uv": rms_noise(f, np.sum([devices[n] for n in sense], axis=0)) * 1e6,
            "line_noise_uv": rms_noise(f, vectors["onoise_spectrum"]) * 1e6}


def main():
    c = rig.Corner()
    names = ["busp_s", "inp", "busn_s", "inn"]
    deck = rig.write_deck(c, "inputs", body(c), [f"v({name})" for name in names] + ["v(cmo)"])
    sim = rig.Ngspice(deck, c.dir / "inputs.ngspice.log")
    path = c.dir / "inputs.data"
    parts = {f"{part}_{name}": f"{part}(v({name}))" for name in names for part in ("real", "imag")}
    sim.run("op", f"ac {SWEEP}", *(f"let {name} = {expression}" for name, expression in parts.items()),
            f"wrdata {path} {' '.join(parts)}", "destroy all")
    sense = cm_sense_figures(c, sim)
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
    print("note: cm_sense_loss_mv is the line difference lost at level 15 through the 100 ohm sources, all dc loads across the bus")
    print("note: the noise figures are the rms of v(inp) - v(inn) over 1 MHz to 20 GHz, clock low")
    print(f"cm_sense_loss_mv = {sense['cm_sense_loss_mv']:.4f}")
    print(f"cm_sense_kohm = {sense['cm_sense_kohm']:.1f}")
    print(f"cmo_v = {sense['cmo_v']:.5f}")
    print(f"cm_sense_noise_uv = {sense['cm_sense_noise_uv']:.4f}")
    print(f"line_noise_uv = {sense['line_noise_uv']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, SimError) as failure:
        rig.fail(str(failure))
