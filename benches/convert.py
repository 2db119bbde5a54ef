#!/usr/bin/env python3
import math
import subprocess
import time

import numpy as np

import measure
import rig
from rig import N, PERIOD, FIRST_EDGE, BITS, ROOT
from spicepipe import Ngspice, SimError

START_CYCLE = 2                      # calsearch sees start at this cycle's falling edge, starts at the next
SEARCH_CYCLES = 78                   # the search at log2n = 0: 8 for the side, 8 a bit, 15 each last count
CONVERT_FROM = START_CYCLE + 1 + SEARCH_CYCLES + 2   # one settling cycle after the codes land

RAMP_CYCLES = 32
SETTLE_CYCLES = 1                    # after the ramp's step back to zero; its word is not judged
SINE_CYCLES = 64
SINE_PERIODS = 15                    # coherent: 15 periods in 64 samples, 58.6 MHz at 250 MS/s
AMPLITUDE = 0.9                      # of full scale
READ_BEFORE_NEXT = 0.2e-9            # q is read this long before the next rising edge
APERTURE_GRID = np.arange(-0.5e-9, 1.0001e-9, 5e-12)   # from before the edge: the fit has about 0.1 ns
                                                       # of resolution and must not be clipped at zero


def stimulus(c, delay=0.0):
    """The differential input x(t): -vfs/2 until delay, a ramp from -vfs/2 to +vfs/2 over the ramp
    cycles, then the sine starting at the first sine edge. Returns the function and the ngspice
    sources that make it."""
    t_ramp = RAMP_CYCLES * PERIOD
    t_sine = delay + FIRST_EDGE + (RAMP_CYCLES + SETTLE_CYCLES) * PERIOD
    f = SINE_PERIODS / (SINE_CYCLES * PERIOD)
    a = AMPLITUDE * c.vfs / 2

    def x(t):
        if t < delay:
            return -c.vfs / 2
        if t < delay + t_ramp:
            return -c.vfs / 2 + c.vfs * (t - delay) / t_ramp
        if t < t_sine:
            return 0.0
        return a * math.sin(2 * math.pi * f * (t - t_sine))

    # Half of x on each side, about vcm: a PWL ramp in series with a delayed sine.
    def ramp(sign):
        low, high = -sign * c.vfs / 4, sign * c.vfs / 4
        start = f"0 {low:.6g} {delay:.6g} {low:.6g} " if delay > 0 else f"0 {low:.6g} "
        return f"pwl({start}{delay + t_ramp:.6g} {high:.6g} {delay + t_ramp + 50e-12:.6g} 0)"

    lines = [f"vrp busp_s rp_mid {ramp(1)}", f"vsp rp_mid 0 sin({{vcm}} {a / 2:.6g} {f:.9g} {t_sine:.6g} 0 0)",
             f"vrn busn_s rn_mid {ramp(-1)}", f"vsn rn_mid 0 sin({{vcm}} {-a / 2:.6g} {f:.9g} {t_sine:.6g} 0 0)",
             "rbp busp_s inp 100", "rbn busn_s inn 100"]
    return x, lines


def logic_outputs():
    """The nodes of calsearch's outputs in the order of its bridge (calsearch_pins.sv): status,
    then tpb and tnb from bit 74 down, which is pin tpb15_4 down to tpb1_0."""
    pins = [f"{side}b{k}_{b}" for side in ("tp", "tn") for k in range(N, 0, -1) for b in BITS]
    return ["cal", "fineb"] + [f"out_of_range{k}" for k in range(N, 0, -1)] + ["done"] + pins


def logic(vvp):
    """calsearch in the loop through d_cosim. Every q goes to it through a threshold bridge. Its
    outputs leave through bridges, cal and fineb then through the logic's output cells of the
    supplies and the trim pins through 1 kohm."""
    start_at = FIRST_EDGE + START_CYCLE * PERIOD
    inputs = ["clk", "rst_n", "start", "zero", "zero", "zero", "zero", "zero"] + [f"q{k}" for k in range(N, 0, -1)]
    outputs = logic_outputs()
    lines = [
        # Bridge delays are set, as XSPICE's default of 1 ns is half a reset phase. The model's delay
        # stands for the flops' clock to output.
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        f'.model search d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p',
        f"vrst rst_n 0 pwl(0 0 {FIRST_EDGE + PERIOD + 1e-9:.6g} 0 {FIRST_EDGE + PERIOD + 1.05e-9:.6g} {{vdd}})",
        f"vstart start 0 pwl(0 0 {start_at - 1e-9:.6g} 0 {start_at - 0.95e-9:.6g} {{vdd}} "
        f"{start_at + PERIOD - 1e-9:.6g} {{vdd}} {start_at + PERIOD - 0.95e-9:.6g} 0)",
        "vzero zero 0 0",
        "alogic_in [" + " ".join(inputs) + "] [" + " ".join(f"{n}_d" for n in inputs) + "] to_logic",
        "alogic [" + " ".join(f"{n}_d" for n in inputs) + "] [" + " ".join(f"{n}_d" for n in outputs) + "] search",
        "alogic_out [" + " ".join(f"{n}_d" for n in outputs) + "] [" + " ".join(f"{n}_s" for n in outputs) + "] from_logic",
    ]
    for k in range(1, N + 1):
        for side in ("tp", "tn"):
            lines += [f"r{side}b{k}_{b} {side}b{k}_{b}_s {side}b{k}_{b} 1k" for b in BITS]
    return lines


def body(c, vvp):
    x, lines = stimulus(c, CONVERT_FROM * PERIOD)
    qs = " ".join(f"q{k}" for k in range(1, N + 1))
    lines += rig.supplies(c, control_sources=False) + logic(vvp) + rig.q_loads()
    lines.append(f"xtop inp inn vrt vrb cmo clk cal fineb {rig.trim_pins()} {qs} avdd avss humslice")
    return x, lines


def read_codes(text, vdd, when):
    """Each slice's code on the pins at one read ('<pin>_<when>' values): (side, mag). A slice with
    capacitors on both banks is an error; with none, its side is taken as dp."""
    side, mag = [], []
    for k in range(1, N + 1):
        banks = {}
        for bank in ("tp", "tn"):
            bits = [measure.value(text, f"{bank}b{k}_{b}_{when}") < vdd / 2 for b in BITS]
            banks[bank] = sum(on << b for on, b in zip(bits, BITS))
        if banks["tp"] and banks["tn"]:
            raise measure.MeasureError(f"slice {k} has capacitors on both banks: {banks}")
        side.append(measure.DN if banks["tn"] else measure.DP)
        mag.append(banks["tn"] or banks["tp"])
    return np.array(side), np.array(mag)


def compile_logic(c):
    """calsearch and its bridge wrapper compiled for Icarus, in the run's folder."""
    vvp = c.dir / "calsearch.vvp"
    sources = [ROOT / "benches" / "calsearch_pins.sv", ROOT / "rtl" / "calsearch.sv"]
    run = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)],
                         capture_output=True, text=True)
    if run.returncode:
        raise SimError(f"iverilog could not compile calsearch: {run.stderr.strip()[:300]}")
    return vvp


def main():
    c = rig.Corner()
    start = time.time()
    # ngspice lowers the case of its netlist, a path in sim_args too, so the compiled RTL is named
    # relative to the run's folder, where ngspice runs.
    x, lines = body(c, compile_logic(c).name)
    outputs = [n for n in logic_outputs() if n != "fineb"]
    deck = rig.write_deck(c, "convert", lines, save=[f"v({n}_s)" for n in outputs])

    cycles = RAMP_CYCLES + SETTLE_CYCLES + SINE_CYCLES
    first = FIRST_EDGE + CONVERT_FROM * PERIOD
    stop = first + cycles * PERIOD
    data = c.dir / "convert.data"
    reads = {"start": first - PERIOD / 2, "end": stop - 0.1e-9}
    measures = [f"meas tran {n}_{when} find v({n}_s) at={t:.6g}" for when, t in reads.items() for n in outputs]
    sim = Ngspice(deck, c.dir / "convert.ngspice.log")
    # XSPICE drops the transient's trtol to 1 for its A devices. xtrtol keeps the 7 that every other
    # bench runs with, and the bridges' events still set breakpoints.
    sim.run("set xtrtol=7", f"tran 10p {stop:.6g} 0 20p")
    text = sim.run(*measures, *[f"print {n}_{when}" for when in reads for n in outputs],
                   f"wrdata {data} i(vdd) " + " ".join(f"v(q{k})" for k in range(1, N + 1)), "destroy all")
    sim.close()

    # CODES FROM THE LOGIC
    side, mag = read_codes(text, c.vdd, "start")
    if any(measure.value(text, f"done_{when}") < c.vdd / 2 for when in reads):
        raise measure.MeasureError("calsearch was not done when the ramp began, or dropped done")
    if any(measure.value(text, f"cal_{when}") > c.vdd / 2 for when in reads):
        raise measure.MeasureError("cal was still high when the ramp began")
    end_side, end_mag = read_codes(text, c.vdd, "end")
    if (end_mag != mag).any() or ((end_side != side) & (mag > 0)).any():
        raise measure.MeasureError("the codes on the pins changed during the conversion")
    flags = [k for k in range(1, N + 1) if measure.value(text, f"out_of_range{k}_start") > c.vdd / 2]

    # WORDS
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 2 * (N + 1):
        raise measure.MeasureError(f"{data} has {table.shape} columns, not {2 * (N + 1)}")
    t = table[:, 0]
    judged = [n for n in range(cycles) if not RAMP_CYCLES <= n < RAMP_CYCLES + SETTLE_CYCLES]
    edges = first + PERIOD * np.array(judged)
    reads_at = edges + PERIOD - READ_BEFORE_NEXT
    volts = np.array([np.interp(reads_at, t, table[:, 2 * k + 1]) for k in range(1, N + 1)]).T
    read = [measure.decisions(row, c.vdd) for row in volts]
    words = [bits for bits, _ in read]
    unfinished = [n for n, (_, mask) in enumerate(read) if mask.any()]

    tau = measure.fit_aperture(words, x, edges, measure.levels(c.vfs), APERTURE_GRID)
    inputs = [x(e + tau) for e in edges]
    errors, bad = measure.code_errors(words, inputs, measure.levels(c.vfs))
    # a word with an output between the logic levels when read is an error too
    errors += len([n for n in unfinished if n not in {b[0] for b in bad}])
    sine_from = first + (RAMP_CYCLES + SETTLE_CYCLES) * PERIOD
    sine_to = sine_from + SINE_CYCLES * PERIOD
    power = measure.average_power(t, table[:, 1], c.vdd, sine_from, min(sine_to, t[-1]))

    print(f"code_errors = {errors}")
    print(f"aperture_ns = {tau * 1e9:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"words = {len(words)}")
    print(f"unfinished_words = {len(unfinished)}")
    print(f"search_cycles = {SEARCH_CYCLES}")
    print(f"out_of_range = {len(flags)}")
    print(f"minutes_run = {(time.time() - start) / 60:.2f}")
    for k in range(1, N + 1):
        print(f"code_{k} = {measure.signed(side, mag)[k - 1]}")
    for n, word, code, ideal in bad[:10]:
        print(f"# error at word {n}: {word} code {code} ideal {ideal}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, SimError) as failure:
        rig.fail(str(failure))
