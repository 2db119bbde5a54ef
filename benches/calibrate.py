#!/usr/bin/env python3
import re
import sys
import time

import numpy as np

import measure
import rig
from rig import N
from spicepipe import SimError

CODE_ZERO_WINDOW = 0.064   # +-64 mV about each level: four times the untrimmed offset budget's sigma and more
LAST_WINDOW = 0.008        # +-8 mV about zero in cal mode: a step (<= 3.8 mV) and margin
FINAL_WINDOW = 0.006       # +-6 mV about the trip of step 4b: wider than the 5 mV limit
RESOLUTION = 0.00025       # 0.25 mV (DR5)


def bus_wires():
    """The top cell's bus wire loads, read from its netlist so that both stay the same."""
    text = (rig.ROOT / "cells" / "humslice.spice").read_text()
    found = re.findall(r"(?m)^cwbus([pn]) in([pn]) avss (\S+)", text)
    if len(found) != 2:
        rig.fail("cells/humslice.spice has no cwbusp and cwbusn wire loads to copy")
    return [f"cwbus{side} bus{side} avss {value}" for side, _, value in found]


def body(c):
    lines = rig.supplies(c) + rig.trim_sources(c) + rig.q_loads() + bus_wires()
    lines += ["vbp busp_s 0 dc {vcm}", "rbp busp_s busp 100", "vbn busn_s 0 dc {vcm}", "rbn busn_s busn 100"]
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
    lines.append(f"xarr {ins} {cals} {taps} vrt vrb clk cal fineb {rig.trim_pins()} {qs} avdd avss humslice_array")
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


def main():
    c = rig.Corner()
    options = sys.argv[1:]
    if options == ["--fine"]:
        c.use_fine_range()
    elif options:
        rig.fail(f"calibrate takes --fine or nothing, not {' '.join(options)}")
    start = time.time()
    deck = rig.write_deck(c, "calibrate", body(c), [f"v(t{k})" for k in range(1, N + 1)] + ["v(vrt)", "v(vrb)"])
    array = rig.Array(c, deck, c.dir / "calibrate.ngspice.log")
    ideal = measure.levels(c.vfs)

    # 1. Taps and span from the operating point (clk low: every slice in reset).
    text = array.sim.run("op", *(f"print v(t{k})" for k in range(1, N + 1)), "print v(vrt)", "print v(vrb)", "destroy all")
    taps = np.array([measure.value(text, f"v(t{k})") for k in range(1, N + 1)])
    tapdiff = taps - taps[::-1]                                   # v(t_k) - v(t_16-k)
    span = measure.value(text, "v(vrt)") - measure.value(text, "v(vrb)")
    span_loss = (1 - span / (c.vfs / 2)) * ideal[-1]             # at levels 1 and 15
    level_error = np.max(np.abs(tapdiff - ideal))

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
    array.set_codes(side, final_mag)
    array.set("vcal", 0)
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
            array.set("vbp", c.vcm + probe[n] / 2)
            array.set("vbn", c.vcm - probe[n] / 2)
            q[n] = array.decide()[k]
        return q

    trips, edge_final, redone = measure.windowed_trips(decide, trip_n, FINAL_WINDOW, ideal - CODE_ZERO_WINDOW,
                                                       ideal + CODE_ZERO_WINDOW, RESOLUTION)
    error = trips - ideal
    # A trip at the edge of the whole range may lie beyond it: report at least that window there.
    worst = np.where(edge_final, np.maximum(np.abs(error), CODE_ZERO_WINDOW), np.abs(error))
    array.close()

    mv = 1e3
    print(f"threshold_error_mv = {np.max(worst) * mv:.4f}")
    print(f"worst_level = {int(np.argmax(worst)) + 1}")
    print(f"span_loss_mv = {span_loss * mv:.4f}")
    print(f"level_error_mv = {level_error * mv:.4f}")
    print(f"untrimmed_worst_mv = {np.max(np.abs(untrimmed)) * mv:.4f}")
    print(f"untrimmed_rms_mv = {np.sqrt(np.mean(untrimmed ** 2)) * mv:.4f}")
    print(f"cal_normal_mv = {np.max(np.abs(cal_normal)) * mv:.4f}")
    print(f"out_of_range = {int(np.sum(flagged))}")
    print(f"window_edges = {int(np.sum(edge0 | edge_m | (edge_m1 & ~flagged) | edge_n | edge_final))}")
    print(f"final_redone = {int(np.sum(redone))}")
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
    except (measure.MeasureError, SimError) as failure:
        rig.fail(str(failure))
