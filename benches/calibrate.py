#!/usr/bin/env python3
import re
import sys
import time

import numpy as np

import measure
import noise
import rig
import slice_devices
import waveform
from rig import N
from spicepipe import SimError

sys.path.insert(0, str(rig.ROOT))
from model import flash, ladder, trim  # noqa: E402
from model.noise import NoiseModelError, worst as worst_estimate  # noqa: E402

CODE_ZERO_WINDOW = 0.064   # +-64 mV about each level: four times the untrimmed offset budget's sigma and more
LAST_WINDOW = 0.008        # +-8 mV about zero in cal mode: a step (<= 3.8 mV) and margin
FINAL_WINDOW = 0.0035      # +-3.5 mV about step 4b's trip, five rounds: final trips lay within 1.8 mV of it
RESOLUTION = 0.00025       # 0.25 mV (DR5)
MODEL_WINDOW = 0.016       # +-16 mV about the predicted trip of a model point
MODEL_CODES = (12, 31)     # two more magnitudes on each bank of every slice for the trim model
NOMINAL_STEP = 0.0026      # the planned step at tt, only to predict where the model points lie


def bus_wires():
    """The top cell's bus wire loads, read from its netlist so that both stay the same."""
    text = (rig.ROOT / "cells" / "humslice.spice").read_text()
    found = re.findall(r"(?m)^cwbus([pn]) in([pn]) avss (\S+)", text)
    if len(found) != 2:
        rig.fail("cells/humslice.spice has no cwbusp and cwbusn wire loads to copy")
    return [f"cwbus{side} bus{side} avss {value}" for side, _, value in found]


def parse_options(options):
    """calibrate's options: --fine (the fine range) and --cm-offset VOLTS (the input bus's common mode
    moved from the corner's vcm; the ladder follows through cmo). Returns (fine, cm_offset)."""
    fine, cm_offset, rest = False, 0.0, list(options)
    while rest:
        option = rest.pop(0)
        if option == "--fine" and not fine:
            fine = True
        elif option == "--cm-offset" and rest and cm_offset == 0.0:
            try:
                cm_offset = float(rest.pop(0))
            except ValueError:
                raise ValueError("--cm-offset takes a number of volts") from None
            if not -0.2 <= cm_offset <= 0.2 or cm_offset == 0.0:
                raise ValueError(f"--cm-offset {cm_offset:g} V: give a non-zero offset within 0.2 V")
        else:
            raise ValueError(f"calibrate takes --fine and --cm-offset VOLTS, not {' '.join(options)}")
    return fine, cm_offset


def bus_cm(cm_offset=0.0):
    """The bus sources' dc value as a parameter expression: the corner's vcm, moved by the offset."""
    return f"{{vcm{cm_offset:+.9g}}}" if cm_offset else "{vcm}"


def body(c):
    lines = rig.supplies(c) + rig.trim_sources(c) + rig.q_loads() + bus_wires()
    cm = bus_cm(c.cm_offset)
    lines += [f"vbp busp_s 0 dc {cm}", "rbp busp_s busp 100", f"vbn busn_s 0 dc {cm}", "rbn busn_s busn 100"]
    # Offset sources, 0 V in use, half on each side so that the pair's common mode stays put (the
    # four-input latch's trip moves with the signal pair's common mode against the reference pair's).
    for k in range(1, N + 1):
        lines.append(f"vosp{k} inp{k} busp dc 0")         # normal path
        lines.append(f"vosn{k} inn{k} busn dc 0")
        lines.append(f"vcsp{k} cp{k} t{k} dc 0")          # calibration path only
        lines.append(f"vcsn{k} cn{k} t{16 - k} dc 0")
    ins = " ".join(f"inp{k} inn{k}" for k in range(1, N + 1))
    cals = " ".join(f"cp{k} cn{k}" for k in range(1, N + 1))
    taps = " ".join(f"t{k}" for k in range(1, N + 1))
    qs = " ".join(f"q{k}" for k in range(1, N + 1))
    lines.append(f"xarr {ins} {cals} {taps} vrt vrb cmo clk cal fineb {rig.trim_pins()} {qs} avdd avss humslice_array")
    return lines


def bisect(array, pair, centre, window, rounds):
    """Bisection of every slice's trip on its own pair of offset sources (+v/2 on the p side, -v/2 on
    the n side), all slices in the same cycles."""
    search = measure.Bisection(centre - window, centre + window)
    for _ in range(rounds):
        probe = search.probe()
        array.sim.run(*(f"alter {pair}{side}{k} dc = {sign * probe[k - 1] / 2:.9g}"
                        for side, sign in (("p", 1), ("n", -1)) for k in range(1, N + 1)))
        search.update(array.decide())
    array.sim.run(*(f"alter {pair}{side}{k} dc = 0" for side in "pn" for k in range(1, N + 1)))
    return search.trip(), search.at_edge()


def cal_trips(array, centre):
    """Cal-mode trips of every slice at its present code, on the cp sources, bisected about the
    predicted centre and again over the code-zero window where a trip ends at the edge."""
    def decide(lanes, probe):
        array.sim.run(*(f"alter vcs{side}{k + 1} dc = {sign * probe[n] / 2:.9g}"
                        for side, sign in (("p", 1), ("n", -1)) for n, k in enumerate(lanes)))
        return array.decide()[lanes]

    found = measure.windowed_trips(decide, centre, MODEL_WINDOW, centre - CODE_ZERO_WINDOW,
                                   centre + CODE_ZERO_WINDOW, RESOLUTION)
    array.sim.run(*(f"alter vcs{side}{k} dc = 0" for side in "pn" for k in range(1, N + 1)))
    return found


def model_codes():
    """Both magnitudes on both banks of every slice, so that holding out a slice's point at 31 still
    leaves it a point on that bank."""
    return [(bank, magnitude) for magnitude in MODEL_CODES for bank in (measure.DP, measure.DN)]


def trim_points(array, side, mag, trip_m, trip_m1, edge_m, edge_m1, flagged):
    """The cal-mode trips of the last step and of four more codes a slice (MODEL_CODES on each
    bank), each bisected about a trip predicted from the step of the last step, then from the
    slice's own step at the smaller magnitude. Returns the points as (level, side, magnitude,
    trip) and the number left out at a window's edge."""
    lanes = np.arange(1, N + 1)
    points = [(lanes, side, mag, trip_m, edge_m), (lanes, side, np.minimum(mag + 1, 31), trip_m1, edge_m1)]
    step = np.median((side * (trip_m1 - trip_m))[~flagged]) if (~flagged).any() else NOMINAL_STEP
    offset = trip_m - side * mag * step
    steps = {measure.DP: step, measure.DN: step}
    for bank, magnitude in model_codes():
        array.set_codes(np.full(N, bank), np.full(N, magnitude))
        found, edge, _ = cal_trips(array, offset + bank * magnitude * steps[bank])
        points.append((lanes, np.full(N, bank), np.full(N, magnitude), found, edge))
        if magnitude == MODEL_CODES[0]:
            steps[bank] = bank * (found - offset) / magnitude
    level, bank, magnitude, found, edge = (np.concatenate(column) for column in zip(*points))
    return trim.distinct(level[~edge], bank[~edge], magnitude[~edge], found[~edge]), int(np.sum(edge))


def cal_gates(cell, vdd):
    """Every slice's switch gates and the rail each ends on once cal is low."""
    return {f"{k}:{role}": (f"v({noise.node(cell, k, role)})", rail)
            for k in range(1, N + 1) for role, rail in (("cali", 0.0), ("calb", vdd))}


def cal_settling(c, cell, array):
    """cal from vdd to 0 as at the search's end, launched on the falling clock edge through the
    logic's output cell: the time from the pin's vdd/2 crossing to the slowest switch gate within 2%
    of vdd of its rail, and that gate."""
    fall = rig.FIRST_EDGE + rig.PERIOD / 2
    stop = fall + 2 * rig.PERIOD
    gates = cal_gates(cell, c.vdd)
    data = c.dir / "cal_settle.data"
    # vcal keeps a PWL from here on, so an alter of its dc value no longer acts in a transient and
    # cal stays at 0 for the rest of the run, as the bench needs.
    array.sim.run(f"alter @vcal[pwl] = [ 0 {c.vdd} {fall:.4g} {c.vdd} {fall + 100e-12:.4g} 0 ]",
                  f"tran 10p {stop:.4g} 0 10p",
                  f"wrdata {data} v(cal) " + " ".join(node for node, _ in gates.values()), "destroy all")
    array.sim.run(f"alter @vcal[pwl] = [ 0 0 {stop:.4g} 0 ]", "alter vcal dc = 0")
    try:
        table = np.loadtxt(data, ndmin=2)
    except (OSError, ValueError) as garbled:
        raise measure.MeasureError(f"{data} can't be read: {garbled}") from None
    if table.shape[1] != 2 * (len(gates) + 1):
        raise measure.MeasureError(f"{data} has {table.shape[1]} columns, not {2 * (len(gates) + 1)}")
    waves = {name: (table[:, 2 * n + 3], rail) for n, (name, (_, rail)) in enumerate(gates.items())}
    return waveform.settling(table[:, 0], table[:, 1], waves, c.vdd)


def model_figures(c, cell, array, trip0, edge0, trips, points, cm):
    """The noise estimate of this corner (DR9), the trim model's held-out error and the flash's
    ENOB. Slices 8 and 15 run at code zero about their trips of step 2 in this process, then the
    frozen operating points in a second ngspice beside it."""
    begin = time.time()
    array.set_codes(np.full(N, measure.DP), np.zeros(N, dtype=int))
    array.set("vbp", cm)
    array.set("vbn", cm)
    if any(edge0[k - 1] for k in noise.SLICES):
        raise measure.MeasureError(f"slices {noise.SLICES} need their code-zero trips for the noise estimate")
    watched = {k: float(trip0[k - 1]) for k in noise.SLICES}
    decisions = noise.transients(c, cell, array, watched)
    _, _, estimates = noise.estimate_noise(c, cell, decisions, watched)
    noisiest, estimate = worst_estimate({f"slice{k}": estimates[k] for k in noise.SLICES})
    sigma = estimate["total"]
    noise_minutes = (time.time() - begin) / 60

    (level, bank, magnitude, found), dropped = points
    np.savetxt(c.dir / "trim_points.csv", np.column_stack([level, bank, magnitude, found * 1e3]),
               fmt=["%d", "%d", "%d", "%.4f"], delimiter=",", header="level,side,magnitude,trip_mv", comments="")
    held_out = trim.held_out_errors(level, bank, magnitude, found, c.vfs)
    model = trim.fit(level, bank, magnitude, found, c.vfs)
    enob, sinad = flash.replay(trips, sigma, c.vfs)

    mv = 1e3
    return {"enob_bits": f"{enob:.4f}", "sinad_db": f"{sinad:.3f}",
            "vn_mv": f"{sigma * mv:.4f}", "vn_slice": noisiest[len("slice"):], "noise_minutes": f"{noise_minutes:.2f}",
            "model_error_mv": f"{np.max(np.abs(held_out)) * mv:.4f}",
            "model_worst_level": int(level[np.argmax(np.abs(held_out))]),
            "model_rms_mv": f"{np.sqrt(np.mean(held_out ** 2)) * mv:.4f}",
            "model_points": level.size, "model_points_dropped": dropped,
            "model_step_mv": f"{float(model.curve(measure.DP, 1)) * mv:.4f}",
            "model_step_dn_mv": f"{-float(model.curve(measure.DN, 1)) * mv:.4f}",
            "model_range_mv": f"{float(model.curve(measure.DP, 31)) * mv:.3f}",
            "model_range_dn_mv": f"{-float(model.curve(measure.DN, 31)) * mv:.3f}",
            "model_overdrive_mv": f"{model.overdrive * mv:.1f}",
            "model_scale_min": f"{np.min(model.scales):.4f}", "model_scale_max": f"{np.max(model.scales):.4f}"}


def main():
    c = rig.Corner()
    try:
        fine, cm_offset = parse_options(sys.argv[1:])
    except ValueError as wrong:
        rig.fail(str(wrong))
    if fine:
        c.use_fine_range()
    c.move_common_mode(cm_offset)
    cm = c.vcm + cm_offset          # the input bus's common mode; the ladder's centre follows it on cmo
    start = time.time()
    cell = slice_devices.find(slice_devices.read(c.netlist))
    save = [f"v(t{k})" for k in range(1, N + 1)] + ["v(vrt)", "v(vrb)", "v(cmo)"] + noise.transient_vectors(cell)
    save += ["v(cal)"] + [node for node, _ in cal_gates(cell, c.vdd).values()]
    deck = rig.write_deck(c, "calibrate", body(c), save)
    array = rig.Array(c, deck, c.dir / "calibrate.ngspice.log")
    ideal = measure.levels(c.vfs)

    # 1. Taps and span from the operating point (clk low: every slice in reset).
    text = array.sim.run("op", *(f"print v(t{k})" for k in range(1, N + 1)), "print v(vrt)", "print v(vrb)",
                         "print v(cmo)", "destroy all")
    taps = np.array([measure.value(text, f"v(t{k})") for k in range(1, N + 1)])
    tapdiff = taps - taps[::-1]                                   # v(t_k) - v(t_16-k)
    span = measure.value(text, "v(vrt)") - measure.value(text, "v(vrb)")
    ladder_centre = (measure.value(text, "v(vrt)") + measure.value(text, "v(vrb)")) / 2
    sensed = measure.value(text, "v(cmo)")
    span_loss = (1 - span / (c.vfs / 2)) * ideal[-1]             # at levels 1 and 15
    level_error = np.max(np.abs(ladder.level_errors(taps, c.vfs)))

    # 2. Trip at code zero, normal mode, on the inp sources (bus at zero).
    rounds = measure.rounds_for(2 * CODE_ZERO_WINDOW, RESOLUTION)
    trip0, edge0 = bisect(array, "vos", ideal, CODE_ZERO_WINDOW, rounds)
    untrimmed = trip0 - tapdiff

    # 3. The search in cal mode.
    side, mag = array.search()

    # 4. Last step in cal mode: trips at m and m+1 on the side the search chose, on the cp sources.
    rounds = measure.rounds_for(2 * LAST_WINDOW, RESOLUTION)
    trip_m, edge_m = bisect(array, "vcs", np.zeros(N), LAST_WINDOW, rounds)
    array.set_codes(side, np.minimum(mag + 1, 31))
    trip_m1, edge_m1 = bisect(array, "vcs", np.zeros(N), LAST_WINDOW, rounds)
    final_mag, flagged = measure.last_step(mag, trip_m, trip_m1)

    # 4a. Trim model points in cal mode (main range at the corner's common mode only)
    fit_model = not (c.fine or cm_offset)
    if fit_model:
        points = trim_points(array, side, mag, trip_m, trip_m1, edge_m, edge_m1, flagged)
    array.set_codes(side, final_mag)
    settle, settle_gate = cal_settling(c, cell, array)
    kept = np.where(final_mag != mag, trip_m1, trip_m)

    # 4b. The same code's trip in normal mode, on the inp sources with the bus at zero: what cal
    # mode saw against what conversion gets (the cal/normal difference, budget 0.5 mV).
    trip_n, edge_n = bisect(array, "vos", tapdiff, LAST_WINDOW, measure.rounds_for(2 * LAST_WINDOW, RESOLUTION))
    cal_normal = (trip_n - tapdiff) - kept

    # 5. Final trips in normal mode: the bus alone moves, one level a cycle. The window sits about
    # the trip of 4b; a level that ends at its edge is bisected again over the code-zero window.
    def decide(lanes, probe):
        q = np.zeros(len(lanes), dtype=int)
        for n, k in enumerate(lanes):
            array.set("vbp", cm + probe[n] / 2)
            array.set("vbn", cm - probe[n] / 2)
            q[n] = array.decide()[k]
        return q

    trips, edge_final, redone = measure.windowed_trips(decide, trip_n, FINAL_WINDOW, ideal - CODE_ZERO_WINDOW,
                                                       ideal + CODE_ZERO_WINDOW, RESOLUTION)
    error = trips - ideal
    # A trip at the edge of the whole range may lie beyond it: report at least that window there.
    worst = np.where(edge_final, np.maximum(np.abs(error), CODE_ZERO_WINDOW), np.abs(error))

    # 6. Noise and the model (main range at the corner's common mode only)
    figures = model_figures(c, cell, array, trip0, edge0, trips, points, cm) if fit_model else {}
    array.close()

    mv = 1e3
    if figures:
        print("note: enob_bits and sinad_db are from the model, fed with this run's final trips and noise estimate")
        print("note: vn_mv is an estimate from .noise densities at frozen operating points and the three-phase latch model")
        print("note: model_error_mv compares the trim model, fitted without each point, with the cal-mode trips of this run")
    if cm_offset:
        print(f"note: the input bus's common mode is {cm:.4f} V (vcm {cm_offset * mv:+.1f} mV); the ladder follows on cmo")
    print(f"threshold_error_mv = {np.max(worst) * mv:.4f}")
    print(f"worst_level = {int(np.argmax(worst)) + 1}")
    print(f"span_loss_mv = {span_loss * mv:.4f}")
    print(f"level_error_mv = {level_error * mv:.4f}")
    print(f"bus_cm_v = {cm:.4f}")
    print(f"cmo_v = {sensed:.5f}")
    print(f"ladder_centre_mv = {round((ladder_centre - sensed) * mv, 4) + 0.0:.4f}")   # the ladder's centre against cmo
    print(f"untrimmed_worst_mv = {np.max(np.abs(untrimmed)) * mv:.4f}")
    print(f"untrimmed_rms_mv = {np.sqrt(np.mean(untrimmed ** 2)) * mv:.4f}")
    print(f"cal_normal_mv = {np.max(np.abs(cal_normal)) * mv:.4f}")
    slowest_slice, slowest_gate = settle_gate.split(":")
    print(f"note: cal_settle_ns ends at slice {slowest_slice}'s {slowest_gate}")
    print(f"cal_settle_ns = {settle * 1e9:.4f}")
    print(f"cal_settle_slice = {slowest_slice}")
    print(f"out_of_range = {int(np.sum(flagged))}")
    print(f"window_edges = {int(np.sum(edge0 | edge_m | (edge_m1 & ~flagged) | edge_n | edge_final))}")
    print(f"final_redone = {int(np.sum(redone))}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cycles = {array.cycles}")
    print(f"unfinished_decisions = {array.unfinished}")
    print(f"minutes_run = {(time.time() - start) / 60:.2f}")
    for k in range(1, N + 1):
        print(f"code_{k} = {measure.signed(side, final_mag)[k - 1]}")
        print(f"side_{k} = {side[k - 1]}")
        print(f"untrimmed_{k}_mv = {untrimmed[k - 1] * mv:.3f}")
        print(f"cal_residual_{k}_mv = {kept[k - 1] * mv:.3f}")
        print(f"cal_normal_{k}_mv = {cal_normal[k - 1] * mv:.3f}")
        print(f"error_{k}_mv = {error[k - 1] * mv:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, SimError, NoiseModelError, trim.TrimModelError, flash.FlashModelError,
            ladder.LadderModelError) as failure:
        rig.fail(str(failure))
