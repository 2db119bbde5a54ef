#!/usr/bin/env python3
"""calibrate: the transistor part of the calibration record (architecture section 6), at one corner
and one mismatch sample, in one ngspice process so that the sample's draw holds throughout.

The array core (ladder, clock buffer, 15 slices, trim wiring) is driven as in the product: one input
bus through 100 ohm with the top cell's wire load. Series sources in each slice's inp and inn (0 V in
normal use) move one slice alone, and series sources in each slice's calibration taps cp, cn move what
cal mode sees alone (comparator rp, rn untouched). Steps, all slices at once, one-cycle decisions:
  1. taps from the operating point; span loss of the ladder (DR2)
  2. trip at code zero by bisection on the inp sources: the untrimmed offsets       (9 cycles)
  3. the search in cal mode through insel                                            (6 cycles)
  4. cal-mode trips at m and m+1 by bisection on the cp sources; keep the one nearer zero,
     which is what cal mode can see (DR3); a tie keeps m; m = 31 keeps 31 and flags (DR10)  (12 cycles)
     then the kept code's trip in normal mode on the inp sources: the cal/normal difference (6 cycles)
  5. each level's final trip in normal mode with the inp and cp sources at zero and the bus alone
     moving, one level a cycle, so the other 14 slices decide at their real overdrive (DR4) (105 cycles)
Prints threshold_error_mv (worst |trip - ideal level| of the 15), span_loss_mv, level_error_mv, the
codes, the untrimmed offsets, out_of_range and the count of cycles. enob_bits and model_error_mv come
from the model, which this bench does not run yet."""

import re
import time

import numpy as np

import measure
import rig
from rig import N
from spicepipe import SimError

CODE_ZERO_WINDOW = 0.064   # +-64 mV about each level: four times the untrimmed offset budget's sigma and more
LAST_WINDOW = 0.008        # +-8 mV about zero in cal mode: a step (<= 3.8 mV) and margin
FINAL_WINDOW = 0.016       # +-16 mV about each ideal level: three times the limit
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
    codes = array.search()

    # 4. Last step in cal mode: trips at m and m+1 on the cp sources, nearer zero kept.
    mag, sign = np.abs(codes), np.where(codes < 0, -1, 1)
    rounds = measure.rounds_for(2 * LAST_WINDOW, RESOLUTION)
    array.set_codes(codes)
    trip_m, edge_m = bisect(array, "vcs", np.zeros(N), LAST_WINDOW, rounds)
    array.set_codes(sign * np.minimum(mag + 1, 31))
    trip_m1, edge_m1 = bisect(array, "vcs", np.zeros(N), LAST_WINDOW, rounds)
    final_codes, flagged = measure.last_step(codes, trip_m, trip_m1)
    take = np.abs(final_codes) != mag
    array.set_codes(final_codes)
    array.set("vcal", 0)
    kept = np.where(take, trip_m1, trip_m)

    # 4b. The same code's trip in normal mode, on the inp sources with the bus at zero: what cal
    # mode saw against what conversion gets (the cal/normal difference, budget 0.5 mV).
    trip_n, edge_n = bisect(array, "vos", tapdiff, LAST_WINDOW, measure.rounds_for(2 * LAST_WINDOW, RESOLUTION))
    cal_normal = (trip_n - tapdiff) - kept

    # 5. Final trips in normal mode: the bus alone moves, one level a cycle.
    rounds = measure.rounds_for(2 * FINAL_WINDOW, RESOLUTION)
    search = measure.Bisection(ideal - FINAL_WINDOW, ideal + FINAL_WINDOW)
    for _ in range(rounds):
        probe, q = search.probe(), np.zeros(N, dtype=int)
        for k in range(N):
            array.set("vbp", c.vcm + probe[k] / 2)
            array.set("vbn", c.vcm - probe[k] / 2)
            q[k] = array.decide()[k]
        search.update(q)
    error = search.trip() - ideal
    # A trip at the window's edge may lie beyond it: report at least the window there.
    worst = np.where(search.at_edge(), np.maximum(np.abs(error), FINAL_WINDOW), np.abs(error))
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
    print(f"window_edges = {int(np.sum(edge0 | edge_m | (edge_m1 & ~flagged) | edge_n))}")
    print(f"cycles = {array.cycles}")
    print(f"unfinished_decisions = {array.unfinished}")
    print(f"minutes_run = {(time.time() - start) / 60:.2f}")
    for k in range(1, N + 1):
        print(f"code_{k} = {final_codes[k - 1]}")
        print(f"untrimmed_{k}_mv = {untrimmed[k - 1] * mv:.3f}")
        print(f"cal_residual_{k}_mv = {kept[k - 1] * mv:.3f}")
        print(f"error_{k}_mv = {error[k - 1] * mv:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, SimError) as failure:
        rig.fail(str(failure))
