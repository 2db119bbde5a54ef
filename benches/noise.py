#!/usr/bin/env python3
import re
import sys
import time

import numpy as np

import calibrate
import measure
import rig
import slice_devices
import waveform
from spicepipe import Ngspice, SimError

sys.path.insert(0, str(rig.ROOT))
from model.noise import NoiseModelError, estimate, worst  # noqa: E402

SLICES = (8, 15)
IMBALANCES = (0.001, 0.004)  # differential input beside each trip: regeneration starts from a known side
TRIP_WINDOW = 0.064    # trip search about each level
TRIP_RESOLUTION = 1e-4
FREEZE_DROP = 0.15     # phase-1 operating point: the drain nodes this far below their peak
STEP = 0.002           # differential steps for the transconductances
TRANSRESISTANCE = 1e3  # current-sensing outputs of the noise runs
SWEEP = "dec 5 1e7 1e11"
LOW, HIGH = 1 / 64, 1 / 8  # stretch of exponential growth of op - on, as shares of vdd
NOISE_GROUPS = ("signal_pair", "reference_pair", "tail", "insel")


def instance(k):
    return f"xarr.xs{k}"


def node(cell, k, role):
    return f"{instance(k)}.{cell.nets[role]}"


def thresholds(cell, k, group):
    return [f"@{d.probe(instance(k))}[vth]" for d in cell.groups[group]]


def offsets(k, volts):
    """Slice k's own input sources at a differential input, half on each side."""
    return [f"alter vosp{k} dc = {volts / 2:.9g}", f"alter vosn{k} dc = {-volts / 2:.9g}"]


def trips(c, array):
    """The watched slices' trips on their own input sources, the bus at zero. An extracted slice's
    own offset at the nominal draw can exceed the imbalance, so the runs sit about the trip and not
    about the level."""
    rounds = measure.rounds_for(2 * TRIP_WINDOW, TRIP_RESOLUTION)
    found, edge = calibrate.bisect(array, "vos", measure.levels(c.vfs), TRIP_WINDOW, rounds)
    for k in SLICES:
        if edge[k - 1]:
            raise measure.MeasureError(f"slice {k} trips beyond its level +- {TRIP_WINDOW * 1e3:g} mV")
    return {k: float(found[k - 1]) for k in SLICES}


# ---- TRANSIENT ---------------------------------------------------------------------------------

def transient_vectors(cell):
    names = ["v(xarr.ck)"]
    for k in SLICES:
        names += [f"v({node(cell, k, n)})" for n in ("dp", "dn", "op", "on")]
        names += thresholds(cell, k, "latch_nmos") + thresholds(cell, k, "latch_pmos")
    return names


def run_transient(c, cell, sim, trip, imbalance):
    """One decision from the reset state with every watched slice at its trip + imbalance."""
    path = c.dir / f"noise_tran_{'plus' if imbalance > 0 else 'minus'}.dat"
    lines = [line for k in SLICES for line in offsets(k, trip[k] + imbalance)]
    names = transient_vectors(cell)
    sim.run(*lines, f"tran 2p {rig.FIRST_EDGE + 1.9e-9:.4g} 0 2p", f"wrdata {path} {' '.join(names)}", "destroy all")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(names):
        raise measure.MeasureError(f"{path.name} holds {table.shape} numbers, not {len(names)} vectors")
    data = {name: table[:, 2 * n + 1] for n, name in enumerate(names)}
    data["time"] = table[:, 0]
    return data


def differences(cell, data, k, a, b):
    return data[f"v({node(cell, k, a)})"] - data[f"v({node(cell, k, b)})"]


def difference_at(cell, data, k, a, b, when):
    return float(np.interp(when, data["time"], differences(cell, data, k, a, b)))


def phases(c, cell, plus, minus, k):
    """Phase boundaries and the phase-1 slope of slice k (Nuzzo et al., section IV.A), from its
    decisions either side of its trip."""
    data, t = plus, plus["time"]
    dp, dn = data[f"v({node(cell, k, 'dp')})"], data[f"v({node(cell, k, 'dn')})"]
    op, on = data[f"v({node(cell, k, 'op')})"], data[f"v({node(cell, k, 'on')})"]
    drain, out = (dp + dn) / 2, (op + on) / 2
    vth_n = np.mean([data[name] for name in thresholds(cell, k, "latch_nmos")], axis=0)
    vth_p = np.mean([np.abs(data[name]) for name in thresholds(cell, k, "latch_pmos")], axis=0)

    # Phase 1 starts at the drain nodes' peak after the clock edge
    edge = waveform.crossing(t, data["v(xarr.ck)"], c.vdd / 2, "rise")
    near = (t >= edge) & (t <= edge + 0.5e-9)
    start = t[near][np.argmax(drain[near])]
    freeze = waveform.crossing(t, drain, drain[near].max() - FREEZE_DROP, "fall", after=start)
    slope = -waveform.slope(t, drain, freeze, 20e-12)

    # Latch NMOS on, then latch PMOS on
    end1 = waveform.crossing(t, out - drain - vth_n, 0, "rise", after=freeze)
    end2 = waveform.crossing(t, c.vdd - out - vth_p, 0, "rise", after=end1)

    # Regeneration, on half the difference of the two decisions: an extracted slice's outputs
    # take a kick from the clock that is the same in both and would spoil the fit.
    grown = (op - on - np.interp(t, minus["time"], differences(cell, minus, k, "op", "on"))) / 2
    tau, _, deviation = waveform.growth(t, grown, LOW * c.vdd, HIGH * c.vdd)
    middle = waveform.crossing(t, np.abs(grown), np.sqrt(LOW * HIGH) * c.vdd, "rise", after=end1)

    def at(when):
        return {n: float(np.interp(when, t, v)) for n, v in (("drain", drain), ("out", out))}

    return {"edge": edge, "start": start, "freeze": freeze, "end1": end1, "end2": end2, "slope": slope,
            "tau": tau, "fit_deviation": deviation, "middle": middle,
            "hold1": at(freeze), "hold2": at((end1 + end2) / 2), "hold3": at(middle)}


# ---- FROZEN OPERATING POINTS -------------------------------------------------------------------

def frozen_body(c, cell):
    """The array with the clock held high through the clock buffer, the bus source as the noise
    input, and slices 8 and 15 held at a point of their decision by sources on dp, dn, op, on. The
    sources' current differences come out as voltages for .noise."""
    body = []
    for line in calibrate.body(c):
        line = re.sub(r"^vclk clk_s 0 pulse\(.*\)$", "vclk clk_s 0 dc {vdd}", line)
        line = re.sub(r"^vbp busp_s 0 dc (\{vcm[^}]*\})$", r"vbp busp_s 0 dc \1 ac 1", line)
        body.append(line)
    if "vclk clk_s 0 dc {vdd}" not in body or not any(re.match(r"vbp busp_s 0 dc \{vcm[^}]*\} ac 1$", line) for line in body):
        rig.fail("calibrate's array body no longer has the clock and bus sources that the noise bench holds")
    for k in SLICES:
        for n in ("dp", "dn", "op", "on"):
            body.append(f"vh{n}{k} {node(cell, k, n)} 0 dc {{vdd}}")
        body += [f"hx{k}a nx{k}a 0 vhdp{k} {TRANSRESISTANCE:g}", f"hx{k} nx{k} nx{k}a vhdn{k} {-TRANSRESISTANCE:g}",
                 f"ho{k}a no{k}a 0 vhop{k} {TRANSRESISTANCE:g}", f"ho{k} no{k} no{k}a vhon{k} {-TRANSRESISTANCE:g}"]
    return body


def write_frozen_deck(c, cell):
    deck = c.dir / "noise_frozen.sp"
    text = [f"* noise frozen operating points at {c.name}", f".include {c.header}", f".include {c.netlist}",
            f".include {rig.ROOT / 'cells' / 'humslice.spice'}", *frozen_body(c, cell), ".end"]
    deck.write_text("\n".join(text) + "\n")
    return deck


def hold(k, drain_p, drain_n, out_p, out_n):
    return [f"alter vhdp{k} dc = {drain_p:.9g}", f"alter vhdn{k} dc = {drain_n:.9g}",
            f"alter vhop{k} dc = {out_p:.9g}", f"alter vhon{k} dc = {out_n:.9g}"]


def currents(sim, *lines):
    names = [f"i(vh{n}{k})" for k in SLICES for n in ("dp", "dn", "op", "on")]
    text = sim.run(*lines, "op", *(f"print {n}" for n in names), "destroy all")
    return {n: measure.value(text, n) for n in names}


def difference(i, k, side):
    a, b = ("dp", "dn") if side == "x" else ("op", "on")
    return i[f"i(vh{a}{k})"] - i[f"i(vh{b}{k})"]


def noise_spectrum(c, sim, k, side, name):
    path = c.dir / f"noise_{name}_{k}.raw"
    sim.run("destroy all", f"noise v(n{side}{k}) vbp {SWEEP} 1", "setplot noise1", "set filetype=ascii",
            f"write {path}", "destroy all")
    vectors = waveform.read_raw(path.read_text())
    path.unlink()
    return vectors


def groups(cell, k):
    found = {g: tuple(d.probe(instance(k)) for d in cell.groups[g]) for g in NOISE_GROUPS}
    return found | {"taps": ("xarr.xlad.",)}


def densities(c, cell, sim, k, side, name, duration):
    """White current densities (A^2/Hz) by group, each the spectrum weighted as an integrator of the
    given duration sees it."""
    vectors = noise_spectrum(c, sim, k, side, name)
    grouped = waveform.group_noise(waveform.device_noise(vectors), groups(cell, k) if side == "x" else {})
    f = vectors["frequency"]
    return {g: waveform.window_density(f, density / TRANSRESISTANCE ** 2, duration) for g, density in grouped.items()}


def transients(c, cell, array, trip):
    """The two decisions about each watched slice's trip, run in an array process whose deck saves
    transient_vectors(cell), and their phases. Returns (plus, minus, timing, imbalance)."""
    for imbalance in IMBALANCES:
        plus, minus = (run_transient(c, cell, array.sim, trip, sign * imbalance) for sign in (1, -1))
        try:
            return plus, minus, {k: phases(c, cell, plus, minus, k) for k in SLICES}, imbalance
        except measure.MeasureError as slow:
            # A latch too slow to regenerate from the smallest imbalance within the evaluate phase
            # is timed again from a larger one, so that its noise is still estimated.
            print(f"note: no regeneration fit at {imbalance * 1e3:g} mV beside the trip ({slow})")
    raise measure.MeasureError(f"no regeneration fit at any imbalance up to {IMBALANCES[-1] * 1e3:g} mV")


def estimate_noise(c, cell, decisions, trip):
    """The three-phase estimate of each watched slice from its two transients and its frozen
    operating points. Returns (params, figures, results) by slice."""
    plus, minus, timing, imbalance = decisions
    kelvin = 273.15 + c.temp

    sim = Ngspice(write_frozen_deck(c, cell), c.dir / "noise_frozen.ngspice.log")
    sim.run("option sparse", "set sqrnoise", *(line for k in SLICES for line in offsets(k, trip[k])))
    params, figures = {}, {}
    for k in SLICES:
        p = timing[k]
        phase2 = p["end2"] - p["end1"]
        gain1 = abs(difference_at(cell, plus, k, "dp", "dn", p["end1"]) - difference_at(cell, minus, k, "dp", "dn", p["end1"])) / (2 * imbalance)
        gain = abs(difference_at(cell, plus, k, "op", "on", p["end2"]) - difference_at(cell, minus, k, "op", "on", p["end2"])) / (2 * imbalance)

        # Phase 1: drain current, signal gm, drain-node densities
        h = p["hold1"]
        base = hold(k, h["drain"], h["drain"], h["out"], h["out"])
        i0 = currents(sim, *base)
        current = abs(i0[f"i(vhdp{k})"] + i0[f"i(vhdn{k})"]) / 2
        up = currents(sim, *offsets(k, trip[k] + STEP / 2))
        down = currents(sim, *offsets(k, trip[k] - STEP / 2))
        sim.run(*offsets(k, trip[k]))
        gm_signal = abs(difference(up, k, "x") - difference(down, k, "x")) / STEP
        cx = current / p["slope"]

        # The tail is still turning on early in phase 1, so gm is below its frozen value there. Signal
        # and pair noise both follow gm, so phase 1 lasts the time that gives the transient's phase-1
        # gain at the frozen gm.
        phase1 = gain1 * cx / gm_signal
        d1 = densities(c, cell, sim, k, "x", "phase1", phase1)

        # Phase 2: latch NMOS transconductance and output density
        h = p["hold2"]
        up = currents(sim, *hold(k, h["drain"] + STEP / 2, h["drain"] - STEP / 2, h["out"], h["out"]))
        down = currents(sim, *hold(k, h["drain"] - STEP / 2, h["drain"] + STEP / 2, h["out"], h["out"]))
        gm_latch_n = abs(difference(up, k, "o") - difference(down, k, "o")) / STEP
        sim.run(*hold(k, h["drain"], h["drain"], h["out"], h["out"]))
        d2 = densities(c, cell, sim, k, "o", "phase2", phase2)

        # Phase 3: the latch's negative conductance, output density
        h = p["hold3"]
        up = currents(sim, *hold(k, h["drain"], h["drain"], h["out"] + STEP / 2, h["out"] - STEP / 2))
        down = currents(sim, *hold(k, h["drain"], h["drain"], h["out"] - STEP / 2, h["out"] + STEP / 2))
        gm_latch = abs(difference(up, k, "o") - difference(down, k, "o")) / STEP
        sim.run(*hold(k, h["drain"], h["drain"], h["out"], h["out"]))
        d3 = densities(c, cell, sim, k, "o", "phase3", p["tau"])

        cout = gm_latch * p["tau"]
        params[k] = {"temperature": kelvin, "cx": cx, "cout": cout, "gm_signal": gm_signal,
                     "phase1": phase1, "phase2": phase2, "tau": p["tau"], "gm_latch_n": gm_latch_n,
                     "densities_phase1": d1, "density_phase2": d2["other"], "density_phase3": d3["other"]}
        figures[k] = {"trip_offset_mv": (trip[k] - measure.levels(c.vfs)[k - 1]) * 1e3, "current_ua": current * 1e6, "gm_latch_n_us": gm_latch_n * 1e6, "gm_latch_us": gm_latch * 1e6,
                      "cout_ff": cout * 1e15, "phase1_ps": phase1 * 1e12,
                      "discharge_ps": (p["end1"] - p["start"]) * 1e12, "phase2_ps": phase2 * 1e12,
                      "tau_fit_deviation": p["fit_deviation"],
                      "gain_phase1_transient": gain1, "gain_transient": gain}
    sim.close()
    return params, figures, {k: estimate(params[k]) for k in SLICES}


def main():
    c = rig.Corner()
    begin = time.time()

    # Slice nets and devices by their connections
    cell = slice_devices.find(slice_devices.read(c.netlist))
    print(f"note: slice nets ({' '.join(cell.nets)}): {' '.join(cell.nets.values())}")
    print(f"note: slice devices by group: {', '.join(f'{g} {len(ds)}' for g, ds in cell.groups.items())}")

    # Trips and transient of the array
    deck = rig.write_deck(c, "noise_tran", calibrate.body(c), transient_vectors(cell))
    array = rig.Array(c, deck, c.dir / "noise_tran.ngspice.log")
    trip = trips(c, array)
    decisions = transients(c, cell, array, trip)
    array.close()

    params, figures, results = estimate_noise(c, cell, decisions, trip)
    name, result = worst({f"slice{k}": results[k] for k in SLICES})
    k = int(name[len("slice"):])
    mv = 1e3
    print("note: vn_mv is an estimate from .noise densities at frozen operating points and the three-phase latch model")
    print(f"vn_mv = {result['total'] * mv:.4f}")
    print(f"worst_slice = {k}")
    print(f"imbalance_mv = {decisions[3] * mv:g}")
    for contribution, value in result["contributions"].items():
        print(f"{contribution}_mv = {value * mv:.4f}")
    print(f"cx_ff = {params[k]['cx'] * 1e15:.3f}")
    print(f"tau_ps = {params[k]['tau'] * 1e12:.3f}")
    print(f"gm_signal_us = {params[k]['gm_signal'] * 1e6:.2f}")
    for j in SLICES:
        print(f"s{j}_vn_mv = {results[j]['total'] * mv:.4f}")
        for contribution, value in results[j]["contributions"].items():
            print(f"s{j}_{contribution}_mv = {value * mv:.4f}")
        print(f"s{j}_cx_ff = {params[j]['cx'] * 1e15:.3f}")
        print(f"s{j}_tau_ps = {params[j]['tau'] * 1e12:.3f}")
        print(f"s{j}_gm_signal_us = {params[j]['gm_signal'] * 1e6:.2f}")
        for figure, value in figures[j].items():
            print(f"s{j}_{figure} = {value:.4g}")
        print(f"s{j}_gain_model = {results[j]['gain_phase1'] * results[j]['gain_phase2']:.4g}")
    print(f"minutes_run = {(time.time() - begin) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, SimError, NoiseModelError) as failure:
        rig.fail(str(failure))
