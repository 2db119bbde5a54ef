#!/usr/bin/env python3
import math
import time

import numpy as np

import measure
import rig
from rig import N, PERIOD, FIRST_EDGE
from spicepipe import SimError

RAMP_CYCLES = 32
SETTLE_CYCLES = 1                    # after the ramp's step back to zero; its word is not judged
SINE_CYCLES = 64
SINE_PERIODS = 15                    # coherent: 15 periods in 64 samples, 58.6 MHz at 250 MS/s
AMPLITUDE = 0.9                      # of full scale
READ_BEFORE_NEXT = 0.2e-9            # q is read this long before the next rising edge
APERTURE_GRID = np.arange(-0.5e-9, 1.0001e-9, 5e-12)   # from before the edge: the fit has about 0.1 ns
                                                       # of resolution and must not be clipped at zero


def stimulus(c):
    """The differential input x(t): a ramp from -vfs/2 to +vfs/2 over the ramp cycles, then the sine
    starting at the first sine edge. Returns the function and the ngspice sources that make it."""
    t_ramp = RAMP_CYCLES * PERIOD
    t_sine = FIRST_EDGE + (RAMP_CYCLES + SETTLE_CYCLES) * PERIOD
    f = SINE_PERIODS / (SINE_CYCLES * PERIOD)
    a = AMPLITUDE * c.vfs / 2

    def x(t):
        if t < t_ramp:
            return -c.vfs / 2 + c.vfs * t / t_ramp
        if t < t_sine:
            return 0.0
        return a * math.sin(2 * math.pi * f * (t - t_sine))

    # Half of x on each side, about vcm: a PWL ramp in series with a delayed sine.
    ramp = f"pwl(0 {-c.vfs / 4:.6g} {t_ramp:.6g} {c.vfs / 4:.6g} {t_ramp + 50e-12:.6g} 0)"
    ramp_n = f"pwl(0 {c.vfs / 4:.6g} {t_ramp:.6g} {-c.vfs / 4:.6g} {t_ramp + 50e-12:.6g} 0)"
    lines = [f"vrp busp_s rp_mid {ramp}", f"vsp rp_mid 0 sin({{vcm}} {a / 2:.6g} {f:.9g} {t_sine:.6g} 0 0)",
             f"vrn busn_s rn_mid {ramp_n}", f"vsn rn_mid 0 sin({{vcm}} {-a / 2:.6g} {f:.9g} {t_sine:.6g} 0 0)",
             "rbp busp_s inp 100", "rbn busn_s inn 100"]
    return x, lines


def body(c):
    x, lines = stimulus(c)
    qs = " ".join(f"q{k}" for k in range(1, N + 1))
    lines += rig.supplies(c) + rig.trim_sources(c) + rig.q_loads()
    lines.append(f"xtop inp inn vrt vrb clk cal fineb {rig.trim_pins()} {qs} avdd avss humslice")
    return x, lines


def main():
    c = rig.Corner()
    start = time.time()
    x, lines = body(c)
    deck = rig.write_deck(c, "convert", lines)
    array = rig.Array(c, deck, c.dir / "convert.ngspice.log")
    side, mag = array.search()                  # ends with the codes set
    array.set("vcal", 0)

    cycles = RAMP_CYCLES + SETTLE_CYCLES + SINE_CYCLES
    stop = FIRST_EDGE + cycles * PERIOD
    data = c.dir / "convert.data"
    array.sim.run(f"tran 10p {stop:.6g} 0 20p", f"wrdata {data} i(vdd) " + " ".join(f"v(q{k})" for k in range(1, N + 1)),
                  "destroy all")
    array.close()
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 2 * (N + 1):
        raise measure.MeasureError(f"{data} has {table.shape} columns, not {2 * (N + 1)}")
    t = table[:, 0]
    judged = [n for n in range(cycles) if not RAMP_CYCLES <= n < RAMP_CYCLES + SETTLE_CYCLES]
    edges = FIRST_EDGE + PERIOD * np.array(judged)
    reads = edges + PERIOD - READ_BEFORE_NEXT
    volts = np.array([np.interp(reads, t, table[:, 2 * k + 1]) for k in range(1, N + 1)]).T
    read = [measure.decisions(row, c.vdd) for row in volts]
    words = [bits for bits, _ in read]
    unfinished = [n for n, (_, mask) in enumerate(read) if mask.any()]

    tau = measure.fit_aperture(words, x, edges, measure.levels(c.vfs), APERTURE_GRID)
    inputs = [x(e + tau) for e in edges]
    errors, bad = measure.code_errors(words, inputs, measure.levels(c.vfs))
    # a word with an output between the logic levels when read is an error too
    errors += len([n for n in unfinished if n not in {b[0] for b in bad}])
    sine_from = FIRST_EDGE + (RAMP_CYCLES + SETTLE_CYCLES) * PERIOD
    sine_to = sine_from + SINE_CYCLES * PERIOD
    power = measure.average_power(t, table[:, 1], c.vdd, sine_from, min(sine_to, t[-1]))

    print(f"code_errors = {errors}")
    print(f"aperture_ns = {tau * 1e9:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"words = {len(words)}")
    print(f"unfinished_words = {len(unfinished)}")
    print(f"search_cycles = {array.cycles}")
    print(f"minutes_run = {(time.time() - start) / 60:.2f}")
    for k in range(1, N + 1):
        print(f"code_{k} = {measure.signed(side, mag)[k - 1]}")
        print(f"side_{k} = {side[k - 1]}")
    for n, word, code, ideal in bad[:10]:
        print(f"# error at word {n}: {word} code {code} ideal {ideal}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, SimError) as failure:
        rig.fail(str(failure))
